set out build/layout/cmp_pump

source layout/devices.tcl

device inverter_pfet sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0
device inverter_nfet sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
device cross_nfet sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
device cross_pfet sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
device clamp_pfet sky130_fd_pr__pfet_01v8_lvt w 0.42 l 1 nf 1 guard 0 topc 1 botc 0
device flying_cap sky130_fd_pr__cap_mim_m3_1 w 6 l 6
device reservoir_cap sky130_fd_pr__cap_mim_m3_1 w 22.4 l 22.4

quit -noprompt
