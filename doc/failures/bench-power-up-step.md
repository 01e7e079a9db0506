# The coarse power-up step stopped on an n-well junction

The power-up that seeds every settled state ran at a 100 ns step instead of 20 ns from
commit c1398ba, because its end state is within 0.4 mV of the fine one's and it took a third
of the time (tune, tt, fast_hot and slow_cold samples of the CI run of c945711). In the CI
run of commit e1b68a9 ngspice stopped three slow_cold runs during the supply ramp (tune
sample 14 in both ranges, and the qfg bench), with "Timestep too small" at 3.8 us on the
junction of one drawn n-well (xnwell4). The mismatch rows and the qfg rows of slow_cold got no
value, and the goals that read them could not be judged. A rerun of the failed power-ups at
20 ns passed, but a 20-sample tune run at slow_cold then failed the transient op of sample
16, which started from a 100 ns power-up, and passed from a 20 ns one.

## Fix

The power-up is back at 20 ns. The DC record keeps its 100 us step, whose end state is within
7 uV of the 20 us one's, and a record that ngspice stops with "timestep too small" runs again
at 20 us, with a note on the bench's log and the stopped run's log kept beside it
(tools/bench.py, stepped_run). Any other failure, or a stop at 20 us too, still fails the
bench.

The same CI run showed where its time went: the model bench settled the same circuit eight
times at slow_cold, one after the other, and started last, so it set the length of the whole
run (873 s) and of the faults section (749 s). A settled state is now computed once for its
decks among the runs of a configuration, and the others read it (tools/bench.py,
cached_state), as the trim search's result already was. The model bench runs its
independent steps four at a time, one ngspice thread each.
