v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Strong-Arm comparator, pfet input, 5-bit capacitive trim on the integration nodes} 0 -700 0 0 0.4 0.4 {}
C {iopin.sym} 0 -620 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -590 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -560 0 0 {name=p3 lab=INP}
C {ipin.sym} 0 -530 0 0 {name=p4 lab=INN}
C {ipin.sym} 0 -500 0 0 {name=p5 lab=CLKC}
C {ipin.sym} 0 -470 0 0 {name=p6 lab=TRIM[4:0]}
C {opin.sym} 0 -440 0 0 {name=p7 lab=OUTP}
C {opin.sym} 0 -410 0 0 {name=p8 lab=OUTN}
T {clock inverter} 200 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -560 0 0 {name=MCP W=1.68 L=0.15 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -590 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 -560 0 0 {name=l2 lab=CLKC}
C {lab_pin.sym} 260 -530 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} 260 -560 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 -440 0 0 {name=MCN W=0.84 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -470 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 220 -440 0 0 {name=l6 lab=CLKC}
C {lab_pin.sym} 260 -410 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 260 -440 0 1 {name=l8 lab=VSS}
T {tail and input pair} 500 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -560 0 0 {name=MT W=8 L=0.35 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -590 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 -560 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 620 -530 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 -560 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -420 0 0 {name=MINP W=64 L=0.35 nf=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -450 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 460 -420 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 500 -390 0 1 {name=l15 lab=xp}
C {lab_pin.sym} 500 -420 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -420 0 0 {name=MINN W=64 L=0.35 nf=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -450 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 700 -420 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 740 -390 0 1 {name=l19 lab=xn}
C {lab_pin.sym} 740 -420 0 1 {name=l20 lab=VDD}
T {latch} 500 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -260 0 0 {name=MLP1 W=8 L=0.35 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -290 0 1 {name=l21 lab=xp}
C {lab_pin.sym} 460 -260 0 0 {name=l22 lab=lp}
C {lab_pin.sym} 500 -230 0 1 {name=l23 lab=lm}
C {lab_pin.sym} 500 -260 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -260 0 0 {name=MLP2 W=8 L=0.35 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -290 0 1 {name=l25 lab=xn}
C {lab_pin.sym} 700 -260 0 0 {name=l26 lab=lm}
C {lab_pin.sym} 740 -230 0 1 {name=l27 lab=lp}
C {lab_pin.sym} 740 -260 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -120 0 0 {name=MLN1 W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -150 0 1 {name=l29 lab=lm}
C {lab_pin.sym} 460 -120 0 0 {name=l30 lab=lp}
C {lab_pin.sym} 500 -90 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 500 -120 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -120 0 0 {name=MLN2 W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -150 0 1 {name=l33 lab=lp}
C {lab_pin.sym} 700 -120 0 0 {name=l34 lab=lm}
C {lab_pin.sym} 740 -90 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 740 -120 0 1 {name=l36 lab=VSS}
T {reset} 900 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -260 0 0 {name=MRXP W=1.68 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -290 0 1 {name=l37 lab=xp}
C {lab_pin.sym} 880 -260 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} 920 -230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 -260 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -260 0 0 {name=MRXN W=1.68 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -290 0 1 {name=l41 lab=xn}
C {lab_pin.sym} 1000 -260 0 0 {name=l42 lab=clkb}
C {lab_pin.sym} 1040 -230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1040 -260 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -120 0 0 {name=MRLM W=1.68 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l45 lab=lm}
C {lab_pin.sym} 880 -120 0 0 {name=l46 lab=clkb}
C {lab_pin.sym} 920 -90 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 -120 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -120 0 0 {name=MRLP W=1.68 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -150 0 1 {name=l49 lab=lp}
C {lab_pin.sym} 1000 -120 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} 1040 -90 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1040 -120 0 1 {name=l52 lab=VSS}
T {output latch} 1200 -340 0 0 0.3 0.3 {}
C {cmp_nor2.sym} 1260 -260 0 0 {name=XSP}
C {lab_pin.sym} 1220 -270 0 0 {name=l53 lab=lm}
C {lab_pin.sym} 1220 -250 0 0 {name=l54 lab=OUTN}
C {lab_pin.sym} 1300 -260 0 1 {name=l55 lab=OUTP}
C {lab_pin.sym} 1260 -300 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1260 -220 0 1 {name=l57 lab=VSS}
C {cmp_nor2.sym} 1260 -120 0 0 {name=XSN}
C {lab_pin.sym} 1220 -130 0 0 {name=l58 lab=lp}
C {lab_pin.sym} 1220 -110 0 0 {name=l59 lab=OUTP}
C {lab_pin.sym} 1300 -120 0 1 {name=l60 lab=OUTN}
C {lab_pin.sym} 1260 -160 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1260 -80 0 1 {name=l62 lab=VSS}
T {trim code and its complement} 200 40 0 0 0.3 0.3 {}
C {cmp_inv.sym} 240 120 0 0 {name=XT0}
C {lab_pin.sym} 200 120 0 0 {name=l63 lab=TRIM[0]}
C {lab_pin.sym} 280 120 0 1 {name=l64 lab=trimb[0]}
C {lab_pin.sym} 240 80 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 240 160 0 1 {name=l66 lab=VSS}
C {cmp_inv.sym} 360 120 0 0 {name=XT1}
C {lab_pin.sym} 320 120 0 0 {name=l67 lab=TRIM[1]}
C {lab_pin.sym} 400 120 0 1 {name=l68 lab=trimb[1]}
C {lab_pin.sym} 360 80 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 360 160 0 1 {name=l70 lab=VSS}
C {cmp_inv.sym} 480 120 0 0 {name=XT2}
C {lab_pin.sym} 440 120 0 0 {name=l71 lab=TRIM[2]}
C {lab_pin.sym} 520 120 0 1 {name=l72 lab=trimb[2]}
C {lab_pin.sym} 480 80 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 480 160 0 1 {name=l74 lab=VSS}
C {cmp_inv.sym} 600 120 0 0 {name=XT3}
C {lab_pin.sym} 560 120 0 0 {name=l75 lab=TRIM[3]}
C {lab_pin.sym} 640 120 0 1 {name=l76 lab=trimb[3]}
C {lab_pin.sym} 600 80 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 600 160 0 1 {name=l78 lab=VSS}
C {cmp_inv.sym} 720 120 0 0 {name=XT4}
C {lab_pin.sym} 680 120 0 0 {name=l79 lab=TRIM[4]}
C {lab_pin.sym} 760 120 0 1 {name=l80 lab=trimb[4]}
C {lab_pin.sym} 720 80 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 720 160 0 1 {name=l82 lab=VSS}
T {trim banks on the integration nodes} 200 220 0 0 0.3 0.3 {}
C {cmp_trim.sym} 320 320 0 0 {name=XBP}
C {lab_pin.sym} 270 310 0 0 {name=l83 lab=xp}
C {lab_pin.sym} 270 330 0 0 {name=l84 lab=TRIM[4:0]}
C {lab_pin.sym} 320 370 0 1 {name=l85 lab=VSS}
C {cmp_trim.sym} 560 320 0 0 {name=XBN}
C {lab_pin.sym} 510 310 0 0 {name=l86 lab=xn}
C {lab_pin.sym} 510 330 0 0 {name=l87 lab=trimb[4:0]}
C {lab_pin.sym} 560 370 0 1 {name=l88 lab=VSS}
