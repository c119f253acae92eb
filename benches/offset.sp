* Dilvox residual offset at the servo's chopped operating point, EEG range
.param vdd=1.8 ibias=250n range_level=0
.include dut.inc
.include equilibrium.inc
Vsig sigp cm dc 0

.control
.include equilibrium_search.inc

* 20 cycles to settle, 50 measured
tran 0.5u 7.05m 0 2u
let output = v(outp) - v(outn)
meas tran out_mean avg output from = 2.05m to = 7.05m
let offset_uv = abs(out_mean) / 100 * 1e6
print offset_uv
let servo = (v(xdut.vsp) - v(xdut.vsn)) * 1000
meas tran servo_start_mv find servo at = 0.5u
meas tran servo_end_mv find servo at = 7.049m

* ripple and the offset that a converter averaging two samples half a period apart reads
meas tran ripple_pp pp output from = 2.05m to = 7.05m
let ripple_pp_mv = ripple_pp * 1000
print ripple_pp_mv
linearize output
let pair_sum = 0
let cycle = 0
while cycle < 50
  let early = 2.05m + cycle * 100u + 25u
  let pair_sum = pair_sum + output[early / 0.5u] + output[(early + 50u) / 0.5u]
  let cycle = cycle + 1
end
let pair_offset_uv = abs(pair_sum / 100) / 100 * 1e6
print pair_offset_uv
.endc
.end
