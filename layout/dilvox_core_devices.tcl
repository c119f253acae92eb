# Device cells of the Dilvox core, from Magic's own sky130 generator
# Run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc dilvox_core_devices.tcl

# Every transistor keeps its guard ring and has its gate contact on one side only, so the
# drawing script can bring the channel nodes out on one side and the gates on the other.
proc device {name generator args} {
    set cell [magic::gencell_makecell sky130::$generator {*}$args]
    cellname rename $cell $name
    lappend ::devices $name
}
proc mos {name generator w l nf} {
    device $name $generator w $w l $l nf $nf topc 0 botc 1
}
set devices {}

# modulator
mos switch_n sky130_fd_pr__nfet_01v8_lvt 2.5 0.15 1
mos switch_p sky130_fd_pr__pfet_01v8_lvt 2.5 0.35 1
device mim_unit sky130_fd_pr__cap_mim_m3_1 w 7.6 l 7.6
mos element_n sky130_fd_pr__nfet_01v8 0.5 20 2
mos replica_n sky130_fd_pr__nfet_01v8 5 0.5 15
mos replica_sink_n sky130_fd_pr__nfet_01v8_lvt 0.42 20 1
mos follower_n sky130_fd_pr__nfet_01v8_lvt 1 1 1
mos replica_diode_p sky130_fd_pr__pfet_01v8 1 1 10
mos replica_source_p sky130_fd_pr__pfet_01v8 0.5 20 1

# OTA
mos pair_unit sky130_fd_pr__pfet_01v8 50 1 1
mos tail_p sky130_fd_pr__pfet_01v8 2 4 20
mos unit_p sky130_fd_pr__pfet_01v8 2 4 1
mos cascode_bias_p sky130_fd_pr__pfet_01v8 1 8 1
mos fixed_p sky130_fd_pr__pfet_01v8 2 4 2
mos control_p sky130_fd_pr__pfet_01v8 2 2 4
mos cascode_p sky130_fd_pr__pfet_01v8 32 1 1
mos aux_p sky130_fd_pr__pfet_01v8_lvt 2 1 1
mos unit_n sky130_fd_pr__nfet_01v8 0.5 20 1
mos sink_n sky130_fd_pr__nfet_01v8 0.5 20 13
mos cascode_n sky130_fd_pr__nfet_01v8 16 1 1
mos degeneration_p sky130_fd_pr__pfet_01v8_lvt 0.42 20 1

# CMFB
mos cmfb_tail_n sky130_fd_pr__nfet_01v8 2 8 1
mos sense_n sky130_fd_pr__nfet_01v8_lvt 8 4 1
mos degen_n sky130_fd_pr__nfet_05v0_nvt 0.42 24 1
mos control_diode_p sky130_fd_pr__pfet_01v8 2 2 1

# one top cell holds them all for the GDS writer
load dilvox_core_devices
set x 0
foreach name $devices {
    box ${x}um 0um ${x}um 0um
    getcell $name
    incr x 300
}
gds write dilvox_core_devices.gds
quit -noprompt
