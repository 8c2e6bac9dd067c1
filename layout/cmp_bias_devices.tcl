set out build/layout/cmp_bias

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
new_cell cmp_bias_scratch
box 0 0 0 0

# 32 segments of 37.5 um in one ring, 8 in series for RC and 24 for RR, joined in the placement script
device bias_resistors sky130_fd_pr__res_xhigh_po_0p35 l 37.5 nx 32 snake 0 guard 1
device bias_diode sky130_fd_pr__pfet_01v8_lvt w 2 l 4 nf 2 guard 0 topc 1 botc 0
device bias_mirror sky130_fd_pr__nfet_01v8 w 1 l 4 nf 1 guard 0 topc 1 botc 0

quit -noprompt
