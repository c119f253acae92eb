* Dilvox supply current over whole chopper cycles, bias and clock driver included
.param vdd=1.8 ibias=250n range_level=0
.include dut.inc
.include chopping.inc
.csparam t_open={t_open} t_close={t_close} check_to={t_close}
Vsig sigp cm dc 0

.control
tran 0.5u $&t_close 0 5u
.include levels.inc
.include released_check.inc
meas tran supply_mean avg i(vdd) from = $&t_open to = $&t_close
let idd_ua = -supply_mean * 1e6
print idd_ua
.endc
.end
