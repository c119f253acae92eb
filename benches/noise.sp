* Dilvox input-referred noise estimate, EEG range, choppers frozen in each phase
.param vdd=1.8 ibias=250n range_level=0
.include dut.inc
.include frozen.inc
* ngspice's .noise sets the circuit up again with internal source and drain nodes on every MOS
* whose model has tnoimod=1, which no .nodeset names; its own .op then missed the released
* state in the clk-high phase. A 1e15 ohm shunt from every node to ground (noiseless in ngspice,
* at most 2 fA at these levels, as much as the junctions' gmin of 1e-15 S already carries) lets that .op converge directly.
.option rshunt=1e15
Vsig sigp cm dc 0 ac 1

.control
set filetype=ascii

* clk high
op
* The transient fallback of the first .op can end in the false state of the common-mode
* loops; a second .op started from it converges directly to the real one.
op
.include gates.inc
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
noise v(outp, outn) vsig dec 20 0.1 20k 1
setplot previous
write noise_ph2.raw all

* supply current of a short chopped run, for the NEF
alter @vclk[pulse] = [ 0 $supply_level 50u 1n 1n 49.999u 100u ]
tran 0.5u 1.05m 0 2u
let check_from = 0.25m
let check_to = 1.05m
.include released_check.inc
meas tran supply_mean avg i(vdd) from=0.55m to=1.05m
let itot_ua = -supply_mean * 1e6
print itot_ua
.endc
.end
