* Dilvox EEG frequency response, choppers frozen
.param vdd=1.8 ibias=250n range_level=0
.include ac.inc
.end
