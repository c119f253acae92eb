Pseudo-resistors that pulled the OTA gates to vdd
=================================================

A first stand-in for the input network used back-to-back pfet pseudo-resistors with their
wells on vdd. With gmin at 1e-15, the reverse leakage of each drain junction into vgp and vgn
was larger than the pseudo-resistor could carry away, and the .op put both gates at 1.8 V
with the input pair off.

The modulator ties the well of each pseudo-resistor pair to its own middle node, so each
junction on vgp and vgn sits at zero bias and the well's leakage flows from the middle node
instead.
