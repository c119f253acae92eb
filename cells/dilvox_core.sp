* Dilvox drawn core: input modulator, capacitor network, OTA and first-stage CMFB
* cmc_out (CMFB drive) and cmc_in (OTA control input) are one net at the level above, and
* stay two ports so that the loop-gain bench can open the first-stage common-mode loop.
.subckt dilvox_core inp inn xp xn fbp fbn vsp vsn cmc_out cmc_in vcmi vocm in_ota1 in_ota2
+ ip_ota1 ip_ota2 ip_cmfb1 ph1 ph1b ph2 ph2b rsti vdd vss

* input modulator, feedback and servo injection
Xmod inp inn vgp vgn fbp fbn vsp vsn vap van vcmi ph1 ph1b ph2 ph2b rsti vdd vss modulator

* OTA and its common-mode loop
Xota vgp vgn vap van xp xn cmc_in in_ota1 in_ota2 ip_ota1 ip_ota2 vdd vss ota
Xcmfb1 xp xn vocm cmc_out ip_cmfb1 vdd vss cmfb
.ends dilvox_core
