set out build/layout/cmp_bias

source layout/devices.tcl

# 32 segments of 37.5 um in one ring, 8 in series for RC and 24 for RR, joined in the placement script
device bias_resistors sky130_fd_pr__res_xhigh_po_0p35 l 37.5 nx 32 snake 0 guard 1
device bias_diode sky130_fd_pr__pfet_01v8_lvt w 2 l 4 nf 2 guard 0 topc 1 botc 0
device bias_mirror sky130_fd_pr__nfet_01v8 w 1 l 4 nf 1 guard 0 topc 1 botc 0

quit -noprompt
