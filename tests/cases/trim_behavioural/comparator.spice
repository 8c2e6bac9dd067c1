* behavioural comparator for the belcap trim tests
* Its threshold falls by trim_step a code about trim_offset at code 15.5, jumps by trim_jump from code 16 on,
* moves by trim_cm_slope a volt of common mode below 0.5 V and by trim_cm_bump at 0.25 V alone, and moves by
* trim_memory times the last decision (+1 up, -1 down), held from the fall of CLKC. The latch nodes decide while
* CLKC is high, and an input on the threshold decides down. A node boost, pumped from CLKC through 1 Mohm
* and 1 pF, settles near 1.68 V after microseconds of clocking and moves the threshold by trim_boost_slope a volt.
.subckt comparator vdd vss inp inn clkc t4 t3 t2 t1 t0 outp outn
bcode code 0 v = (16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0))/v(vdd)
bcm cm 0 v = 0.5*(v(inp) + v(inn))
bthreshold threshold 0 v = {trim_offset} - {trim_step}*(v(code) - 15.5) + {trim_jump}*u(v(code) - 15.5)
+ + {trim_cm_slope}*(0.5 - v(cm)) + {trim_cm_bump}*(u(v(cm) - 0.2) - u(v(cm) - 0.3)) + {trim_memory}*v(held)
+ + {trim_boost_slope}*v(boost)
blp lp 0 v = v(clkc) > 0.5 ? u(v(inp) - v(inn) - v(threshold)) : 0
blm lm 0 v = v(clkc) > 0.5 ? 1 - u(v(inp) - v(inn) - v(threshold)) : 0
bmemory 0 memory i = v(clkc) > 0.5 ? 1m*(v(lp) - v(lm) - v(memory)) : 0
cmemory memory 0 1p
rmemory memory 0 1e12
bheld 0 held i = v(clkc) < 0.5 ? 1m*(v(memory) - v(held)) : 0
cheld held 0 1p
rheld held 0 1e12
bpump 0 boost i = 2.5u*v(clkc)/v(vdd)
rboost boost 0 1meg
cboost boost 0 1p
boutp outp 0 v = v(lp)
boutn outn 0 v = v(lm)
.ends
