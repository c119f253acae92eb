* Dilvox top level
.subckt dilvox vdd vss inp inn outp outn clk rst range ibias

* control and bias
Xctrl clk rst range ph1 ph1b ph2 ph2b rsti rstib rng rngb sph1 sph1b sph2 sph2b vdd vss dilvox_ctrl
Xbias ibias vocm vcmi in_ota1 in_ota2 ip_ota1 ip_ota2 ip_cmfb1 ip_cmfb2 ip_int in_srv ip_srv vdd vss bias

* drawn core: modulator, capacitor network, OTA and first-stage CMFB
* The integrator inverts, so outn is the output that falls as vgp rises, and CHfb takes it
* to the vgp side. The gain is then +100 from inp to outp.
Xcore inp inn xp xn outn outp vsp vsn cmc1 cmc1 vcmi vocm in_ota1 in_ota2 ip_ota1 ip_ota2
+ ip_cmfb1 ph1 ph1b ph2 ph2b rsti vdd vss dilvox_core

* output demodulator and Miller integrator
Xchout xp xn yp yn ph1 ph1b ph2 ph2b vdd vss chopper
Xint yp yn outn outp cmc2 rsti rstib rng rngb ip_int vdd vss integrator
Xcmfb2 outp outn vocm cmc2 ip_cmfb2 vdd vss cmfb

* DC servo
Xservo outn outp vsp vsn vcmi rsti rstib rng rngb sph1 sph1b sph2 sph2b srv_cmn srv_cmn srv_cml srv_cml
+ in_srv ip_srv vdd vss servo

* wire loads between blocks
* The phase nets run to all four choppers, about 300 um each.
Cw_ph1 ph1 vss 30f
Cw_ph1b ph1b vss 30f
Cw_ph2 ph2 vss 30f
Cw_ph2b ph2b vss 30f
Cw_rsti rsti vss 20f
Cw_rstib rstib vss 20f
Cw_rng rng vss 15f
Cw_rngb rngb vss 15f
Cw_outp outp vss 40f
Cw_outn outn vss 40f
Cw_xp xp vss 15f
Cw_xn xn vss 15f
Cw_yp yp vss 15f
Cw_yn yn vss 15f
Cw_vsp vsp vss 20f
Cw_vsn vsn vss 20f
Cw_vocm vocm vss 20f
Cw_sph1 sph1 vss 10f
Cw_sph1b sph1b vss 10f
Cw_sph2 sph2 vss 10f
Cw_sph2b sph2b vss 10f

* local loads of CHout and the second-stage CMFB, which their cells no longer carry
Cw_chout_xp xp vss 3f
Cw_chout_xn xn vss 3f
Cw_chout_yp yp vss 3f
Cw_chout_yn yn vss 3f
Cw_cmfb2_ctrl cmc2 vss 20f
Cw_cmfb2_ip ip_cmfb2 vss 10f
.ends dilvox
