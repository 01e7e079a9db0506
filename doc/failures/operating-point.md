# Operating point at the slow corner

ngspice's operating point fails at ss (27 C and -20 C), and at tt when cold, on the
gigaohm gate and pseudo-resistor nodes: Newton, gmin stepping and source stepping all
stop, and the transient op that follows leaves those nodes wherever it starts them. The
first cut started every analysis from the state 15 us after INIT fell, with 1 TOhm from
every node to ground (rshunt). The review found that this state is far from DC (the gate
time constants are tens of milliseconds cold) and that at slow_cold the shunt drew about
the gate current, so the cold gate figure was set by the shunt.

Fix, in tools/bench.py (settled_state), which both the command benches and
tools/deckrun.py use:

- The circuit runs from a 5 us supply ramp with INIT held until 40 us after the ramp, and
  its state 15 us after INIT falls starts the next step.
- From that state the operating point is tried with Newton, gmin and source stepping. If
  one of them converges, that point is DC and every analysis starts from it.
- If all fail, the circuit runs a 1 s DC record (INIT low, sources at DC) from the
  transient op's state. The record counts only if no circuit node moves more than 0.1 mV
  over its last tenth; otherwise the bench fails and names the node.
- The node shunt is 1e15 Ohm, and `make aids` reruns the benches with 1e17 Ohm and with
  gmin at 1e-15 S and lists every figure that moves by more than 1%.

The trim search alone takes the power-up state without the record, because it only
chooses the code; every figure is read from a settled state.

The record costs about 2 minutes for the whole circuit at slow_cold, against seconds where
Newton converges. Where a pseudo-resistor is near 1e12 Ohm cold, gmin (1e-12 S across the
junctions) sets the gate DC in that record, so `make aids` is the check that tells a design
figure from a simulator's (note "Gate DC at slow_cold set by gmin").
