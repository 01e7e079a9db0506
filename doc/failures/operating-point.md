# Operating point at the slow corner

ngspice's operating point failed at ss (27 C and -20 C) for the whole circuit, and its
fallback transient started from a state reached by failed gmin stepping. It then left
the quasi-floating gates and the pseudo-resistor nodes wherever they happened to be, and
several times the bias collapsed (VCM 0.03 V, or NaN on every node). AC results at
slow_cold were meaningless (peak at the sweep edge).

Fix, in tools/bench.py and tools/deckrun.py: every bench with an operating point first
runs the circuit from a 5 us supply ramp with INIT held until 25 us and reads the state
at 40 us. That state is the .nodeset of the analysis deck, whose operating point is
Newton from there, else a 20 us transient from there (optran 1 0 0 100n 20u 0). Every
node also has 1 TOhm to ground (rshunt), without which Newton failed at tt as well once
the pseudo-resistor gate node was added. The 1 pS moves a QFG gate by at most VG x R /
1 TOhm, 2 mV at tt (R near 10 GOhm) and 4 mV at slow_cold (18 GOhm), and its noise is
far below the pseudo-resistors'.
