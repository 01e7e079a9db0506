# N-well junctions of the extracted core

The kit's PSP pMOS carries no n-well capacitance, and Magic's extraction for the kit gives
none either. The extracted core therefore had no load from the input pairs' wells on V1,
VCM and VOUTF, and none on the pseudo-resistors' floating middle nodes (finding X3 of
the design review, and P4 for the middle node).

## Fix

The extraction step now adds one instance of the kit's ddnwpsub for each n-well of the
GDS. The layout script records a point inside the well of every pMOS it draws, with the
net of its bulk. layout/wells.py merges the NWell shapes of the GDS, takes the net from
the points inside each well, and adds the instance with that well's area and perimeter
to Magic's netlist, with a comment line that names it. It stops if a well holds no
point, joins two nets, or lies on a net that no device reaches. Its check mode fails if
any drawn well has no junction of its area and perimeter, or if a junction matches no
well. `make build/layout/renpilot_core.spice` runs both steps after `signoff extract`.

The drawn core has 28 wells: 16 on vdd, 4 on the pseudo-resistors' middle nodes, and 8
pair wells (2 on vcm, 2 on v1, 4 on voutf). Both devices of each pseudo-resistor share
one well of 12.5 um2 with one tap, which gives 11.7 fF at 0.254 V of reverse bias (tt,
a single ddnwpsub in ngspice). The first drawn core had two wells of 9.5 um2 there,
about 22 fF. Each pair half is drawn as two single-finger cells, 10.6 fF each at 0.6 V.

## What signoff does with the junctions

The netlist was meant to reach the benches through the cell's `extracted` key. signoff
1.6c cannot take it, so that key is left unset and the benches still simulate Magic's
netlist without the wells.
- With `extracted = "build/layout/renpilot_core.spice"`, pex and `signoff extract` stop
  with "Xnwell0 has 2 nodes, and ddnwpsub is not defined".
- With a ddnwpsub instance added to renpilot_pres in a scratch copy of the project, lvs
  and pex stop with "the schematic of renpilot_core has no .subckt ddnwpsub, which
  renpilot_pres uses".
- With the kit's diodes.lib added to the schematic list as well, lvs fails with "the
  schematic holds ideal elements, which can't be drawn" and names the four diodes of
  each instance (douter, douteredge0, doutcapcorner, doutcaparea).

The schematic's diodes cannot be matched by Magic's extraction, which draws no n-well
device. Until signoff takes ddnwpsub, `layout/wells.py` in check mode and its test
(tests/test_layout_wells.py) stand in for the comparison, and the item is listed in
signoff/pending.

The benches still see the wells. When the deck's renpilot_core is the extracted one,
tools/spice.py compares its devices with those of build/layout/renpilot_core.spice, and
only if they are equal does it add that netlist's junction lines inside the core and
include the kit's diodes.lib. A layout that changed after `make layout` stops the bench.
The core's schematic cells carry no junctions, so design runs on the schematic core
see none.

## Effect on the coupling ratio

An ad hoc AC deck (not a bench) held every net of the extracted core at AC ground except
one half's gate and pseudo-resistor nodes, drove that half's well, and read k' at 100
kHz from the operating point of the core's qfg run at tt (layout of commit 57f19f3). The junctions lower k' by
about 0.3%, through the middle node's well. Without the extracted capacitors k' is
0.2747 on every half.

| Netlist (tt) | OTA1 x1 | OTA1 x2 | OTA2 x1 | OTA2 x2 |
|---|---|---|---|---|
| Magic's | 0.2637 | 0.2646 | 0.2642 | 0.2649 |
| with the junctions | 0.2628 | 0.2637 | 0.2633 | 0.2640 |
