* Dilvox supply current over whole chopper cycles, bias and clock driver included
.param vdd=1.8 ibias=250n range_level=0
.include dut.inc
.include chopping.inc
Vsig sigp cm dc 0

.tran 0.5u {t_close} 0 2u
.include levels.inc
.meas tran supply_mean avg i(vdd) from={t_open} to={t_close}
.meas tran idd_ua param='-supply_mean * 1e6'
.end
