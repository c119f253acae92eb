* node levels at the start of the run, after a tran command
let out_cm_now = (v(outp) + v(outn)) / 2
let out_dm_now = v(outp) - v(outn)
let stage_cm_now = (v(xdut.xp) + v(xdut.xn)) / 2
let servo_cm_now = (v(xdut.vsp) + v(xdut.vsn)) / 2
let servo_dm_now = v(xdut.vsp) - v(xdut.vsn)
let gate_cm_now = (v(xdut.xcore.vgp) + v(xdut.xcore.vgn)) / 2
let out_cm_start = out_cm_now[0]
let out_dm_start = out_dm_now[0]
let stage_cm_start = stage_cm_now[0]
let servo_cm_start = servo_cm_now[0]
let servo_dm_start = servo_dm_now[0]
let gate_cm_start = gate_cm_now[0]
print out_cm_start out_dm_start stage_cm_start servo_cm_start servo_dm_start gate_cm_start
