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
new_cell [file tail $out]_scratch
box 0 0 0 0
