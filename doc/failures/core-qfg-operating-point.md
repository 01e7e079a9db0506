# Operating point of the core alone

The qfg bench of the core alone first took ngspice's own operating point with INIT low.
At slow_cold it converged to a state in which VPR was 83 mV while VG was 231 mV, so the
pseudo-resistors were fully on. Every QFG gate sat about 140 mV below VG and one gate
read a high-pass corner of 685 kHz. A transient operating point (optran) from zero
failed at tt with "timestep too small".

Fix: bench/core_qfg.py runs the deck as tools/deckrun.py runs the whole-circuit qfg
deck. A 5 us supply ramp with INIT held to 25 us gives the settled state at 40 us, which
is the .nodeset of the analysis. The corner is then 0.0024 kHz at slow_cold. That
operating point still ends in ngspice's transient fallback, and the gates sit 46 mV from
VG there, which is the open cold gate error of the whole circuit (review R3).

The whole-circuit benches give every node 1 TOhm (rshunt), and the deck assembly of
tools/spice.py sets it. On the core alone that shunt set the figure. The highest corner
read as follows (kHz):

| rshunt | tt | slow_cold | fast_hot |
|---|---|---|---|
| 1e12 | 0.117 | 0.0022 | 0.279 |
| 1e14 | 0.0410 | 0.0024 | 0.288 |
| 1e16 | 0.0405 | no convergence | 0.288 |
| 1e18 | 0.0405 | no convergence | 0.288 |

The core bench therefore sets rshunt=1e14. The binding corner (fast_hot) then moves by
less than 0.1% up to 1e18, and tt by 1.2%, so the tt figure is still set by the shunt to
about 1%. At slow_cold no larger shunt converged, so its figure is the 1e14 one.
