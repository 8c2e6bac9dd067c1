set out build/layout/cmp_preamp

source layout/devices.tcl

device preamp_pair_unit sky130_fd_pr__pfet_01v8_lvt w 4 l 1 nf 2 guard 0 topc 1 botc 0
device preamp_tail sky130_fd_pr__pfet_01v8_lvt w 4 l 4 nf 3 guard 0 topc 1 botc 0
device preamp_cascode sky130_fd_pr__pfet_01v8_lvt w 4 l 1 nf 3 guard 0 topc 1 botc 0

quit -noprompt
