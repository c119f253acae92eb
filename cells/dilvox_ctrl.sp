* Chopper phase, reset and range control from kit standard cells
.subckt dilvox_ctrl clk rst range ph1 ph1b ph2 ph2b rsti rstib rng rngb vdd vss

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
* 56 cells of about 0.4 ns (tt) set the dead time. The cells abut, so their nets carry no wire load.
Xdly1_1 ph1 vss vss vdd vdd dly1_1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_2 dly1_1 vss vss vdd vdd dly1_2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_3 dly1_2 vss vss vdd vdd dly1_3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_4 dly1_3 vss vss vdd vdd dly1_4 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_5 dly1_4 vss vss vdd vdd dly1_5 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_6 dly1_5 vss vss vdd vdd dly1_6 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_7 dly1_6 vss vss vdd vdd dly1_7 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_8 dly1_7 vss vss vdd vdd dly1_8 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_9 dly1_8 vss vss vdd vdd dly1_9 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_10 dly1_9 vss vss vdd vdd dly1_10 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_11 dly1_10 vss vss vdd vdd dly1_11 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_12 dly1_11 vss vss vdd vdd dly1_12 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_13 dly1_12 vss vss vdd vdd dly1_13 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_14 dly1_13 vss vss vdd vdd dly1_14 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_15 dly1_14 vss vss vdd vdd dly1_15 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_16 dly1_15 vss vss vdd vdd dly1_16 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_17 dly1_16 vss vss vdd vdd dly1_17 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_18 dly1_17 vss vss vdd vdd dly1_18 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_19 dly1_18 vss vss vdd vdd dly1_19 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_20 dly1_19 vss vss vdd vdd dly1_20 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_21 dly1_20 vss vss vdd vdd dly1_21 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_22 dly1_21 vss vss vdd vdd dly1_22 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_23 dly1_22 vss vss vdd vdd dly1_23 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_24 dly1_23 vss vss vdd vdd dly1_24 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_25 dly1_24 vss vss vdd vdd dly1_25 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_26 dly1_25 vss vss vdd vdd dly1_26 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_27 dly1_26 vss vss vdd vdd dly1_27 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_28 dly1_27 vss vss vdd vdd dly1_28 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_29 dly1_28 vss vss vdd vdd dly1_29 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_30 dly1_29 vss vss vdd vdd dly1_30 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_31 dly1_30 vss vss vdd vdd dly1_31 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_32 dly1_31 vss vss vdd vdd dly1_32 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_33 dly1_32 vss vss vdd vdd dly1_33 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_34 dly1_33 vss vss vdd vdd dly1_34 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_35 dly1_34 vss vss vdd vdd dly1_35 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_36 dly1_35 vss vss vdd vdd dly1_36 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_37 dly1_36 vss vss vdd vdd dly1_37 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_38 dly1_37 vss vss vdd vdd dly1_38 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_39 dly1_38 vss vss vdd vdd dly1_39 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_40 dly1_39 vss vss vdd vdd dly1_40 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_41 dly1_40 vss vss vdd vdd dly1_41 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_42 dly1_41 vss vss vdd vdd dly1_42 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_43 dly1_42 vss vss vdd vdd dly1_43 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_44 dly1_43 vss vss vdd vdd dly1_44 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_45 dly1_44 vss vss vdd vdd dly1_45 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_46 dly1_45 vss vss vdd vdd dly1_46 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_47 dly1_46 vss vss vdd vdd dly1_47 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_48 dly1_47 vss vss vdd vdd dly1_48 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_49 dly1_48 vss vss vdd vdd dly1_49 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_50 dly1_49 vss vss vdd vdd dly1_50 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_51 dly1_50 vss vss vdd vdd dly1_51 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_52 dly1_51 vss vss vdd vdd dly1_52 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_53 dly1_52 vss vss vdd vdd dly1_53 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_54 dly1_53 vss vss vdd vdd dly1_54 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_55 dly1_54 vss vss vdd vdd dly1_55 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly1_56 dly1_55 vss vss vdd vdd fb1 sky130_fd_sc_hd__clkdlybuf4s50_1

Xdly2_1 ph2 vss vss vdd vdd dly2_1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_2 dly2_1 vss vss vdd vdd dly2_2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_3 dly2_2 vss vss vdd vdd dly2_3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_4 dly2_3 vss vss vdd vdd dly2_4 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_5 dly2_4 vss vss vdd vdd dly2_5 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_6 dly2_5 vss vss vdd vdd dly2_6 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_7 dly2_6 vss vss vdd vdd dly2_7 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_8 dly2_7 vss vss vdd vdd dly2_8 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_9 dly2_8 vss vss vdd vdd dly2_9 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_10 dly2_9 vss vss vdd vdd dly2_10 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_11 dly2_10 vss vss vdd vdd dly2_11 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_12 dly2_11 vss vss vdd vdd dly2_12 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_13 dly2_12 vss vss vdd vdd dly2_13 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_14 dly2_13 vss vss vdd vdd dly2_14 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_15 dly2_14 vss vss vdd vdd dly2_15 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_16 dly2_15 vss vss vdd vdd dly2_16 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_17 dly2_16 vss vss vdd vdd dly2_17 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_18 dly2_17 vss vss vdd vdd dly2_18 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_19 dly2_18 vss vss vdd vdd dly2_19 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_20 dly2_19 vss vss vdd vdd dly2_20 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_21 dly2_20 vss vss vdd vdd dly2_21 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_22 dly2_21 vss vss vdd vdd dly2_22 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_23 dly2_22 vss vss vdd vdd dly2_23 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_24 dly2_23 vss vss vdd vdd dly2_24 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_25 dly2_24 vss vss vdd vdd dly2_25 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_26 dly2_25 vss vss vdd vdd dly2_26 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_27 dly2_26 vss vss vdd vdd dly2_27 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_28 dly2_27 vss vss vdd vdd dly2_28 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_29 dly2_28 vss vss vdd vdd dly2_29 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_30 dly2_29 vss vss vdd vdd dly2_30 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_31 dly2_30 vss vss vdd vdd dly2_31 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_32 dly2_31 vss vss vdd vdd dly2_32 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_33 dly2_32 vss vss vdd vdd dly2_33 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_34 dly2_33 vss vss vdd vdd dly2_34 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_35 dly2_34 vss vss vdd vdd dly2_35 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_36 dly2_35 vss vss vdd vdd dly2_36 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_37 dly2_36 vss vss vdd vdd dly2_37 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_38 dly2_37 vss vss vdd vdd dly2_38 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_39 dly2_38 vss vss vdd vdd dly2_39 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_40 dly2_39 vss vss vdd vdd dly2_40 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_41 dly2_40 vss vss vdd vdd dly2_41 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_42 dly2_41 vss vss vdd vdd dly2_42 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_43 dly2_42 vss vss vdd vdd dly2_43 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_44 dly2_43 vss vss vdd vdd dly2_44 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_45 dly2_44 vss vss vdd vdd dly2_45 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_46 dly2_45 vss vss vdd vdd dly2_46 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_47 dly2_46 vss vss vdd vdd dly2_47 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_48 dly2_47 vss vss vdd vdd dly2_48 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_49 dly2_48 vss vss vdd vdd dly2_49 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_50 dly2_49 vss vss vdd vdd dly2_50 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_51 dly2_50 vss vss vdd vdd dly2_51 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_52 dly2_51 vss vss vdd vdd dly2_52 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_53 dly2_52 vss vss vdd vdd dly2_53 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_54 dly2_53 vss vss vdd vdd dly2_54 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_55 dly2_54 vss vss vdd vdd dly2_55 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdly2_56 dly2_55 vss vss vdd vdd fb2 sky130_fd_sc_hd__clkdlybuf4s50_1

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
.ends dilvox_ctrl
