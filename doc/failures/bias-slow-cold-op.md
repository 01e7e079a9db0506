# Bias: operating point not found at slow_cold

At slow_cold the bias bench's .op failed gmin and source stepping at every trim code, and ngspice fell back to a transient op. That op had not settled (VCM read 0.70 V against 0.617 V at the end of the start-up transient), so the figures looked plausible but were wrong. A few hints on the core nodes did not help once the probe and trim drivers were in the deck.

The bench now gives .nodeset hints for every node, taken from the settled slow_cold state of the startup bench. All three corners converge from them, except the slow_cold point at code 7, which still falls back to the transient op. Its icore figure (2.9306 uA) is within 0.1% of a converged run before the parasitic estimates were added (2.9311 uA), but it is not a converged operating point. Check the log for "Transient op started" before using a slow_cold figure from this bench.

Later change: the hints went stale when the VCM mirror and the replica source changed.
The bias bench now runs through tools/deckrun.py like the other benches with an operating
point: its .nodeset is the settled state of a supply ramp of the same deck.
