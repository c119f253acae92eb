* Starting point of the frozen .op, written by benches/make_nodesets.py; do not edit
* clock_high selects the state with clk held high (1) or low (0)
.nodeset v(inn)={vdd / 2 + 0.0000}
.nodeset v(inp)={vdd / 2 + 0.0000}
.nodeset v(outn)={vdd / 2 + 0.0010}
.nodeset v(outp)={vdd / 2 + 0.0010}
.nodeset v(xclkbuf.a_27_47#)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0000)}
.nodeset v(xdut.cmc1)={vdd / 2 - 0.0468}
.nodeset v(xdut.cmc2)={vdd / 2 - 0.0459}
.nodeset v(xdut.in_ota1)={vdd / 2 - 0.1356}
.nodeset v(xdut.in_ota2)=0.6954
.nodeset v(xdut.in_srv)={vdd / 2 - 0.0516}
.nodeset v(xdut.ip_cmfb1)=0.5356
.nodeset v(xdut.ip_cmfb2)=0.5356
.nodeset v(xdut.ip_int)=0.5471
.nodeset v(xdut.ip_ota1)={vdd / 2 + 0.0557}
.nodeset v(xdut.ip_ota2)={vdd - 0.7465}
.nodeset v(xdut.ip_srv)=0.4510
.nodeset v(xdut.ph1)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.ph1b)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0000)}
.nodeset v(xdut.ph2)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0000)}
.nodeset v(xdut.ph2b)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.rng)=0.0000
.nodeset v(xdut.rngb)={vdd - 0.0000}
.nodeset v(xdut.rsti)=0.0000
.nodeset v(xdut.rstib)={vdd - 0.0000}
.nodeset v(xdut.van)=0.4064
.nodeset v(xdut.vap)=0.4064
.nodeset v(xdut.vcmi)=0.4053
.nodeset v(xdut.vgn)=0.4053
.nodeset v(xdut.vgp)=0.4053
.nodeset v(xdut.vocm)={vdd / 2 + 0.0000}
.nodeset v(xdut.vsn)=0.4064
.nodeset v(xdut.vsp)=0.4064
.nodeset v(xdut.xbias.pref)={vdd / 2 - 0.1229}
.nodeset v(xdut.xcmfb1.rn_s)=0.4939
.nodeset v(xdut.xcmfb1.rp_s)=0.4939
.nodeset v(xdut.xcmfb1.rrn_1)=0.4261
.nodeset v(xdut.xcmfb1.rrp_1)=0.4261
.nodeset v(xdut.xcmfb1.rsn_1)=0.4260
.nodeset v(xdut.xcmfb1.rsp_1)=0.4260
.nodeset v(xdut.xcmfb1.sn_s)=0.4936
.nodeset v(xdut.xcmfb1.sp_s)=0.4936
.nodeset v(xdut.xcmfb1.tail_n)=0.3628
.nodeset v(xdut.xcmfb1.tail_p)=0.3628
.nodeset v(xdut.xcmfb1.xrrn_0.mid_1)=0.4799
.nodeset v(xdut.xcmfb1.xrrn_0.mid_2)=0.4662
.nodeset v(xdut.xcmfb1.xrrn_0.mid_3)=0.4527
.nodeset v(xdut.xcmfb1.xrrn_0.mid_4)=0.4393
.nodeset v(xdut.xcmfb1.xrrn_1.mid_1)=0.4131
.nodeset v(xdut.xcmfb1.xrrn_1.mid_2)=0.4003
.nodeset v(xdut.xcmfb1.xrrn_1.mid_3)=0.3876
.nodeset v(xdut.xcmfb1.xrrn_1.mid_4)=0.3751
.nodeset v(xdut.xcmfb1.xrrp_0.mid_1)=0.4799
.nodeset v(xdut.xcmfb1.xrrp_0.mid_2)=0.4662
.nodeset v(xdut.xcmfb1.xrrp_0.mid_3)=0.4527
.nodeset v(xdut.xcmfb1.xrrp_0.mid_4)=0.4393
.nodeset v(xdut.xcmfb1.xrrp_1.mid_1)=0.4131
.nodeset v(xdut.xcmfb1.xrrp_1.mid_2)=0.4003
.nodeset v(xdut.xcmfb1.xrrp_1.mid_3)=0.3876
.nodeset v(xdut.xcmfb1.xrrp_1.mid_4)=0.3751
.nodeset v(xdut.xcmfb1.xrsn_0.mid_1)=0.4797
.nodeset v(xdut.xcmfb1.xrsn_0.mid_2)=0.4660
.nodeset v(xdut.xcmfb1.xrsn_0.mid_3)=0.4525
.nodeset v(xdut.xcmfb1.xrsn_0.mid_4)=0.4391
.nodeset v(xdut.xcmfb1.xrsn_1.mid_1)=0.4130
.nodeset v(xdut.xcmfb1.xrsn_1.mid_2)=0.4002
.nodeset v(xdut.xcmfb1.xrsn_1.mid_3)=0.3876
.nodeset v(xdut.xcmfb1.xrsn_1.mid_4)=0.3751
.nodeset v(xdut.xcmfb1.xrsp_0.mid_1)=0.4797
.nodeset v(xdut.xcmfb1.xrsp_0.mid_2)=0.4660
.nodeset v(xdut.xcmfb1.xrsp_0.mid_3)=0.4525
.nodeset v(xdut.xcmfb1.xrsp_0.mid_4)=0.4391
.nodeset v(xdut.xcmfb1.xrsp_1.mid_1)=0.4130
.nodeset v(xdut.xcmfb1.xrsp_1.mid_2)=0.4002
.nodeset v(xdut.xcmfb1.xrsp_1.mid_3)=0.3876
.nodeset v(xdut.xcmfb1.xrsp_1.mid_4)=0.3751
.nodeset v(xdut.xcmfb2.rn_s)=0.4944
.nodeset v(xdut.xcmfb2.rp_s)=0.4944
.nodeset v(xdut.xcmfb2.rrn_1)=0.4277
.nodeset v(xdut.xcmfb2.rrp_1)=0.4277
.nodeset v(xdut.xcmfb2.rsn_1)=0.4297
.nodeset v(xdut.xcmfb2.rsp_1)=0.4297
.nodeset v(xdut.xcmfb2.sn_s)=0.4988
.nodeset v(xdut.xcmfb2.sp_s)=0.4988
.nodeset v(xdut.xcmfb2.tail_n)=0.3652
.nodeset v(xdut.xcmfb2.tail_p)=0.3652
.nodeset v(xdut.xcmfb2.xrrn_0.mid_1)=0.4806
.nodeset v(xdut.xcmfb2.xrrn_0.mid_2)=0.4671
.nodeset v(xdut.xcmfb2.xrrn_0.mid_3)=0.4538
.nodeset v(xdut.xcmfb2.xrrn_0.mid_4)=0.4407
.nodeset v(xdut.xcmfb2.xrrn_1.mid_1)=0.4149
.nodeset v(xdut.xcmfb2.xrrn_1.mid_2)=0.4022
.nodeset v(xdut.xcmfb2.xrrn_1.mid_3)=0.3898
.nodeset v(xdut.xcmfb2.xrrn_1.mid_4)=0.3774
.nodeset v(xdut.xcmfb2.xrrp_0.mid_1)=0.4806
.nodeset v(xdut.xcmfb2.xrrp_0.mid_2)=0.4671
.nodeset v(xdut.xcmfb2.xrrp_0.mid_3)=0.4538
.nodeset v(xdut.xcmfb2.xrrp_0.mid_4)=0.4407
.nodeset v(xdut.xcmfb2.xrrp_1.mid_1)=0.4149
.nodeset v(xdut.xcmfb2.xrrp_1.mid_2)=0.4022
.nodeset v(xdut.xcmfb2.xrrp_1.mid_3)=0.3898
.nodeset v(xdut.xcmfb2.xrrp_1.mid_4)=0.3774
.nodeset v(xdut.xcmfb2.xrsn_0.mid_1)=0.4846
.nodeset v(xdut.xcmfb2.xrsn_0.mid_2)=0.4706
.nodeset v(xdut.xcmfb2.xrsn_0.mid_3)=0.4568
.nodeset v(xdut.xcmfb2.xrsn_0.mid_4)=0.4432
.nodeset v(xdut.xcmfb2.xrsn_1.mid_1)=0.4165
.nodeset v(xdut.xcmfb2.xrsn_1.mid_2)=0.4034
.nodeset v(xdut.xcmfb2.xrsn_1.mid_3)=0.3905
.nodeset v(xdut.xcmfb2.xrsn_1.mid_4)=0.3778
.nodeset v(xdut.xcmfb2.xrsp_0.mid_1)=0.4846
.nodeset v(xdut.xcmfb2.xrsp_0.mid_2)=0.4706
.nodeset v(xdut.xcmfb2.xrsp_0.mid_3)=0.4568
.nodeset v(xdut.xcmfb2.xrsp_0.mid_4)=0.4432
.nodeset v(xdut.xcmfb2.xrsp_1.mid_1)=0.4165
.nodeset v(xdut.xcmfb2.xrsp_1.mid_2)=0.4034
.nodeset v(xdut.xcmfb2.xrsp_1.mid_3)=0.3905
.nodeset v(xdut.xcmfb2.xrsp_1.mid_4)=0.3778
.nodeset v(xdut.xctrl.clkn)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0001)}
.nodeset v(xdut.xctrl.clkp)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.dly1_1)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.dly1_2)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.dly1_3)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.dly2_1)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0000)}
.nodeset v(xdut.xctrl.dly2_2)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0000)}
.nodeset v(xdut.xctrl.dly2_3)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0000)}
.nodeset v(xdut.xctrl.fb1)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.fb2)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0001)}
.nodeset v(xdut.xctrl.ph1_int)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.ph1_n)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0001)}
.nodeset v(xdut.xctrl.ph2_int)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0003)}
.nodeset v(xdut.xctrl.ph2_n)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.set_n)={vdd - 0.0000}
.nodeset v(xdut.xctrl.sync1)=0.0000
.nodeset v(xdut.xctrl.sync2)=0.0000
.nodeset v(xdut.xctrl.tie_hi)={vdd - 0.0000}
.nodeset v(xdut.xctrl.tie_lo)=0.0000
.nodeset v(xdut.xctrl.xdly1_1.a_27_47#)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0000)}
.nodeset v(xdut.xctrl.xdly1_1.a_283_47#)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.xdly1_1.a_390_47#)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0001)}
.nodeset v(xdut.xctrl.xdly1_2.a_27_47#)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0000)}
.nodeset v(xdut.xctrl.xdly1_2.a_283_47#)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.xdly1_2.a_390_47#)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0001)}
.nodeset v(xdut.xctrl.xdly1_3.a_27_47#)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0000)}
.nodeset v(xdut.xctrl.xdly1_3.a_283_47#)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.xdly1_3.a_390_47#)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0001)}
.nodeset v(xdut.xctrl.xdly1_4.a_27_47#)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0000)}
.nodeset v(xdut.xctrl.xdly1_4.a_283_47#)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.xdly1_4.a_390_47#)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0001)}
.nodeset v(xdut.xctrl.xdly2_1.a_27_47#)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.xdly2_1.a_283_47#)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0002)}
.nodeset v(xdut.xctrl.xdly2_1.a_390_47#)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.xdly2_2.a_27_47#)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.xdly2_2.a_283_47#)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0002)}
.nodeset v(xdut.xctrl.xdly2_2.a_390_47#)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.xdly2_3.a_27_47#)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.xdly2_3.a_283_47#)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0002)}
.nodeset v(xdut.xctrl.xdly2_3.a_390_47#)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.xdly2_4.a_27_47#)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.xdly2_4.a_283_47#)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0002)}
.nodeset v(xdut.xctrl.xdly2_4.a_390_47#)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.xnor1.a_109_297#)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (vdd / 2 - 0.0491)}
.nodeset v(xdut.xctrl.xnor2.a_109_297#)={clock_high * (vdd / 2 - 0.1440) + (1 - clock_high) * (vdd - 0.0001)}
.nodeset v(xdut.xctrl.xrng_drv.a_27_47#)={vdd - 0.0000}
.nodeset v(xdut.xctrl.xrsti_drv.a_27_47#)={vdd - 0.0000}
.nodeset v(xdut.xctrl.xsync1.a_27_47#)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0000)}
.nodeset v(xdut.xctrl.xsync1.a_193_47#)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.xsync1.a_381_47#)={vdd - 0.0000}
.nodeset v(xdut.xctrl.xsync1.a_476_47#)={vdd - 0.0000}
.nodeset v(xdut.xctrl.xsync1.a_562_413#)={vdd - 0.0000}
.nodeset v(xdut.xctrl.xsync1.a_586_47#)={clock_high * (vdd - 0.3242) + (1 - clock_high) * (vdd / 2 + 0.0037)}
.nodeset v(xdut.xctrl.xsync1.a_652_21#)=0.0000
.nodeset v(xdut.xctrl.xsync1.a_796_47#)=0.0000
.nodeset v(xdut.xctrl.xsync1.a_956_413#)={clock_high * (0.3454) + (1 - clock_high) * (0.6213)}
.nodeset v(xdut.xctrl.xsync1.a_1032_413#)=0.0000
.nodeset v(xdut.xctrl.xsync1.a_1056_47#)=0.0000
.nodeset v(xdut.xctrl.xsync1.a_1140_413#)={clock_high * (0.7079) + (1 - clock_high) * (0.4057)}
.nodeset v(xdut.xctrl.xsync1.a_1182_261#)={vdd - 0.0000}
.nodeset v(xdut.xctrl.xsync1.a_1224_47#)=0.0000
.nodeset v(xdut.xctrl.xsync1.a_1296_47#)=0.0000
.nodeset v(xdut.xctrl.xsync1.a_1602_47#)={vdd - 0.0000}
.nodeset v(xdut.xctrl.xsync2.a_27_47#)={clock_high * (0.0000) + (1 - clock_high) * (vdd - 0.0000)}
.nodeset v(xdut.xctrl.xsync2.a_193_47#)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (0.0000)}
.nodeset v(xdut.xctrl.xsync2.a_381_47#)={vdd - 0.0000}
.nodeset v(xdut.xctrl.xsync2.a_476_47#)={vdd - 0.0000}
.nodeset v(xdut.xctrl.xsync2.a_562_413#)={vdd - 0.0000}
.nodeset v(xdut.xctrl.xsync2.a_586_47#)={clock_high * (vdd - 0.0000) + (1 - clock_high) * (vdd - 0.0000)}
.nodeset v(xdut.xctrl.xsync2.a_652_21#)=0.0000
.nodeset v(xdut.xctrl.xsync2.a_796_47#)=0.0000
.nodeset v(xdut.xctrl.xsync2.a_956_413#)={clock_high * (0.2179) + (1 - clock_high) * (0.4336)}
.nodeset v(xdut.xctrl.xsync2.a_1032_413#)=0.0000
.nodeset v(xdut.xctrl.xsync2.a_1056_47#)=0.0000
.nodeset v(xdut.xctrl.xsync2.a_1140_413#)={clock_high * (0.7032) + (1 - clock_high) * (0.4034)}
.nodeset v(xdut.xctrl.xsync2.a_1182_261#)={vdd - 0.0000}
.nodeset v(xdut.xctrl.xsync2.a_1224_47#)=0.0000
.nodeset v(xdut.xctrl.xsync2.a_1296_47#)=0.0000
.nodeset v(xdut.xctrl.xsync2.a_1602_47#)={vdd - 0.0000}
.nodeset v(xdut.xint.csw_n)={vdd / 2 + 0.0010}
.nodeset v(xdut.xint.csw_p)={vdd / 2 + 0.0010}
.nodeset v(xdut.xint.mid_n)={vdd / 2 - 0.0056}
.nodeset v(xdut.xint.mid_p)={vdd / 2 - 0.0056}
.nodeset v(xdut.xint.tail)=0.2801
.nodeset v(xdut.xint.xrz_n.rb)={vdd / 2 - 0.0056}
.nodeset v(xdut.xint.xrz_p.rb)={vdd / 2 - 0.0056}
.nodeset v(xdut.xmod.cfbn)={vdd / 2 + 0.0010}
.nodeset v(xdut.xmod.cfbp)={vdd / 2 + 0.0010}
.nodeset v(xdut.xmod.cinn)={vdd / 2 + 0.0000}
.nodeset v(xdut.xmod.cinp)={vdd / 2 + 0.0000}
.nodeset v(xdut.xmod.prn_mid)=0.4056
.nodeset v(xdut.xmod.prp_mid)=0.4055
.nodeset v(xdut.xn)={vdd / 2 - 0.0056}
.nodeset v(xdut.xota.aux_sn)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.aux_sp)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.aux_tn_1)={vdd - 0.0496}
.nodeset v(xdut.xota.aux_tn_2)={vdd - 0.0201}
.nodeset v(xdut.xota.aux_tp_1)={vdd - 0.0496}
.nodeset v(xdut.xota.aux_tp_2)={vdd - 0.0201}
.nodeset v(xdut.xota.bias_cn_1)=0.2634
.nodeset v(xdut.xota.bias_cn_2)=0.1858
.nodeset v(xdut.xota.bias_cn_3)=0.1280
.nodeset v(xdut.xota.bias_cn_4)=0.0799
.nodeset v(xdut.xota.bias_cn_5)=0.0379
.nodeset v(xdut.xota.bias_n_1)=0.1824
.nodeset v(xdut.xota.bias_n_2)=0.1052
.nodeset v(xdut.xota.bias_n_3)=0.0478
.nodeset v(xdut.xota.fix_n_1)={vdd - 0.0491}
.nodeset v(xdut.xota.fix_n_2)={vdd - 0.0199}
.nodeset v(xdut.xota.fix_p_1)={vdd - 0.0491}
.nodeset v(xdut.xota.fix_p_2)={vdd - 0.0199}
.nodeset v(xdut.xota.fn)=0.4806
.nodeset v(xdut.xota.fp)=0.4806
.nodeset v(xdut.xota.raux_1)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.raux_2)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.raux_3)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.raux_4)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.raux_5)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.raux_6)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.raux_7)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.raux_8)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.raux_9)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.sink_n_1)=0.1817
.nodeset v(xdut.xota.sink_n_2)=0.1049
.nodeset v(xdut.xota.sink_n_3)=0.0477
.nodeset v(xdut.xota.sink_p_1)=0.1817
.nodeset v(xdut.xota.sink_p_2)=0.1049
.nodeset v(xdut.xota.sink_p_3)=0.0477
.nodeset v(xdut.xota.tail)={vdd - 0.5903}
.nodeset v(xdut.xota.top_n)={vdd - 0.2371}
.nodeset v(xdut.xota.top_p)={vdd - 0.2371}
.nodeset v(xdut.xota.xraux_0.t1)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.xraux_0.t2)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.xraux_1.t1)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.xraux_1.t2)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.xraux_2.t1)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.xraux_2.t2)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.xraux_3.t1)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.xraux_3.t2)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.xraux_4.t1)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.xraux_4.t2)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.xraux_5.t1)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.xraux_5.t2)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.xraux_6.t1)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.xraux_6.t2)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.xraux_7.t1)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.xraux_7.t2)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.xraux_8.t1)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.xraux_8.t2)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.xraux_9.t1)={vdd / 2 + 0.0338}
.nodeset v(xdut.xota.xraux_9.t2)={vdd / 2 + 0.0338}
.nodeset v(xdut.xp)={vdd / 2 - 0.0056}
.nodeset v(xdut.xservo.atail)={vdd - 0.5323}
.nodeset v(xdut.xservo.c1_n)=0.0377
.nodeset v(xdut.xservo.c1_p)=0.0377
.nodeset v(xdut.xservo.c2_n)=0.0281
.nodeset v(xdut.xservo.c2_p)=0.0281
.nodeset v(xdut.xservo.c3_n)=0.0281
.nodeset v(xdut.xservo.c3_p)=0.0281
.nodeset v(xdut.xservo.c4_n)=0.0377
.nodeset v(xdut.xservo.c4_p)=0.0377
.nodeset v(xdut.xservo.cml)=0.1640
.nodeset v(xdut.xservo.cmn)=0.4409
.nodeset v(xdut.xservo.ctail)={vdd - 0.3245}
.nodeset v(xdut.xservo.dn)=0.4134
.nodeset v(xdut.xservo.dp)=0.4134
.nodeset v(xdut.xservo.dump)=0.4144
.nodeset v(xdut.xservo.gecg)=0.0000
.nodeset v(xdut.xservo.geeg)=0.7050
.nodeset v(xdut.xservo.n1_n)=0.4143
.nodeset v(xdut.xservo.n1_p)=0.4143
.nodeset v(xdut.xservo.n2)=0.2720
.nodeset v(xdut.xservo.p1)={vdd / 2 + 0.1061}
.nodeset v(xdut.xservo.p2)={vdd - 0.6862}
.nodeset v(xdut.xservo.ta)={vdd - 0.6668}
.nodeset v(xdut.xservo.tb)={vdd - 0.6668}
.nodeset v(xdut.xservo.tc)={vdd - 0.3889}
.nodeset v(xdut.xservo.td)={vdd - 0.3889}
.nodeset v(xdut.xservo.vgd)=0.7050
.nodeset v(xdut.xservo.vgn)=0.4144
.nodeset v(xdut.xservo.vgp)=0.4144
.nodeset v(xdut.yn)={vdd / 2 - 0.0056}
.nodeset v(xdut.yp)={vdd / 2 - 0.0056}
