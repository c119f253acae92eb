* Dilvox input-referred noise estimate, EEG range, choppers frozen in each phase
.param vdd=1.8 ibias=250n range_level=0
.include dut.inc
.include frozen.inc
Vsig sigp cm dc 0 ac 1

.control
set filetype=ascii

* clk high
op
* The transient fallback of the first .op can end in the false state of the common-mode
* loops; a second .op started from it converges directly to the real one.
op
.include gates.inc
* an ac run first, so that the noise's own .op starts from this solution
ac lin 1 10 10
noise v(outp, outn) vsig dec 20 0.1 20k 1
setplot previous
write noise_ph1.raw all

* clk low
alterparam clock_high = 0
reset
op
op
.include gates.inc
set supply_level = $&supply
ac lin 1 10 10
noise v(outp, outn) vsig dec 20 0.1 20k 1
setplot previous
write noise_ph2.raw all

* supply current of a short chopped run, for the NEF
alter @vclk[pulse] = [ 0 $supply_level 50u 100n 100n 49.9u 100u ]
tran 0.5u 1.05m 0 2u
meas tran supply_mean avg i(vdd) from=0.55m to=1.05m
let itot_ua = -supply_mean * 1e6
print itot_ua
.endc
.end
