set out build/layout/cmp_delay

source layout/devices.tcl

# four segments of 8 um, joined in series in the placement script
device delay_resistor sky130_fd_pr__res_xhigh_po_0p35 l 8 nx 4 snake 0 guard 1
device delay_capacitor sky130_fd_pr__pfet_01v8_lvt w 4 l 1.8 nf 2 guard 0 topc 1 botc 0
device clear_nfet sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
device inverter_pfet sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
device inverter_nfet sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
device nor_pfet sky130_fd_pr__pfet_01v8_lvt w 2.52 l 0.35 nf 1 guard 0 topc 1 botc 0
device nor_nfet sky130_fd_pr__nfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0

quit -noprompt
