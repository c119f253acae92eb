* Dilvox loop gains by Tian's double injection, choppers frozen
.param vdd=1.8 ibias=250n range_level=0
.include ../cells/modulator.sp
.include ../cells/dilvox_core.sp
.include frozen.inc
* frozen.inc gives the first Newton pass 5000 iterations. At ss_cold one phase of this deck
* (ECG, clk low, servo chopper state 1) does not converge by first pass from its released
* point, and each .ac of the Tian probes repeats that .op: 5000 iterations took about 4.5
* minutes each time, and the run went past its time-out. With 300 the pass fails within
* seconds and spice3 gmin stepping reaches the released state, which the phase checks below
* confirm. Every other phase converged by first pass within 300, with the same figures as with
* 5000 at tt and ff_hot.
.option itl1=300

* electrodes and clock driver as in the other benches
Ecm cm 0 vdd 0 0.5
Vsig sigp cm dc 0
Rsp sigp inp 10k
Rsn cm inn 10k
Xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* The amplifier is wired here block by block, as in the top level, so that each loop can be
* opened by a probe: Vf* in the gain loop, Vs* in the servo loop, Vc1 and Vc2 in the two
* stages' common-mode loops, Vc3 and Vc4 in the servo's own (its integrator's CMFB and its Gm
* output loop). Each probe is a 0 V source with a current source at its load side.
.subckt dilvox_probed vdd vss inp inn outp outn clk rst range ibias
Xctrl clk rst range ph1 ph1b ph2 ph2b rsti rstib rng rngb sph1 sph1b sph2 sph2b vdd vss dilvox_ctrl
Xbias ibias vocm vcmi in_ota1 in_ota2 ip_ota1 ip_ota2 ip_cmfb1 ip_cmfb2 ip_int in_srv ip_srv vdd vss bias
Xcore inp inn xp xn fbn fbp vsp_load vsn_load cmc1 cmc1_load vcmi vocm in_ota1 in_ota2 ip_ota1 ip_ota2
+ ip_cmfb1 ph1 ph1b ph2 ph2b rsti vdd vss dilvox_core
Xchout xp xn yp yn ph1 ph1b ph2 ph2b vdd vss chopper
Xint yp yn outn outp cmc2_load rsti rstib rng rngb ip_int vdd vss integrator
Xcmfb2 outp outn vocm cmc2 ip_cmfb2 vdd vss cmfb
Xservo outn outp vsp vsn vcmi rsti rstib rng rngb sph1 sph1b sph2 sph2b srv_cmn srv_cmn_load srv_cml
+ srv_cml_load in_srv ip_srv vdd vss servo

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
Vc3 srv_cmn_load srv_cmn dc 0 ac 0
Ic3 vss srv_cmn_load dc 0 ac 0
Vc4 srv_cml_load srv_cml dc 0 ac 0
Ic4 vss srv_cml_load dc 0 ac 0

* wire loads between blocks, as in the top level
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

* local loads of CHout and the second-stage CMFB, as in the top level
Cw_chout_xp xp vss 3f
Cw_chout_xn xn vss 3f
Cw_chout_yp yp vss 3f
Cw_chout_yn yn vss 3f
Cw_cmfb2_ctrl cmc2 vss 20f
Cw_cmfb2_ip ip_cmfb2 vss 10f
.ends dilvox_probed

Xdut vdd 0 inp inn outp outn clk rst range ibias dilvox_probed
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
op
let supply = v(vdd)
set supply_level = $&supply

* range_level moves the range pin and picks the nodesets of that range, and servo_phase
* picks the state of the servo chopper's divider. Every figure is printed for both states.
foreach servo_state 0 1
 foreach range_now 0 $supply_level
  foreach clock_level 1 0
    alterparam servo_phase = $servo_state
    alterparam range_level = $range_now
    alterparam clock_high = $clock_level
    reset
    op
    * The transient fallback of the first .op can end in the false state of the common-mode
    * loops; a second .op started from it converges directly to the real one.
    op
    echo frozen phase with clk = $clock_level, range = $range_now and servo chopper state $servo_state
    .include gates.inc

    * servo chopper: its phase as set by the divider, and its phases at the rails
    let last_stage = v(xdut.sph1) gt v(vdd) / 2
    if abs(last_stage - $servo_state) > 0.5
      echo Error: the servo chopper is not in the phase that the run sets
      quit
    end
    foreach net sph1 sph1b sph2 sph2b
      let level_now = v(xdut.$net)
      if abs(2 * level_now - v(vdd)) < v(vdd) - 0.1
        echo Error: servo chopper phase $net is more than 50 mV from a rail
        quit
      end
    end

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

    * the servo's own common-mode loops: its integrator's CMFB and its Gm output loop
    set probe_p = vc3 inject_p = ic3 node_p = srv_cmn_load figure = pm_cm_deg
    .include tian_single.inc
    set probe_p = vc4 inject_p = ic4 node_p = srv_cml_load figure = pm_cm_deg
    .include tian_single.inc
  end
 end
end
.endc
.end
