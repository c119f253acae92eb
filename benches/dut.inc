* Bench fixture: the amplifier with its electrodes, clock driver and converter loads
.include ../cells/modulator.sp
.include ../cells/dilvox_core.sp
.include ../cells/dilvox.sp

* electrodes, 10 kohm each, input common mode at vdd/2
Ecm cm 0 vdd 0 0.5
Rsp sigp inp 10k
Rsn cm inn 10k

* clock driver, a kit buffer on the amplifier's supply
Xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

Xdut vdd 0 inp inn outp outn clk rst range ibias dilvox

* converter sampling capacitors
Cloadp outp 0 2p
Cloadn outn 0 2p
