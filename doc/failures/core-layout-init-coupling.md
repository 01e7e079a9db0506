# INIT edge through the drawn core's routing

After a TRIM load and its INIT, the quasi-floating gates of the extracted core ended 6.4 to
8.0 mV from VG (retrim bench, sign-off run of commit 4f6d844), against the 5 mV goal and
2.2 mV on the schematic core. The gates of the schematic buffer moved by 3 to 4.5 mV as
well, so part of the error was VG itself.

The extracted core had INIT beside the pseudo-resistors' middle nodes along the whole
pseudo-resistor row: 7.0 fF to the middle node of each OTA's first half and 2.5 fF to the
second, and 0.93 fF to VG. When INIT falls by 1.2 V, the middle node steps by tens of
millivolts and pulls its gate through the coupler, and VG steps as well.

## Fix

The channel router now gives INIT a VSS track on each side, as it does for the gate
tracks. INIT's largest coupling to a core node is then 0.59 fF (to VG), and none of the
middle nodes couples to it above 0.12 fF. The core stays clean in Magic's DRC and our rule
script, LVS matches and `signoff run signoff/renpilot_core.toml` passes (area 26,924 um2).

retrim on the extracted core at tt (`signoff sim signoff/renpilotfilter.toml retrim
--corner tt`, build/rtest2): every gate ends within 0.81 mV of VG after the TRIM load with
INIT, from 6.77 mV. Without INIT the error is 9.2 mV, the case the control logic must
prevent.
