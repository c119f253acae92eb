Dead-time chains that stalled the chopped transients
====================================================

The first control block set a 20 to 50 ns dead time with chains of 56 delay cells on each
phase. A 1 ms transient of the control block alone then took 177 s, because every cell edge
needs its own short time steps, and a 70-cycle chopped bench would have run for about 20
minutes on the logic alone.

The chains were cut to four ``clkdlybuf4s50_1`` cells each, about 2 ns of dead time at tt.
The same 1 ms transient takes 6 s. A few ns is ample at 10 kHz, since the phases only need to
be apart, not far apart.
