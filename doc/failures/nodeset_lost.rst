Frozen benches that lost the released synchroniser
==================================================

With clk held and rst low, the two flops of the reset synchroniser are bistable, and the
frozen benches name the released state with ``.nodeset``. ngspice keeps a nodeset only while
its first Newton pass runs. On the whole amplifier that pass does not converge (with gmin at
1e-15 and also at the default 1e-12), and dynamic gmin stepping then starts again from zero
with 1e-2 S on every node, which wipes the latch state. Every frozen .op therefore landed with
rsti high, the outputs shorted and the gain at about -177 dB.

Nodesets on the flops' internal nodes, more first-pass iterations (itl1), rshunt and plain
source stepping did not help. What works is to let the steps fail quickly: with
``.option gminsteps=3 gminfactor=10`` the short spice3 gmin stepping and the source stepping
fail, and ngspice falls back to its transient .op, which starts from the nodesets and keeps
the synchroniser released. ``benches/released.inc``, written by ``benches/make_nodesets.py``,
gives that start for both clock levels. signoff notes each .op that converged this way, and
``gates.inc`` stops any frozen run whose synchroniser is not released, so no figure is read off
a circuit in reset.
