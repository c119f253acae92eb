* Dilvox loop gains by Tian's double injection, choppers frozen
.param vdd=1.8 ibias=250n range_level=0
.include ../cells/modulator.sp
.include ../cells/dilvox_core.sp
.include frozen.inc

* electrodes and clock driver as in the other benches
Ecm cm 0 vdd 0 0.5
Vsig sigp cm dc 0
Rsp sigp inp 10k
Rsn cm inn 10k
Xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* The amplifier is wired here block by block, as in the top level, so that each loop can be
* opened by a probe: Vf* in the gain loop, Vs* in the servo loop, Vc1 and Vc2 in the two
* common-mode loops. Each probe is a 0 V source with a current source at its load side.
.subckt dilvox_probed vdd vss inp inn outp outn clk rst range ibias
Xctrl clk rst range ph1 ph1b ph2 ph2b rsti rstib rng rngb vdd vss dilvox_ctrl
Xbias ibias vocm vcmi in_ota1 in_ota2 ip_ota1 ip_ota2 ip_cmfb1 ip_cmfb2 ip_int in_srv ip_srv vdd vss bias
Xcore inp inn xp xn fbn fbp vsp_load vsn_load cmc1 cmc1_load vcmi vocm in_ota1 in_ota2 ip_ota1 ip_ota2
+ ip_cmfb1 ph1 ph1b ph2 ph2b rsti vdd vss dilvox_core
Xchout xp xn yp yn ph1 ph1b ph2 ph2b vdd vss chopper
Xint yp yn outn outp cmc2_load rsti rstib rng rngb ip_int vdd vss integrator
Xcmfb2 outp outn vocm cmc2 ip_cmfb2 vdd vss cmfb
Xservo outn outp vsp vsn vcmi rsti rstib rng rngb in_srv ip_srv vdd vss servo

* probes
Vfp fbp outp dc 0 ac 0
Vfn fbn outn dc 0 ac 0
Ifp vss fbp dc 0 ac 0
Ifn vss fbn dc 0 ac 0
Vsp vsp_load vsp dc 0 ac 0
Vsn vsn_load vsn dc 0 ac 0
Isp vss vsp_load dc 0 ac 0
Isn vss vsn_load dc 0 ac 0
Vc1 cmc1_load cmc1 dc 0 ac 0
Ic1 vss cmc1_load dc 0 ac 0
Vc2 cmc2_load cmc2 dc 0 ac 0
Ic2 vss cmc2_load dc 0 ac 0
.ends dilvox_probed

Xdut vdd 0 inp inn outp outn clk rst range ibias dilvox_probed
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
op
let supply = v(vdd)
set supply_level = $&supply

* range_level moves the range pin and picks the nodesets of that range
foreach range_now 0 $supply_level
  foreach clock_level 1 0
    alterparam range_level = $range_now
    alterparam clock_high = $clock_level
    reset
    op
    * The transient fallback of the first .op can end in the false state of the common-mode
    * loops; a second .op started from it converges directly to the real one.
    op
    echo frozen phase with clk = $clock_level and range = $range_now
    .include gates.inc

    * gain loop
    set probe_p = vfp probe_n = vfn inject_p = ifp inject_n = ifn node_p = fbp node_n = fbn figure = pm_main_deg
    .include tian_pair.inc

    * servo gain from the amplifier output to its own output at the lowest frequency
    * Nothing is injected at the servo here, so its output follows its input alone.
    let servo_gain = (v(xdut.vsp) - v(xdut.vsn)) / (v(outp) - v(outn))
    let servo_dc_gain_db = db(servo_gain[0])
    print servo_dc_gain_db

    * servo loop
    set probe_p = vsp probe_n = vsn inject_p = isp inject_n = isn node_p = vsp_load node_n = vsn_load figure = pm_servo_deg
    .include tian_pair.inc

    * common-mode loops of the two stages
    set probe_p = vc1 inject_p = ic1 node_p = cmc1_load figure = pm_cm_deg
    .include tian_single.inc
    set probe_p = vc2 inject_p = ic2 node_p = cmc2_load figure = pm_cm_deg
    .include tian_single.inc
  end
end
.endc
.end
