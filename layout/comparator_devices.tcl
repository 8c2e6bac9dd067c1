set out build/layout/comparator

source layout/devices.tcl

device pair_unit sky130_fd_pr__pfet_01v8_lvt w 4 l 0.35 nf 2 guard 0 topc 1 botc 0
device latch_pfet sky130_fd_pr__pfet_01v8_lvt w 4 l 0.35 nf 2 guard 0 topc 1 botc 0
device latch_nfet sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 1 guard 0 topc 1 botc 0
device nor_pfet sky130_fd_pr__pfet_01v8 w 1.26 l 0.15 nf 1 guard 0 topc 1 botc 0
device inverter_pfet sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0
device small_nfet sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
device reset_nfet sky130_fd_pr__nfet_01v8 w 1.68 l 0.15 nf 1 guard 0 topc 1 botc 0
device trim_unit sky130_fd_pr__nfet_01v8 w 1.68 l 0.15 nf 1 guard 0 topc 1 botc 0

quit -noprompt
