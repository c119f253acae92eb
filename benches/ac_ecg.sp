* Dilvox ECG frequency response, choppers frozen
.param vdd=1.8 ibias=250n range_level={vdd}
.include ac.inc
.end
