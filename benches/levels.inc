* node levels at the start of the run
.meas tran out_cm_start find par('(v(outp) + v(outn)) / 2') at=1n
.meas tran out_dm_start find par('v(outp) - v(outn)') at=1n
.meas tran stage_cm_start find par('(v(xdut.xp) + v(xdut.xn)) / 2') at=1n
.meas tran servo_cm_start find par('(v(xdut.vsp) + v(xdut.vsn)) / 2') at=1n
.meas tran servo_dm_start find par('v(xdut.vsp) - v(xdut.vsn)') at=1n
