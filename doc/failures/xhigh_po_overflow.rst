Poly resistor model that overflowed in the first iterations
===========================================================

The first cmfb had 6 Mohm of xhigh_po in the source of each input device, and the integrator
had a 99 kohm xhigh_po nulling resistor in front of each Miller capacitor. The kit models the
body of that resistor as a behavioural expression of its own voltage. In the first Newton
iterations of the whole amplifier, node voltages are far from any solution, and the
expression overflowed. The input-impedance bench at ff_hot stopped with "out of range for ^"
in a cmfb2 resistor, other runs printed singular-matrix warnings on the resistor's inner
nodes, and the kit notes warn that the model can give a false operating point.

The cmfb degeneration is now a stack of five native nfet_05v0_nvt in triode per element
(doc/blocks/cmfb.rst), and the nulling resistors are res_high_po of the same value, whose
model is a plain resistor. The OTA's auxiliary-pair degeneration still uses xhigh_po, because
its value sets the high-pass corner and a MOS resistor would move too much over the corners.

That remaining xhigh_po overflows too. In the offset bench at ss_cold and 70 C, with mismatch,
the first .op's Newton pass fails, gmin stepping fails, and ngspice's source stepping then
prints "out of range for ^" from the auxiliary chain; in CI's run of 2026-12-24 this stopped
three of the ten samples at 70 C. The fix is to replace it as well, by res_high_po of the same
value (about 17 mm of 0.35 um poly) or a MOS element with a corner spread the high-pass
window can take; both move the high-pass corners and need new released nodesets, so it is
not made yet.
