* Dilvox input-referred noise estimate, EEG range, choppers frozen in each phase
.param vdd=1.8 ibias=250n range_level=0
.include dut.inc
.include frozen.inc
Vsig sigp cm dc 0 ac 1

.control
set filetype=ascii

* clk high, then clk low
foreach clock 1 0
  if $clock = 0
    alterparam clock_high = 0
    reset
  end

* The flops' latch pass devices (special_nfet_01v8, nrd = nrs = 0 in the kit's cells) get
* noise-only source and drain nodes behind 1e3 S in the .op that noise makes for itself. Where
* the held clock leaves a latch node floating, only gmin sets that pair's level, far below the
* matrix's resolution, and the .op fails. Their charge-based noise model needs no such nodes.
  altermod @m.xdut.xctrl.xsync1.x8.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xsync1.x20.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xsync2.x8.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xsync2.x20.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv1.x7.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv1.x11.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv1.x12.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv1.x17.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv2.x7.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv2.x11.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv2.x12.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv2.x17.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv3.x7.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv3.x11.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv3.x12.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv3.x17.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv4.x7.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv4.x11.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv4.x12.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv4.x17.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv5.x7.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv5.x11.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv5.x12.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0
  altermod @m.xdut.xctrl.xdiv5.x17.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0

* The transient fallback of the first .op can end in the false state of the common-mode
* loops; a second .op started from it converges directly to the real one.
  op
  op
.include gates.inc
  set supply_level = $&supply
  noise v(outp, outn) vsig dec 20 0.1 20k 1
  setplot previous
  if $clock = 1
    write noise_ph1.raw all
  else
    write noise_ph2.raw all
  end
end

* supply current of a short chopped run, for the NEF
alter @vclk[pulse] = [ 0 $supply_level 50u 1n 1n 49.999u 100u ]
tran 0.5u 1.05m 0 5u
let check_from = 0.25m
let check_to = 1.05m
.include released_check.inc
meas tran supply_mean avg i(vdd) from=0.55m to=1.05m
let itot_ua = -supply_mean * 1e6
print itot_ua
.endc
.end
