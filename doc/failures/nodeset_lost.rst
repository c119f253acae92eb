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

The first pass itself fails because the nodesets were not a solution. The analog values came
from a typical .op in reset, and the servo's nodes carry only leakage, so Newton steps from a
distant start take them volts away and the pass stops on a singular matrix in the xhigh_po
chains. Started from the released operating point of its own corner, range and clock level,
the pass converges, although it needs a few hundred iterations, so ``frozen.inc`` sets
``itl1=5000``. ``make_nodesets.py`` now writes that point for each case, and each nodeset
picks its value from vdd, ``range_level`` and ``clock_high``.

The generator reaches ff_hot and ss by continuation from typical (corner_factor and vdd at
27 C, then temperature). At ss the first pass stops converging below about 22 C, where the
servo's leakage paths become too weak, so the ss_cold values are the coldest point reached.
There the first .op of each phase still ends in the transient .op, and the second .op of
``ac.inc`` then converges in its first pass. The table lists the first .op of each phase.

=========  =====  ====================================
Corner     Range  First .op of each frozen phase
=========  =====  ====================================
tt         EEG    first Newton pass
tt         ECG    first Newton pass
ff_hot     EEG    first Newton pass
ff_hot     ECG    first Newton pass
ss_cold    EEG    transient .op, second .op converges
ss_cold    ECG    transient .op, second .op converges
=========  =====  ====================================

The nodesets are those of the nominal circuit. With mismatch, six of the ten ff_hot samples of
each frequency-response bench in CI's run of 2026-12-24 missed the released state in the first
pass and ended with no gain (about -145 dB) or on the xhigh_po overflow, so those samples give
no high-pass corner. Not fixed yet: a mismatch sample needs a start nearer its own solution,
for example a short chopped transient from the nominal point before the frozen .op.
