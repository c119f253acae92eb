* Dilvox core alone: input-referred noise density at 10 kHz, choppers frozen in each phase
.param vdd=1.8 ibias=250n phase_one=1
.include ../cells/bias.sp
.include ../cells/chopper.sp

* supply, bench current and the bias block
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Xbias ibias vocm vcmi in_ota1 in_ota2 ip_ota1 ip_ota2 ip_cmfb1 ip_cmfb2 ip_int in_srv ip_srv vdd 0 bias

* electrodes, 10 kohm each, input common mode at vdd/2
Ecm cm 0 vdd 0 0.5
Rsp sigp inp 10k
Rsn cm inn 10k
Vsig sigp cm dc 0 ac 1

* frozen phases from kit buffers with their inputs at a rail
Vphase phase_one 0 {vdd * phase_one}
Vphase_bar phase_two 0 {vdd * (1 - phase_one)}
Vrest rest 0 0
Xph1 phase_one 0 0 vdd vdd ph1 sky130_fd_sc_hd__buf_2
Xph1b phase_two 0 0 vdd vdd ph1b sky130_fd_sc_hd__buf_2
Xph2 phase_two 0 0 vdd vdd ph2 sky130_fd_sc_hd__buf_2
Xph2b phase_one 0 0 vdd vdd ph2b sky130_fd_sc_hd__buf_2
Xrst rest 0 0 vdd vdd rsti sky130_fd_sc_hd__buf_2

* The feedback and servo ports stand at the references that the integrator and the servo
* hold in operation, so the input sees its working noise gain of about 1.08.
Xcore inp inn xp xn vocm vocm vcmi vcmi cmc cmc vcmi vocm in_ota1 in_ota2 ip_ota1 ip_ota2
+ ip_cmfb1 ph1 ph1b ph2 ph2b rsti vdd 0 dilvox_core

* next stage: output chopper into the integrator's input capacitance
Xchout xp xn yp yn ph1 ph1b ph2 ph2b vdd 0 chopper
Cinp yp 0 1p
Cinn yn 0 1p

* operating point
* The gate bias elements hold vgp and vgn at vcmi, so Newton from zero finds the working point
* with no node set. The long first pass keeps it from falling back on gmin stepping.
.option itl1=5000

.control
set filetype=ascii

* clk high, then clk low
op
let output_cm = (v(xp) + v(xn)) / 2
if abs(output_cm - v(vocm)) > 0.1
  echo Error: the OTA output common mode is more than 0.1 V from vocm
  quit
end
noise v(xp, xn) vsig lin 3 9k 11k 1
setplot previous
let vn_ph1_nv = inoise_spectrum[1] * 1e9
print vn_ph1_nv
set first = $&vn_ph1_nv

alterparam phase_one = 0
reset
op
let output_cm = (v(xp) + v(xn)) / 2
if abs(output_cm - v(vocm)) > 0.1
  echo Error: the OTA output common mode is more than 0.1 V from vocm
  quit
end
noise v(xp, xn) vsig lin 3 9k 11k 1
setplot previous
let vn_ph2_nv = inoise_spectrum[1] * 1e9
print vn_ph2_nv
compose both values $first $&vn_ph2_nv
let vn_nv = vecmax(both)
print vn_nv
.endc
.end
