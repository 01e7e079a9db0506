# Trim span across the process corners

The trim search picks code 0 at fast_hot and code 7 at slow_cold, with the centre
frequency still 14% high at fast_hot (code 0) and low at slow_cold. The transconductance
spread is wider than the 0.77 to 1.30 the trim spans: the constant-gm core holds the gm of
its reference device, but the pair's effective Gm (k gm + gmb, in weak inversion) does not
track it over process and temperature, and the pilot gain at slow_cold misses by 0.7 dB.
The loop now holds the pair half's own transconductance ("Bias: Gm did not track 1/R over temperature"), the trim
shorts resistor segments ("Bias: trim on resistor segments and its span"), and the string was re-centred on the
extracted core ("Trim centre after extraction").
