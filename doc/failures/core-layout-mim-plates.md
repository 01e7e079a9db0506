# cap_cmim top plates and Magic's MIM.e

The top plate of every cap_cmim is brought out on TopMetal1 to a TopVia1 beside the
cap. With the generator's default 0.2 um rim of MIM around the plate, Magic reported
every strap that crossed the rim as metal6 unrelated to the MIM (MIM.e, 60 error tiles).
The 2 x 2 um caps of the pseudo-resistors failed even without a strap, because their
plate is held at the 1.64 um TopMetal1 width and so its edge is plain metal6. The kit's
KLayout deck reported neither.

Fix: the caps are generated with `cap_surround 0`, so the plate reaches the MIM edge and
no rim is left. Magic DRC of the drawn cell and the kit's KLayout deck are both clean.

Note that Magic reading the written GDS back still reports 88 MIM.e tiles, because
its GDS input does not rebuild the plate as a MIM contact. Our Magic DRC target checks
the cell as drawn (build/layout/renpilot_core.mag) for that reason.

The first bottom-plate tab of the 2 x 2 um caps also overlapped the Metal5 pad of the
top-plate strap, which shorted both plates of every such cap (LVS: 10 caps where 22 were
expected). The tab now sits at the far corner of the plate.
