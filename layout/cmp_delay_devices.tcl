set out build/layout/cmp_delay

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
new_cell cmp_delay_scratch
box 0 0 0 0

# four segments of 8 um, joined in series in the placement script
device delay_resistor sky130_fd_pr__res_xhigh_po_0p35 l 8 nx 4 snake 0 guard 1
device delay_capacitor sky130_fd_pr__pfet_01v8_lvt w 4 l 1.8 nf 2 guard 0 topc 1 botc 0
device clear_nfet sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
device inverter_pfet sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
device inverter_nfet sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
device nor_pfet sky130_fd_pr__pfet_01v8_lvt w 2.52 l 0.35 nf 1 guard 0 topc 1 botc 0
device nor_nfet sky130_fd_pr__nfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0

quit -noprompt
