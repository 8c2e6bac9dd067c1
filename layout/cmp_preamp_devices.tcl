set out build/layout/cmp_preamp

# load alone would read a stray NAME.mag from the working folder, or complain that there is none
proc new_cell {name} {
    cellname create $name
    load $name
}

proc device {name type args} {
    global out
    new_cell $name
    magic::gencell sky130::$type ${name}_0 {*}$args
    gds write $out/$name.gds
}

# the first gencell of a session needs a box in an edit cell
new_cell cmp_preamp_scratch
box 0 0 0 0

device preamp_pair_unit sky130_fd_pr__pfet_01v8_lvt w 4 l 1 nf 2 guard 0 topc 1 botc 0
device preamp_tail sky130_fd_pr__pfet_01v8_lvt w 4 l 4 nf 3 guard 0 topc 1 botc 0
device preamp_cascode sky130_fd_pr__pfet_01v8_lvt w 4 l 1 nf 3 guard 0 topc 1 botc 0

quit -noprompt
