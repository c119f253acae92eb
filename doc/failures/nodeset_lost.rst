Frozen benches that could not hold the synchroniser released
============================================================

With clk held and rst low, the two flops of the reset synchroniser are bistable, and the
frozen benches name the released state with ``.nodeset``. ngspice keeps a nodeset only while
its first Newton pass runs. On the whole amplifier that pass does not converge (with gmin at
1e-15 and also at the default 1e-12), and gmin stepping starts again from zero with a
diagonal conductance of 1e-2 S on every node, which wipes the latch state. Every frozen .op
therefore landed with rsti high, the outputs shorted and the gain at about -177 dB.

Tried, without success: nodesets on the flops' internal nodes, a full starting point from a
typical .op with the flops turned to their released values (``benches/released.inc``, made by
``benches/make_nodesets.py``), more first-pass iterations (itl1), source stepping alone, rshunt
and ngspice's optran. One experiment did converge in the first pass, with every node down to
block level taken from the same deck's own solution, which shows that the starting point and
not the circuit is at fault.

What stands now: ``gates.inc`` fails every frozen run whose synchroniser is not released, so
no figure is read off a reset circuit, and the rows that rest on the frozen benches are open.
The fix still to be made is a starting point that the first pass accepts at every corner.
