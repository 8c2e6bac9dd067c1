.subckt comparator VDD VSS INP INN CLKC TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] OUTP OUTN
XMIPN op CLKC gp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XMIPP op reset gp VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
XMCLP op reset VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMHP gp reset VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMINP xp gp tail VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=4
XMLP1 lm lp xp VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8
XMLN1 lm lp VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1
.ends
.subckt cmp_preamp BOOST INP INN PB PC OP OM
XMIP OM INP tail BOOST sky130_fd_pr__pfet_01v8_lvt L=1 W=32 nf=8
.ends
