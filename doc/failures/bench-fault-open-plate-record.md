# The planted open plate stopped the model bench instead of failing its row

CI of commit c945711 failed in signoff's faults section: with tests/faults/c1_unit_open.patch
applied, the model bench at slow_cold gave no value, because v(xdut.xc1.open) still moved
22.4 mV over the last tenth of the 1 s DC record. The fault's row (model_q_high) therefore
never went from pass to fail. The DC record had run up to 3 s before that commit, which
gave the plate time to settle.

## Cause

The planted fault leaves the bottom plate of one C1 unit on a net of its own. That net
touches only the capacitor, so nothing but gmin (1e-12 S, with the 1e15 Ohm node shunt)
sets its level: about 0.6 s of time constant on 0.6 pF. Its level moves no other net, since a
linear capacitor with one open contact carries no charge to the rest, but the settling check
judged every node alike.

## Fix

The DC record's check reads the deck's connectivity (tools/spice.py, capacitor_only_nets):
a net whose every contact is a capacitor plate (a C element or the kit's cap_cmim) is named
on the bench's log and its drift is not judged. Every other element, and every kit
subcircuit other than cap_cmim, counts as conducting at all its pins, so a net is never left
out for want of a parse. The product has no such net. tests/test_spice.py holds a deck with
an open plate, two capacitors in series, a transistor gate and a port, and garbled decks.

The same change caps the record's time step at 100 us instead of 20 us: on slow_cold sample
6 of the tune bench (CI run of c945711, before it stopped) the record took 224 s at 20 us,
88.6 s at 50 us, 51.7 s at 100 us and 31.6 s at 200 us, with end states within 7 uV of the
20 us one; at 500 us and 1 ms ngspice stopped with "timestep too small" on an n-well junction.
