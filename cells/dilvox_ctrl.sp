* Chopper phase, reset and range control from kit standard cells
.subckt dilvox_ctrl clk rst range ph1 ph1b ph2 ph2b rsti rstib rng rngb sph1 sph1b sph2 sph2b vdd vss

* clock input
* A minimum inverter takes the slow bench edge, so the crowbar current stays small.
Xclk_in clk vss vss vdd vdd clkn sky130_fd_sc_hd__inv_1
Xclk_buf clkn vss vss vdd vdd clkp sky130_fd_sc_hd__inv_1

* non-overlap latch
Xnor1 clkn fb2 vss vss vdd vdd ph1_int sky130_fd_sc_hd__nor2_1
Xnor2 clkp fb1 vss vss vdd vdd ph2_int sky130_fd_sc_hd__nor2_1

* phase drivers
* The true phase has one extra small stage, so its complement leads by a few tens of ps
* and each switch turns off on its nfet last.
Xph1_pre ph1_int vss vss vdd vdd ph1_n sky130_fd_sc_hd__inv_1
Xph1_drv ph1_n vss vss vdd vdd ph1 sky130_fd_sc_hd__inv_4
Xph1b_drv ph1_int vss vss vdd vdd ph1b sky130_fd_sc_hd__inv_4
Xph2_pre ph2_int vss vss vdd vdd ph2_n sky130_fd_sc_hd__inv_1
Xph2_drv ph2_n vss vss vdd vdd ph2 sky130_fd_sc_hd__inv_4
Xph2b_drv ph2_int vss vss vdd vdd ph2b sky130_fd_sc_hd__inv_4

* dead-time chains
* Each chain is fed from the driven phase net, so the dead time includes the drivers.
* Four cells of about 0.4 ns (tt) keep the phases apart. A longer chain buys no accuracy at
* 10 kHz and slows every chopped transient, since each cell edge needs its own time steps.
* The cells abut, so their nets carry no wire load.
Xdly1_1 ph1 vss vss vdd vdd dly1_1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_2 dly1_1 vss vss vdd vdd dly1_2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_3 dly1_2 vss vss vdd vdd dly1_3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_4 dly1_3 vss vss vdd vdd fb1 sky130_fd_sc_hd__clkdlybuf4s50_1

Xdly2_1 ph2 vss vss vdd vdd dly2_1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_2 dly2_1 vss vss vdd vdd dly2_2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_3 dly2_2 vss vss vdd vdd dly2_3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_4 dly2_3 vss vss vdd vdd fb2 sky130_fd_sc_hd__clkdlybuf4s50_1

* reset synchroniser
Xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1
Xrst_in rst vss vss vdd vdd set_n sky130_fd_sc_hd__inv_1
Xsync1 clkp tie_lo set_n vss vss vdd vdd sync1 sky130_fd_sc_hd__dfstp_1
Xsync2 clkp sync1 set_n vss vss vdd vdd sync2 sky130_fd_sc_hd__dfstp_1
Xrsti_drv sync2 vss vss vdd vdd rsti sky130_fd_sc_hd__buf_2
Xrstib_drv sync2 vss vss vdd vdd rstib sky130_fd_sc_hd__inv_2

* range
Xrng_drv range vss vss vdd vdd rng sky130_fd_sc_hd__buf_2
Xrngb_drv range vss vss vdd vdd rngb sky130_fd_sc_hd__inv_2

* servo chopper divider, clk/32
* A ripple of toggle flops, the first clocked on the falling clk edge. The synchroniser
* releases on a rising edge, so the flops never leave reset next to their own clock edge,
* and every swap lands a few gate delays after a main chopper edge.
Xdiv1 clkn div1n rstib vss vss vdd vdd div1 div1n sky130_fd_sc_hd__dfrbp_1
Xdiv2 div1n div2n rstib vss vss vdd vdd div2 div2n sky130_fd_sc_hd__dfrbp_1
Xdiv3 div2n div3n rstib vss vss vdd vdd div3 div3n sky130_fd_sc_hd__dfrbp_1
Xdiv4 div3n div4n rstib vss vss vdd vdd div4 div4n sky130_fd_sc_hd__dfrbp_1
Xdiv5 div4n div5n rstib vss vss vdd vdd div5 div5n sky130_fd_sc_hd__dfrbp_1

* servo chopper phases, non-overlapping as the main ones
Xsnor1 div5n sfb2 vss vss vdd vdd sph1_int sky130_fd_sc_hd__nor2_1
Xsnor2 div5 sfb1 vss vss vdd vdd sph2_int sky130_fd_sc_hd__nor2_1
Xsph1_pre sph1_int vss vss vdd vdd sph1_n sky130_fd_sc_hd__inv_1
Xsph1_drv sph1_n vss vss vdd vdd sph1 sky130_fd_sc_hd__inv_1
Xsph1b_drv sph1_int vss vss vdd vdd sph1b sky130_fd_sc_hd__inv_1
Xsph2_pre sph2_int vss vss vdd vdd sph2_n sky130_fd_sc_hd__inv_1
Xsph2_drv sph2_n vss vss vdd vdd sph2 sky130_fd_sc_hd__inv_1
Xsph2b_drv sph2_int vss vss vdd vdd sph2b sky130_fd_sc_hd__inv_1
Xsdly1_1 sph1 vss vss vdd vdd sdly1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xsdly1_2 sdly1 vss vss vdd vdd sfb1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xsdly2_1 sph2 vss vss vdd vdd sdly2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xsdly2_2 sdly2 vss vss vdd vdd sfb2 sky130_fd_sc_hd__clkdlybuf4s50_1

* wire loads
Cw_clkn clkn vss 3f
Cw_clkp clkp vss 3f
Cw_ph1_int ph1_int vss 3f
Cw_ph2_int ph2_int vss 3f
Cw_ph1_n ph1_n vss 3f
Cw_ph2_n ph2_n vss 3f
Cw_set_n set_n vss 3f
Cw_sync1 sync1 vss 3f
Cw_sync2 sync2 vss 3f
Cw_fb1 fb1 vss 5f
Cw_fb2 fb2 vss 5f
Cw_div1n div1n vss 3f
Cw_div2n div2n vss 3f
Cw_div3n div3n vss 3f
Cw_div4n div4n vss 3f
Cw_div5 div5 vss 3f
Cw_div5n div5n vss 3f
Cw_sph1_int sph1_int vss 3f
Cw_sph2_int sph2_int vss 3f
Cw_sph1_n sph1_n vss 3f
Cw_sph2_n sph2_n vss 3f
Cw_sfb1 sfb1 vss 3f
Cw_sfb2 sfb2 vss 3f
.ends dilvox_ctrl
