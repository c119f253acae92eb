* Released operating point of the frozen benches, written by benches/make_nodesets.py; do not edit
* Each value is picked by corner (from vdd), by range_level, by clock_high and by servo_phase,
* the state of the servo chopper's divider (alterparam servo_phase = 1 selects the other).
* The logic's inner nodes are in build/logic/ctrl_released.inc (make ctrl). They were taken out of
* this file when the logic became synthesised; the other values are from the run before.
.param servo_phase=0
.nodeset v(inn)={vdd < 1.71 ? 0.81 : vdd > 1.89 ? 0.99 : 0.9}
.nodeset v(inp)={vdd < 1.71 ? 0.81 : vdd > 1.89 ? 0.99 : 0.9}
.nodeset v(outn)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.797841 : 0.797842) : 0.797841) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.996077 : 0.996078) : (clock_high > 0.5 ? 0.996078 : 0.996079)) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.898103 : 0.898102) : 0.898103)}
.nodeset v(outp)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.797841 : 0.79784) : 0.797841) : vdd > 1.89 ? (clock_high > 0.5 ? 0.996079 : 0.996078) : (clock_high > 0.5 ? 0.898102 : 0.898103)}
.nodeset v(xclkbuf.a_27_47#)={vdd < 1.71 ? (clock_high > 0.5 ? 8.87596e-10 : 1.62) : vdd > 1.89 ? (clock_high > 0.5 ? 5.37951e-08 : 1.98) : (clock_high > 0.5 ? 3.502e-09 : 1.8)}
.nodeset v(xdut.cmc1)={vdd < 1.71 ? 0.626308 : vdd > 1.89 ? 1.13402 : 0.865008}
.nodeset v(xdut.cmc2)={vdd < 1.71 ? 0.611085 : vdd > 1.89 ? 1.1262 : 0.853723}
.nodeset v(xdut.in_ota1)={vdd < 1.71 ? 0.530094 : vdd > 1.89 ? 1.02589 : 0.76442}
.nodeset v(xdut.in_ota2)={vdd < 1.71 ? 0.46276 : vdd > 1.89 ? 0.95273 : 0.69536}
.nodeset v(xdut.in_srv)={vdd < 1.71 ? 0.60839 : vdd > 1.89 ? 1.11828 : 0.848416}
.nodeset v(xdut.ip_cmfb1)={vdd < 1.71 ? 0.572195 : vdd > 1.89 ? 0.487567 : 0.535601}
.nodeset v(xdut.ip_cmfb2)={vdd < 1.71 ? 0.572195 : vdd > 1.89 ? 0.487567 : 0.535601}
.nodeset v(xdut.ip_int)={vdd < 1.71 ? 0.584115 : vdd > 1.89 ? 0.498338 : 0.547094}
.nodeset v(xdut.ip_ota1)={vdd < 1.71 ? 0.981542 : vdd > 1.89 ? 0.931793 : 0.955664}
.nodeset v(xdut.ip_ota2)={vdd < 1.71 ? 1.07607 : vdd > 1.89 ? 1.03687 : 1.05355}
.nodeset v(xdut.ip_srv)={vdd < 1.71 ? 0.48992 : vdd > 1.89 ? 0.391524 : 0.448602}
.nodeset v(xdut.ph1)={vdd < 1.71 ? (clock_high > 0.5 ? 1.62 : 5.14003e-10) : vdd > 1.89 ? (clock_high > 0.5 ? 1.98 : 3.3376e-08) : (clock_high > 0.5 ? 1.8 : 2.13767e-09)}
.nodeset v(xdut.ph1b)={vdd < 1.71 ? (clock_high > 0.5 ? 5.14003e-10 : 1.62) : vdd > 1.89 ? (clock_high > 0.5 ? 3.33761e-08 : 1.98) : (clock_high > 0.5 ? 2.13767e-09 : 1.8)}
.nodeset v(xdut.ph2)={vdd < 1.71 ? (clock_high > 0.5 ? 5.14003e-10 : 1.62) : vdd > 1.89 ? (clock_high > 0.5 ? 3.3376e-08 : 1.98) : (clock_high > 0.5 ? 2.13767e-09 : 1.8)}
.nodeset v(xdut.ph2b)={vdd < 1.71 ? (clock_high > 0.5 ? 1.62 : 5.14003e-10) : vdd > 1.89 ? (clock_high > 0.5 ? 1.98 : 3.33761e-08) : (clock_high > 0.5 ? 1.8 : 2.13767e-09)}
.nodeset v(xdut.rng)={vdd < 1.71 ? (range_level > vdd / 2 ? 1.62 : 5.14003e-10) : vdd > 1.89 ? (range_level > vdd / 2 ? 1.98 : 3.3376e-08) : (range_level > vdd / 2 ? 1.8 : 2.13767e-09)}
.nodeset v(xdut.rngb)={vdd < 1.71 ? (range_level > vdd / 2 ? 5.14003e-10 : 1.62) : vdd > 1.89 ? (range_level > vdd / 2 ? 3.3376e-08 : 1.98) : (range_level > vdd / 2 ? 2.13767e-09 : 1.8)}
.nodeset v(xdut.rsti)={vdd < 1.71 ? 5.14003e-10 : vdd > 1.89 ? 3.3376e-08 : 2.13767e-09}
.nodeset v(xdut.rstib)={vdd < 1.71 ? 1.62 : vdd > 1.89 ? 1.98 : 1.8}
.nodeset v(xdut.sph1)={vdd < 1.71 ? (servo_phase > 0.5 ? 1.62 : 5.14003e-10) : vdd > 1.89 ? (servo_phase > 0.5 ? 1.98 : 3.3376e-08) : (servo_phase > 0.5 ? 1.8 : 2.13767e-09)}
.nodeset v(xdut.sph1b)={vdd < 1.71 ? (servo_phase > 0.5 ? 5.14003e-10 : 1.62) : vdd > 1.89 ? (servo_phase > 0.5 ? 3.33761e-08 : 1.98) : (servo_phase > 0.5 ? 2.13767e-09 : 1.8)}
.nodeset v(xdut.sph2)={vdd < 1.71 ? (servo_phase > 0.5 ? 5.14003e-10 : 1.62) : vdd > 1.89 ? (servo_phase > 0.5 ? 3.3376e-08 : 1.98) : (servo_phase > 0.5 ? 2.13767e-09 : 1.8)}
.nodeset v(xdut.sph2b)={vdd < 1.71 ? (servo_phase > 0.5 ? 1.62 : 5.14003e-10) : vdd > 1.89 ? (servo_phase > 0.5 ? 1.98 : 3.33761e-08) : (servo_phase > 0.5 ? 1.8 : 2.13767e-09)}
.nodeset v(xdut.srv_cml)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.224705 : 0.224557) : vdd > 1.89 ? (range_level > vdd / 2 ? 0.0679729 : 0.068294) : (range_level > vdd / 2 ? 0.161899 : 0.161879)}
.nodeset v(xdut.srv_cmn)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.4825 : 0.482506) : vdd > 1.89 ? (range_level > vdd / 2 ? 0.383153 : 0.383128) : 0.440928}
.nodeset v(xdut.vcmi)={vdd < 1.71 ? 0.445403 : vdd > 1.89 ? 0.353886 : 0.405254}
.nodeset v(xdut.vocm)={vdd < 1.71 ? 0.81 : vdd > 1.89 ? 0.99 : 0.9}
.nodeset v(xdut.vsn)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? (servo_phase > 0.5 ? 0.447862 : 0.447792) : (servo_phase > 0.5 ? 0.447904 : 0.447683)) : (clock_high > 0.5 ? (servo_phase > 0.5 ? 0.447658 : 0.447811) : (servo_phase > 0.5 ? 0.447735 : 0.447924))) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? (servo_phase > 0.5 ? 0.354223 : 0.354326) : (servo_phase > 0.5 ? 0.35428 : 0.354259)) : (clock_high > 0.5 ? (servo_phase > 0.5 ? 0.354157 : 0.354259) : (servo_phase > 0.5 ? 0.354138 : 0.354178))) : (range_level > vdd / 2 ? (clock_high > 0.5 ? (servo_phase > 0.5 ? 0.406515 : 0.406361) : (servo_phase > 0.5 ? 0.40649 : 0.406587)) : (clock_high > 0.5 ? (servo_phase > 0.5 ? 0.406514 : 0.40636) : (servo_phase > 0.5 ? 0.406337 : 0.406439)))}
.nodeset v(xdut.vsp)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? (servo_phase > 0.5 ? 0.447826 : 0.447895) : (servo_phase > 0.5 ? 0.447783 : 0.448004)) : (clock_high > 0.5 ? (servo_phase > 0.5 ? 0.448067 : 0.447914) : (servo_phase > 0.5 ? 0.44799 : 0.4478))) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? (servo_phase > 0.5 ? 0.354302 : 0.3542) : (servo_phase > 0.5 ? 0.354246 : 0.354267)) : (clock_high > 0.5 ? (servo_phase > 0.5 ? 0.354235 : 0.354133) : (servo_phase > 0.5 ? 0.354254 : 0.354214))) : (range_level > vdd / 2 ? (clock_high > 0.5 ? (servo_phase > 0.5 ? 0.406393 : 0.406548) : (servo_phase > 0.5 ? 0.406418 : 0.406322)) : (clock_high > 0.5 ? (servo_phase > 0.5 ? 0.406392 : 0.406547) : (servo_phase > 0.5 ? 0.406569 : 0.406467)))}
.nodeset v(xdut.xbias.pref)={vdd < 1.71 ? 0.542285 : vdd > 1.89 ? 1.03953 : 0.777091}
.nodeset v(xdut.xcmfb2.rn_s)={vdd < 1.71 ? 0.379587 : vdd > 1.89 ? 0.620683 : 0.494142}
.nodeset v(xdut.xcmfb2.rp_s)={vdd < 1.71 ? 0.379587 : vdd > 1.89 ? 0.620683 : 0.494142}
.nodeset v(xdut.xcmfb2.rrn_1)={vdd < 1.71 ? 0.307957 : vdd > 1.89 ? (range_level > vdd / 2 ? 0.55247 : (clock_high > 0.5 ? 0.55247 : 0.552471)) : 0.427004}
.nodeset v(xdut.xcmfb2.rrp_1)={vdd < 1.71 ? 0.307957 : vdd > 1.89 ? (clock_high > 0.5 ? 0.552471 : 0.55247) : 0.427004}
.nodeset v(xdut.xcmfb2.rsn_1)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.305872 : 0.305873) : 0.305872) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.555956 : 0.555957) : 0.555957) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.428102 : 0.428101) : 0.428102)}
.nodeset v(xdut.xcmfb2.rsp_1)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.305872 : 0.305871) : 0.305872) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.555958 : 0.555957) : 0.555957) : (clock_high > 0.5 ? 0.428101 : 0.428102)}
.nodeset v(xdut.xcmfb2.sn_s)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.37506 : 0.375061) : 0.37506) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.62813 : 0.628131) : 0.628131) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.496499 : 0.496498) : 0.496499)}
.nodeset v(xdut.xcmfb2.sp_s)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.37506 : 0.375059) : 0.37506) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.628132 : 0.628131) : 0.628131) : (clock_high > 0.5 ? 0.496498 : 0.496499)}
.nodeset v(xdut.xcmfb2.tail_n)={vdd < 1.71 ? 0.241671 : vdd > 1.89 ? 0.488239 : 0.364138}
.nodeset v(xdut.xcmfb2.tail_p)={vdd < 1.71 ? 0.241671 : vdd > 1.89 ? 0.488239 : 0.364138}
.nodeset v(xdut.xcmfb2.xrrn_0.mid_1)={vdd < 1.71 ? 0.36477 : vdd > 1.89 ? 0.606685 : 0.480329}
.nodeset v(xdut.xcmfb2.xrrn_0.mid_2)={vdd < 1.71 ? 0.350211 : vdd > 1.89 ? 0.592872 : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.466718 : 0.466717) : 0.466717)}
.nodeset v(xdut.xcmfb2.xrrn_0.mid_3)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.335897 : (clock_high > 0.5 ? 0.335897 : 0.335896)) : vdd > 1.89 ? 0.579236 : 0.453298}
.nodeset v(xdut.xcmfb2.xrrn_0.mid_4)={vdd < 1.71 ? 0.321816 : vdd > 1.89 ? 0.565771 : 0.440062}
.nodeset v(xdut.xcmfb2.xrrn_1.mid_1)={vdd < 1.71 ? 0.294311 : vdd > 1.89 ? 0.539328 : 0.414115}
.nodeset v(xdut.xcmfb2.xrrn_1.mid_2)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.280867 : 0.280868) : 0.280867) : vdd > 1.89 ? 0.526339 : 0.40139}
.nodeset v(xdut.xcmfb2.xrrn_1.mid_3)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.267618 : 0.267619) : 0.267618) : vdd > 1.89 ? 0.513498 : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.388823 : 0.388822) : 0.388823)}
.nodeset v(xdut.xcmfb2.xrrn_1.mid_4)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.254555 : 0.254556) : 0.254555) : vdd > 1.89 ? 0.500799 : 0.376407}
.nodeset v(xdut.xcmfb2.xrrp_0.mid_1)={vdd < 1.71 ? 0.36477 : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.606686 : 0.606685) : 0.606685) : 0.480329}
.nodeset v(xdut.xcmfb2.xrrp_0.mid_2)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.350211 : 0.35021) : 0.350211) : vdd > 1.89 ? 0.592872 : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.466717 : 0.466718) : 0.466717)}
.nodeset v(xdut.xcmfb2.xrrp_0.mid_3)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.335896 : (clock_high > 0.5 ? 0.335896 : 0.335897)) : vdd > 1.89 ? 0.579236 : 0.453298}
.nodeset v(xdut.xcmfb2.xrrp_0.mid_4)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.321816 : 0.321815) : 0.321816) : vdd > 1.89 ? 0.565771 : 0.440062}
.nodeset v(xdut.xcmfb2.xrrp_1.mid_1)={vdd < 1.71 ? 0.294311 : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.539329 : 0.539328) : 0.539328) : 0.414115}
.nodeset v(xdut.xcmfb2.xrrp_1.mid_2)={vdd < 1.71 ? 0.280867 : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.52634 : 0.526339) : 0.526339) : 0.40139}
.nodeset v(xdut.xcmfb2.xrrp_1.mid_3)={vdd < 1.71 ? 0.267618 : vdd > 1.89 ? 0.513498 : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.388822 : 0.388823) : 0.388823)}
.nodeset v(xdut.xcmfb2.xrrp_1.mid_4)={vdd < 1.71 ? 0.254555 : vdd > 1.89 ? (clock_high > 0.5 ? 0.5008 : 0.500799) : 0.376407}
.nodeset v(xdut.xcmfb2.xrsn_0.mid_1)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.360767 : 0.360766) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.613295 : 0.613296) : 0.613296) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.482419 : 0.482418) : 0.482419)}
.nodeset v(xdut.xcmfb2.xrsn_0.mid_2)={vdd < 1.71 ? 0.346712 : vdd > 1.89 ? 0.598669 : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.468549 : 0.468548) : 0.468548)}
.nodeset v(xdut.xcmfb2.xrsn_0.mid_3)={vdd < 1.71 ? 0.332885 : vdd > 1.89 ? (clock_high > 0.5 ? 0.584242 : 0.584243) : 0.454877}
.nodeset v(xdut.xcmfb2.xrsn_0.mid_4)={vdd < 1.71 ? 0.319275 : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.570007 : 0.570008) : 0.570008) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.441398 : 0.441397) : 0.441398)}
.nodeset v(xdut.xcmfb2.xrsn_1.mid_1)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.292668 : (clock_high > 0.5 ? 0.292668 : 0.292667)) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.542083 : 0.542084) : 0.542084) : 0.414982}
.nodeset v(xdut.xcmfb2.xrsn_1.mid_2)={vdd < 1.71 ? 0.279653 : vdd > 1.89 ? 0.528381 : 0.402032}
.nodeset v(xdut.xcmfb2.xrsn_1.mid_3)={vdd < 1.71 ? 0.26682 : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.514843 : 0.514844) : 0.514844) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.389246 : 0.389245) : 0.389245)}
.nodeset v(xdut.xcmfb2.xrsn_1.mid_4)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.254162 : (clock_high > 0.5 ? 0.254162 : 0.254161)) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.501464 : 0.501465) : 0.501465) : 0.376616}
.nodeset v(xdut.xcmfb2.xrsp_0.mid_1)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.360766 : (clock_high > 0.5 ? 0.360766 : 0.360767)) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.613297 : 0.613296) : 0.613296) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.482419 : 0.48242) : 0.482419)}
.nodeset v(xdut.xcmfb2.xrsp_0.mid_2)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.346711 : 0.346712) : vdd > 1.89 ? (clock_high > 0.5 ? 0.59867 : 0.598669) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.468548 : 0.468549) : 0.468548)}
.nodeset v(xdut.xcmfb2.xrsp_0.mid_3)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.332885 : 0.332884) : 0.332885) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.584243 : 0.584242) : 0.584243) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.454877 : 0.454878) : 0.454877)}
.nodeset v(xdut.xcmfb2.xrsp_0.mid_4)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.319275 : 0.319274) : 0.319275) : vdd > 1.89 ? 0.570008 : (clock_high > 0.5 ? 0.441397 : 0.441398)}
.nodeset v(xdut.xcmfb2.xrsp_1.mid_1)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.292667 : (clock_high > 0.5 ? 0.292667 : 0.292668)) : vdd > 1.89 ? 0.542084 : 0.414982}
.nodeset v(xdut.xcmfb2.xrsp_1.mid_2)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.279652 : 0.279653) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.528382 : 0.528381) : 0.528381) : 0.402032}
.nodeset v(xdut.xcmfb2.xrsp_1.mid_3)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.26682 : 0.266819) : 0.26682) : vdd > 1.89 ? 0.514844 : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.389245 : 0.389246) : 0.389245)}
.nodeset v(xdut.xcmfb2.xrsp_1.mid_4)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.254161 : (clock_high > 0.5 ? 0.254161 : 0.254162)) : vdd > 1.89 ? 0.501465 : 0.376616}
.nodeset v(xdut.xint.csw_n)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.908115 : 0.797841) : vdd > 1.89 ? (range_level > vdd / 2 ? 1.04426 : (clock_high > 0.5 ? 0.996079 : 0.996078)) : (range_level > vdd / 2 ? 0.97118 : (clock_high > 0.5 ? 0.898102 : 0.898103))}
.nodeset v(xdut.xint.csw_p)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.908115 : 0.797841) : vdd > 1.89 ? (range_level > vdd / 2 ? 1.04426 : (clock_high > 0.5 ? 0.996078 : 0.996079)) : (range_level > vdd / 2 ? 0.97118 : 0.898103)}
.nodeset v(xdut.xint.mid_n)={vdd < 1.71 ? 0.908115 : vdd > 1.89 ? 1.04426 : 0.97118}
.nodeset v(xdut.xint.mid_p)={vdd < 1.71 ? 0.908115 : vdd > 1.89 ? 1.04426 : 0.97118}
.nodeset v(xdut.xint.tail)={vdd < 1.71 ? 0.261495 : vdd > 1.89 ? (range_level > vdd / 2 ? 0.442033 : 0.442032) : 0.343028}
.nodeset v(xdut.xint.xrz_n.rb)={vdd < 1.71 ? 0.908115 : vdd > 1.89 ? 1.04426 : 0.97118}
.nodeset v(xdut.xint.xrz_p.rb)={vdd < 1.71 ? 0.908115 : vdd > 1.89 ? 1.04426 : 0.97118}
.nodeset v(xdut.xn)={vdd < 1.71 ? 0.908115 : vdd > 1.89 ? 1.04426 : 0.97118}
.nodeset v(xdut.xp)={vdd < 1.71 ? 0.908115 : vdd > 1.89 ? 1.04426 : 0.97118}
.nodeset v(xdut.xservo.atail)={vdd < 1.71 ? (range_level > vdd / 2 ? 1.3787 : 1.37537) : vdd > 1.89 ? (range_level > vdd / 2 ? 1.05829 : 1.09588) : (range_level > vdd / 2 ? 1.2659 : 1.26644)}
.nodeset v(xdut.xservo.c1_n)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.456855 : 0.456856) : (clock_high > 0.5 ? 0.0389335 : 0.0389414)) : vdd > 1.89 ? (range_level > vdd / 2 ? 0.324654 : 0.0152909) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.413353 : 0.413351) : (clock_high > 0.5 ? 0.0376499 : 0.0376503))}
.nodeset v(xdut.xservo.c1_p)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.456855 : 0.456854) : (clock_high > 0.5 ? 0.0389394 : 0.0389351)) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.324655 : 0.324654) : 0.0152909) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.413352 : 0.413353) : (clock_high > 0.5 ? 0.0376498 : 0.03765))}
.nodeset v(xdut.xservo.c2_n)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.456758 : 0.456759) : (clock_high > 0.5 ? 0.030176 : 0.030184)) : vdd > 1.89 ? (range_level > vdd / 2 ? 0.31573 : (clock_high > 0.5 ? 0.00712712 : 0.00712713)) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.413072 : 0.413071) : (clock_high > 0.5 ? 0.0281394 : 0.0281399))}
.nodeset v(xdut.xservo.c2_p)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.456757 : (clock_high > 0.5 ? 0.0301796 : 0.0301769)) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.315731 : 0.31573) : 0.00712713) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.413071 : 0.413073) : (clock_high > 0.5 ? 0.0281394 : 0.0281397))}
.nodeset v(xdut.xservo.c3_n)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.45668 : 0.456681) : (clock_high > 0.5 ? 0.0301736 : 0.0301799)) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.310103 : 0.310104) : (clock_high > 0.5 ? 0.00712738 : 0.00712739)) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.412854 : 0.412853) : (clock_high > 0.5 ? 0.028139 : 0.0281395))}
.nodeset v(xdut.xservo.c3_p)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.45668 : 0.456679) : (clock_high > 0.5 ? 0.0301739 : 0.0301737)) : vdd > 1.89 ? (range_level > vdd / 2 ? 0.310104 : (clock_high > 0.5 ? 0.00712738 : 0.00712739)) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.412853 : 0.412854) : (clock_high > 0.5 ? 0.0281388 : 0.0281393))}
.nodeset v(xdut.xservo.c4_n)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.456622 : 0.456623) : (clock_high > 0.5 ? 0.0389222 : 0.0389268)) : vdd > 1.89 ? (range_level > vdd / 2 ? 0.30657 : 0.0152921) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.412697 : 0.412695) : (clock_high > 0.5 ? 0.0376483 : 0.0376486))}
.nodeset v(xdut.xservo.c4_p)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.456622 : 0.456621) : (clock_high > 0.5 ? 0.0389209 : 0.0389199)) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.306571 : 0.30657) : 0.0152921) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.412695 : 0.412697) : (clock_high > 0.5 ? 0.0376474 : 0.0376483))}
.nodeset v(xdut.xservo.ctail)={vdd < 1.71 ? 1.44182 : vdd > 1.89 ? 1.45936 : 1.47125}
.nodeset v(xdut.xservo.dn)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.45365 : 0.453649) : (clock_high > 0.5 ? 0.453281 : 0.453282)) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.350353 : 0.35035) : (clock_high > 0.5 ? 0.35116 : 0.351159)) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.413347 : 0.41335) : 0.413299)}
.nodeset v(xdut.xservo.dp)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.453652 : 0.453653) : (clock_high > 0.5 ? 0.453282 : 0.453281)) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.350347 : 0.35035) : 0.351159) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.413349 : 0.413347) : (clock_high > 0.5 ? 0.4133 : 0.413299))}
.nodeset v(xdut.xservo.dump)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.461334 : 0.461335) : vdd > 1.89 ? (range_level > vdd / 2 ? 0.347859 : 0.347861) : (range_level > vdd / 2 ? 0.414357 : 0.414358)}
.nodeset v(xdut.xservo.en)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.453652 : 0.453653) : (clock_high > 0.5 ? 0.453282 : 0.453281)) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.350347 : 0.35035) : 0.351159) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.413349 : 0.413347) : (clock_high > 0.5 ? 0.4133 : 0.413299))}
.nodeset v(xdut.xservo.ep)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.45365 : 0.453649) : (clock_high > 0.5 ? 0.453281 : 0.453282)) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.350353 : 0.35035) : (clock_high > 0.5 ? 0.35116 : 0.351159)) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.413347 : 0.41335) : 0.413299)}
.nodeset v(xdut.xservo.gecg)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.818761 : 3.7529e-08) : vdd > 1.89 ? (range_level > vdd / 2 ? 0.53255 : 3.92512e-08) : (range_level > vdd / 2 ? 0.702977 : 2.18107e-08)}
.nodeset v(xdut.xservo.geeg)={vdd < 1.71 ? (range_level > vdd / 2 ? 3.7529e-08 : 0.818762) : vdd > 1.89 ? (range_level > vdd / 2 ? 3.92512e-08 : 0.532552) : (range_level > vdd / 2 ? 2.18107e-08 : 0.702977)}
.nodeset v(xdut.xservo.gn)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.797841 : 0.797842) : 0.797841) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.996077 : 0.996078) : (clock_high > 0.5 ? 0.996078 : 0.996079)) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.898103 : 0.898102) : 0.898103)}
.nodeset v(xdut.xservo.gp)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.797841 : 0.79784) : 0.797841) : vdd > 1.89 ? (clock_high > 0.5 ? 0.996079 : 0.996078) : (clock_high > 0.5 ? 0.898102 : 0.898103)}
.nodeset v(xdut.xservo.n1_n)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.456973 : 0.456974) : 0.461313) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.340254 : 0.340255) : 0.341166) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.413697 : 0.413696) : 0.41425)}
.nodeset v(xdut.xservo.n1_p)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.456972 : 0.461313) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.340256 : 0.340255) : 0.341166) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.413696 : 0.413697) : 0.41425)}
.nodeset v(xdut.xservo.n2)={vdd < 1.71 ? 0.323421 : vdd > 1.89 ? 0.191285 : 0.269831}
.nodeset v(xdut.xservo.p1)={vdd < 1.71 ? 0.763064 : vdd > 1.89 ? 1.28606 : 1.00922}
.nodeset v(xdut.xservo.p2)={vdd < 1.71 ? 0.872482 : vdd > 1.89 ? 1.39233 : 1.1162}
.nodeset v(xdut.xservo.ta)={vdd < 1.71 ? (range_level > vdd / 2 ? 1.23942 : 1.23922) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.969439 : 0.96944) : 0.969834) : (range_level > vdd / 2 ? 1.13054 : 1.13052)}
.nodeset v(xdut.xservo.tb)={vdd < 1.71 ? (range_level > vdd / 2 ? 1.23942 : 1.23922) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.969442 : 0.96944) : 0.969834) : (range_level > vdd / 2 ? 1.13054 : 1.13052)}
.nodeset v(xdut.xservo.tc)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? (servo_phase > 0.5 ? 1.45981 : 1.45984) : (servo_phase > 0.5 ? 1.45979 : 1.45988)) : (clock_high > 0.5 ? (servo_phase > 0.5 ? 1.45991 : 1.45985) : (servo_phase > 0.5 ? 1.45988 : 1.4598))) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? (servo_phase > 0.5 ? 1.32634 : 1.3263) : 1.32633) : (clock_high > 0.5 ? (servo_phase > 0.5 ? 1.32631 : 1.32627) : (servo_phase > 0.5 ? 1.32632 : 1.32631))) : (range_level > vdd / 2 ? (clock_high > 0.5 ? (servo_phase > 0.5 ? 1.41103 : 1.4111) : (servo_phase > 0.5 ? 1.41104 : 1.411)) : (clock_high > 0.5 ? (servo_phase > 0.5 ? 1.41103 : 1.41109) : (servo_phase > 0.5 ? 1.4111 : 1.41106)))}
.nodeset v(xdut.xservo.td)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? (servo_phase > 0.5 ? 1.45983 : 1.4598) : (servo_phase > 0.5 ? 1.45984 : 1.45976)) : (clock_high > 0.5 ? (servo_phase > 0.5 ? 1.45975 : 1.45981) : (servo_phase > 0.5 ? 1.45978 : 1.45985))) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? (servo_phase > 0.5 ? 1.32631 : 1.32635) : 1.32632) : (clock_high > 0.5 ? (servo_phase > 0.5 ? 1.32628 : 1.32632) : (servo_phase > 0.5 ? 1.32627 : 1.32629))) : (range_level > vdd / 2 ? (clock_high > 0.5 ? (servo_phase > 0.5 ? 1.41108 : 1.41102) : (servo_phase > 0.5 ? 1.41107 : 1.41111)) : (clock_high > 0.5 ? (servo_phase > 0.5 ? 1.41108 : 1.41102) : (servo_phase > 0.5 ? 1.41101 : 1.41105)))}
.nodeset v(xdut.xservo.vgd)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.818761 : 0.818762) : vdd > 1.89 ? (range_level > vdd / 2 ? 0.53255 : 0.532552) : 0.702977}
.nodeset v(xdut.xservo.vgn)={vdd < 1.71 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.456584 : 0.456585) : (clock_high > 0.5 ? 0.453244 : 0.453243)) : vdd > 1.89 ? (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.304592 : 0.304593) : (clock_high > 0.5 ? 0.34223 : 0.342231)) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.412599 : 0.412597) : (clock_high > 0.5 ? 0.413142 : 0.413141))}
.nodeset v(xdut.xservo.vgp)={vdd < 1.71 ? (range_level > vdd / 2 ? 0.456583 : (clock_high > 0.5 ? 0.453243 : 0.453244)) : vdd > 1.89 ? (range_level > vdd / 2 ? 0.304593 : (clock_high > 0.5 ? 0.342231 : 0.34223)) : (range_level > vdd / 2 ? (clock_high > 0.5 ? 0.412598 : 0.412599) : (clock_high > 0.5 ? 0.41314 : 0.413141))}
.nodeset v(xdut.yn)={vdd < 1.71 ? 0.908115 : vdd > 1.89 ? 1.04426 : 0.97118}
.nodeset v(xdut.yp)={vdd < 1.71 ? 0.908115 : vdd > 1.89 ? 1.04426 : 0.97118}
