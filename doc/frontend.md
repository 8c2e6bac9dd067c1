# Belcap front end

The Belcap front end is the analog part of a 10-bit, 1 MS/s differential SAR ADC on SKY130 (sky130A) at a 1.0 V supply. It contains the sampling switches, a split tri-level capacitive DAC with its bottom-plate drivers and connection switches, and a comparator with a 5-bit capacitive offset trim. The SAR logic is not part of the front end and is modelled in the testbenches by an XSPICE digital model. The switching scheme is the one of the reference paper, "High Energy Efficiency and Linearity Switching Scheme Without Reset Energy for SAR ADC" (Circuits, Systems, and Signal Processing, 2022). The limits of the sign-off rows are those of the specification of the 10-bit 1 MS/s SAR front end at 1.0 V, cited below as the specification. The project's own rows are given in section Verification.

This description gives the front end as it is to be built. Only the comparator is drawn today, and it is drawn in an earlier form than the design of section Comparator.

| cell | state |
|---|---|
| comparator | Drawn as a Strong-Arm latch with a trim bank on its integration nodes. DRC, LVS, extraction and the decision row pass in the sign-off run that the comparator datasheet reports, while the noise row misses at 0 V common mode at tt and ff and at 0.1 V at ff, and offset_trimmed and trim_range miss at every corner. The preamplifier design of section Comparator is the next design of this cell. |
| dac_array | not drawn |
| dac_drivers | not drawn |
| sample_switch | not drawn |
| connect_switch | not drawn |
| frontend | not drawn |
| hand-over views | not written |

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.0 V |
| reference Vref | 1.0 V, external |
| common-mode reference Vcm | 0.5 V, external |
| input range | each input 0 V to Vref, differential ±Vref (2 V peak to peak) |
| input common mode | Vcm |
| LSB | 2 Vref / 1024 = 1.953 mV |
| sample rate | 1 MS/s |
| conversion clock | 16 MHz, 16 periods of 62.5 ns a conversion |
| temperature | -40 C to 85 C |

The specification binds three corners, all at 1.0 V. Vref and Vcm are corner parameters (vref, vcm), so every bench takes them from one place.

| corner | process | temperature | resistance and capacitance |
|---|---|---|---|
| tt | tt | 27 C | nominal |
| ss_cold | ss | -40 C | high |
| ff_hot | ff | 85 C | low |

A supply tolerance of ±5 % is used only in the crossing runs of section Verification.

## Timing

A conversion takes 16 periods of the 62.5 ns clock.

| periods | sampling switches (SAMPLE) | connection switches (CONNECT) | activity |
|---|---|---|---|
| 0 to 3 | closed until 20 ns before the end of period 3 | open | Cm and Cl sample the input with their bottom plates at the reset levels |
| 4 to 13 | open | closed from just after SAMPLE falls | one decision a period, CLKC first rising at the start of period 4 |
| 14 | open | closed | crossed reset in two halves, top plates floating |
| 15 | open | open | break before sampling, Vcm boosters restored |

In each comparison period CLKC is high for the first 42 ns, which gives the comparator the 40 ns decision time of the specification and 2 ns for the output latch. The DAC moves when CLKC falls. Of the remaining 20.5 ns, 3.5 ns are for the SAR logic and break before make, and 17 ns are for settling.

At step 2 the driver and the connection switch settle in series. Each path must therefore have a time constant of at most 1.5 ns at ss -40 C with the high capacitance of that corner. Two equal poles of 1.5 ns leave 1.5e-4 of the 0.25 V step after 17 ns, while two of 2.45 ns would leave 2 mV.

SAMPLE falls 20 ns before period 4 so that the boosted gates are off before the first comparison. The 230 ns of sampling that remain are 9.2 time constants of a sampling switch.

The connection switches stay closed in the reset. Each side keeps the top-plate charge it held at the end of sampling, so wherever the connection switch conducts, the top plates return to the sampled input once every bottom plate is back at its reset level. An nfet with its gate at VDD stops conducting above about 0.45 V, so after a full-scale input the Cm top plate ends near 1.25 V and the Cl top plate near 0.75 V. This is within the device ratings and the next sampling restores both plates. The energy bench and the crossing runs measure the reset as it really happens.

## Capacitive DAC

Each side (P and N) has two binary sub-arrays of 128 units, the MSB sub-array Cm and the LSB sub-array Cl, so a side holds 256 units and both sides 512. Both sub-arrays have the group weights 64, 32, 16, 8, 4, 2, 1 and 1. During sampling the bottom plates of Cm are at Vref and those of Cl at Vcm. Each sub-array samples the input through its own switch (Sp1 for Cpm and Sp0 for Cpl on the P side, Sn1 and Sn0 on the N side). The connection switches Sp2 and Sn2 join the Cm and Cl top plates of their side for the conversion.

### Switching sequence

Decision k is taken by the comparator, and step k is the DAC move that follows it. The high side is the side whose top plate the comparator found higher.

| step | move | shift of the high side |
|---|---|---|
| 1 | whole Cm of the high side from Vref to Vcm, and whole Cl of the high side from Vcm to Gnd | Vref/2 |
| 2 | whole Cm of the high side one level down (Vcm to Gnd, or Vref to Vcm) | Vref/4 |
| 3 to 9 | the Cm group of weight 64, 32, 16, 8, 4, 2 and 1 in turn one level down on the high side, or, where that group is already at Gnd, the Cl group of the same weight on the low side from Vcm up to Vref | Vref/8 to Vref/512 |

Decision 10 needs no move. Because Cm and Cl of one side move together at step 1, no charge flows through the connection switch until step 2. The top-plate common mode stays between Gnd and Vcm for every code and falls to a few millivolts at the last decisions, so the comparator sees an input common mode of 0 V to 0.5 V. The behavioural model of this table converts all 1024 codes correctly.

### Energy accounting

Every energy figure of the project counts whole conversion cycles. The charge of each reference is integrated over each clock period, and a period in which a reference takes charge back counts as zero for that reference, because the external references source current and do not sink it. The energy row of the specification, belcap energy and its ngspice count use this one accounting. Net figures, with returned charge credited, are reported beside them for comparison only.

Without parasitics the conversion draws 10.54 C Vref² from Vref, the figure of the reference paper (Section 3.3), and 7.94 C Vref² from Vcm. Steps 2 to 9 also move charge between the Cm and Cl top plates through the connection switch, and the reset must draw it back. The reference paper counts no reset energy because it opens the connection switches for the reset, and the same charge is then drawn in the next sampling.

A direct reset takes every bottom plate straight back to its sampling level. It costs 63.75 C Vref² and brings the ideal whole cycle to 82.23 C Vref², or 99.90 C Vref² at Cpt 8 % of Ctot and Cpb 5 % of C (the sizing study, section Energy). At the 11.24 fF of ss -40 C that is 1.12 pJ, above the 1 pJ of the energy row. The design therefore uses a crossed reset in the two halves of period 14, with the connection switches closed and the top plates floating.

| half | moves |
|---|---|
| first | Cm plates at Gnd to Vcm, Cm plates at Vcm to Vref, Cl plates at Vref to Vcm |
| second | the Cm plates now at Vcm to Vref, Cl plates at Gnd to Vcm |

Where the Cm of a side rises to Vref while its Cl rises from Gnd to Vcm, the floating top plate is lifted by 0.5 Vref and neither sub-array draws much charge. A Cm plate that rises to Vcm while a plate of the other side falls from Vref to Vcm nets its Vcm charge within the period, because both sides share one Vcm net.

| reset | ideal | Cpt 8 %, Cpb 5 % | at 9.25 fF | at 11.24 fF |
|---|---|---|---|---|
| crossed, the design | 50.60 C Vref² | 68.71 C Vref² | 0.64 pJ | 0.77 pJ |
| direct | 82.23 C Vref² | 99.90 C Vref² | 0.92 pJ | 1.12 pJ |

The pJ figures are those with the parasitics. Shorting the Cm plates at Vcm to the Cl plates at Vref before the first half would save another 4 % (66.16 C Vref²), but it needs a share switch for every group and is not part of the design. belcap energy does not model the crossed reset yet, and its whole-cycle figures are those of the direct reset.

### Unit capacitor

The unit is a sky130_fd_pr__cap_mim_m3_1 drawn by Magic's generator. Its bottom plate (met3) is the switched plate and its top plate (capm, contacted on met4) faces the comparator. The smallest device the generator draws is 2.0 um by 2.0 um, which gives 9.25 fF from the area term of the model (2 fF/um² over 2.15 um by 2.15 um). The unit is the largest of the linearity bound, the kT/C bound and the smallest legal MIM, and belcap size states which of the three sets it. The sizing study finds 9.245 fF, set by the smallest MIM (section Unit capacitor). A side then holds 2.37 pF, and the sampled kT/C noise is 59 uV rms differential.

The sign-off corners apply the kit's high capacitance at ss -40 C, where the unit is 11.24 fF (+21.6 %), and its low capacitance at ff 85 C, where it is 7.52 fF. Every budget that scales with capacitance (settling, energy, parasitic) is set at the high value, where a 64-unit group is 719 fF and a sub-array 1.44 pF.

sky130A ships two model libraries whose MIM mismatch differs about sixfold. The design uses libs.tech/combined, which sign-off simulates, and belcap size prints the bounds of libs.tech/ngspice beside those of the combined library. The linearity bound is taken at the worst transition of the scheme, mid-scale (codes 511 to 512), where Cm of one side is traded against Cl, 256 units, and not the 127 units of the 1/8 transitions. Under the combined library (Ksigma 0.449 % um) that bound is 0.372 fF, far below the smallest MIM. Under the ngspice library (Ksigma 2.734 % um) it is 13.8 fF, and three sigma of the mid-scale DNL of the 9.245 fF unit is 0.611 LSB, which is the risk of the chosen unit should the ngspice library prove right (the sizing study, section Unit capacitor).

### Array layout

The 512 units and their dummies form one cell, dac_array, in one common-centroid array. Every group of both sides is spread symmetrically about the array centre, and the sides are interleaved, so a linear gradient in either direction changes neither a weight nor the balance of the sides. A ring of dummy units surrounds the active units, and a substrate guard ring surrounds the dummies. Top-plate nets run on met4 between grounded met4 shields and under grounded met5, so no bottom-plate or clock line couples to a top plate. Each bottom-plate net leaves the array on met3 or met2 towards its driver. Dummy top and bottom plates are tied to VSS. The placement map is computed by a script and committed beside it.

| port | meaning |
|---|---|
| TPM, TPL, TNM, TNL | top plates of Cm and Cl of the P and N sides |
| BPM[7:0], BPL[7:0], BNM[7:0], BNL[7:0] | bottom plates of the groups, index 7 the 64-unit group, indices 1 and 0 the two 1-unit groups |
| VSS | dummies, shields and guard ring |

The top-plate parasitic of a side is shared among the cells by the ledger of section Budgets. A grounded met5 plane over the top-plate pads costs about 70 fF a side, so met5 is kept off the pads unless the extraction shows the plane within the array's share.

## Bottom-plate drivers

Every group of the DAC (16 a side, 32 in all) has a tri-level driver with three devices: a pfet_01v8 to Vref, an nfet_01v8_lvt to Vcm and an nfet_01v8 to Gnd. The eight drivers of one sub-array form one cell, dac_drivers, and the front end holds four of them.

With its gate at VDD the Vcm device would have only 0.5 V of gate drive at 0.5 V of source-to-body bias, which is below threshold at ss -40 C (287 MOhm um). Its gate is therefore driven to about Vcm + VDD (1.5 V) while it is on. This gives 2.7 kOhm um at ss -40 C and keeps every device within 1.5 V. A Cl group of the low side can stay at Vcm through every period of every conversion, so each boosted gate is restored once a conversion, in period 15, while the top plates float and without moving the bottom plate.

Drivers are sized by weight so that every group settles in about the same time, with a time constant of at most 1.5 ns at ss -40 C. For the 719 fF of the 64-unit group at high capacitance this is about 2.1 kOhm. Each driver takes two select lines from the SAR logic (to Vref and to Gnd), and Vcm is selected when neither is asserted. Break before make is made inside the cell, because any charge that flows from Vref to ground through a driver counts against the energy row.

## Switches

The four sampling switches (Sp1, Sp0, Sn1, Sn0) are one cell, sample_switch. Each is a bootstrapped nfet, because an input at mid-rail leaves a plain transmission gate at 1.0 V with only 0.5 V of gate drive. The booster takes its reference from the input side and holds the gate-to-source voltage at about VDD. Its gate reaches Vin + VDD (2.0 V at full scale), so the pull-down is cascoded to keep every device within 1.8 V across any pair of terminals. With its sub-array (1.44 pF at ss -40 C) a sampling switch must have a time constant of at most 25 ns over the full input range, so the 230 ns window settles to a quarter LSB.

The held top plate leaks through the off switch for 11 comparison periods. At ff 85 C an nfet_01v8_lvt of 1 um by 0.15 um with 1.0 V across it and its gate at its source carries 127 pA, and an nfet_01v8 of the same size 18 pA. A 10 um lvt switch would droop 0.8 mV (0.4 LSB) on 1.18 pF in 750 ns, and an nfet_01v8 about 0.1 mV. The bootstrapped gate gives VDD of gate drive whatever the threshold, so the switch device need not be lvt.

The connection switches Sp2 and Sn2 are one cell, connect_switch. They carry charge only from step 2 on, when both of their terminals lie between Gnd and 0.25 V, so an nfet_01v8_lvt with its gate at VDD serves (46 kOhm um at ss -40 C and 0.25 V). Its on-resistance must keep the step-2 time constant at or below 1.5 ns at ss -40 C, in series with the drivers (section Timing). With both top plates near 0.5 V it does not conduct (69 MOhm um at ss -40 C).

The sampling network has its own share of the distortion budget of the 57 dB SNDR goal. With 0.56 mV of quantisation noise, 0.55 mV of comparator noise and 0.06 mV of kT/C noise, 57 dB at full scale allows 0.61 mV rms of distortion in all. The sample_thd limit of -66 dBc is 0.35 mV of it.

## Comparator

The comparator is designed as a preamplifier followed by a pfet-input Strong-Arm latch, an SR latch that holds the decision for the SAR logic, and a 5-bit capacitive offset trim set by a static code on TRIM[4:0]. The preamplifier has a pfet_01v8_lvt input pair of length 0.35 um or more and holds the latch at a fixed input common mode. Its bias is drawn inside the cell from kit devices.

During a conversion the input common mode falls from 0.5 V at the first decision to 0.25 V at the second and 0.125 V at the third, and the later decisions lie anywhere between 0 V and 0.25 V. The drawn Strong-Arm latch cannot hold its offset over that range. Its latch pfets conduct only once the integration nodes pass their threshold, and at 0.1 V common mode the input pair is then in triode. The mismatch of the latch pfets therefore reaches the input with a weight of 0.144 at 0.5 V and 0.349 at 0.1 V (tt), and the offset moves by 1.9 mV rms (tt), 0.8 mV (ss) and 3.6 mV (ff) between the two common modes (the comparator datasheet, section Why the offset moves with common mode). Larger latch pfets, smaller tails and an ideal tail bias each leave 2.6 mV or more at tt (the comparator design study, section Design attempts).

### Preamplifier

The operating point of the preamplifier must not move with the input common mode at any corner. The pair must be in saturation at 0 V input, where its source sits only Vsg above the input, and the tail must be in saturation at 0.5 V, where its drain sits at 0.5 V + Vsg. Loads, where there are any, must stay out of triode. The Vsg of a pfet_01v8_lvt at a fraction of a microamp spreads by about 0.4 V between ss -40 C and ff 85 C, which leaves little room at 1.0 V. The design meets this as follows:

- The bodies of the input pair are tied to VDD.
- The tail and the well of the pair run from a supply made by a charge pump inside the cell. Its figures in the comparator design study hold under continuous clocking, and under the conversion timing, where CLKC runs only in periods 4 to 13 (section Timing), the boost settles lower at every corner. At ss -40 C the decisions are wrong until the fifth conversion after power-up. The pump keeps every device within 1.8 V, and its ripple, which is common mode, moves the trip point by at most 5.5 uV.
- The tail is cascoded, which holds the pair current within 0.4 % over the common-mode range.
- The preamplifier has no loads. Its outputs are cleared to VSS while CLKC is low, so it integrates from zero in each evaluation.
- Isolation switches between the preamplifier and the latch are open while CLKC is low, with the latch inputs held at VSS, and the latch is reset at once when CLKC falls. Without them the reset of the latch kicks the preamplifier outputs below ground.
- The latch fires a fixed delay after CLKC rises, and the delay stays long enough at ff 85 C for the preamplifier to integrate.

The gain of the preamplifier is about 0.8, so the latch's own offset counts almost fully at the input, and the latch is sized for its offset at its fixed input level. What divides the latch's noise and offset is the gain reached when the latch fires. A preamplifier that starts from zero at the clock edge with a 13 ns time constant reaches only 0.06 to 0.36 of its gain, which multiplies the latch's noise and offset by 3 to 17. A loaded preamplifier must therefore have a time constant of at most about 4 ns at ss -40 C. Noise and offset are judged with the timing as drawn.

The figures below are study figures, from schematic studies of comparator candidates run outside the project. Shifts are rms between 0.5 V and 0.1 V common mode, measured on decisions that follow earlier ones.

| candidate | shift tt / ss / ff | other figures |
|---|---|---|
| cascoded tail, no loads, larger latch | 0.02 / 0.08 / 0.10 mV | untrimmed offset 3.7 / 3.8 / 4.8 mV rms, decision 24.5 ns at ss, noise 0.62 to 0.70 mV at ff, 3.5 uW at tt, 1.82 V from the pair's drain to its well |
| the same with the delayed latch clock (15.2 ns at ff), a smaller output short and smaller latch cross pfets | 0.01 / 0.24 / 0.04 mV | noise 0.36 mV at tt and 0.45 to 0.52 mV at ff, 2.9 uW, 1.774 V at most |

The second candidate meets power, the 1.8 V rule and the noise at tt. The open trade is between the size of the latch cross pfets (the shift at ss), the integration time at ff (about 18 ns for 0.4 mV of noise) and power. With the larger cross pfets the shift is met at 3.5 uW. The comparator may spend up to about 4.5 uW where noise or shift need it, within the 10 uW of the front end.

### Trim

A trim bank on the integration nodes of the latch, as drawn today, gives an offset of ΔC/C times I/gm of the latch, 2.6 times stronger at ff 85 C than at ss -40 C. The 5-bit code has a half range of 15.5 steps, so a bank whose step is at most 1.1 mV at ff reaches only about 6.5 mV at ss. That covers three sigma only for an untrimmed offset of about 1.8 mV rms. Behind a preamplifier the bank no longer moves with the input common mode, so offset_trimmed can close with it, but trim_range needs a step that does not depend on corner.

The trim of the design is therefore a bank on the top plates, switched when sampling ends, whose step is a capacitor ratio times a reference step. A unit MIM moved by 0.14 V from a divider of the references, or MIM units in series moved by a whole reference step, both serve. The choice is made once the untrimmed offset of the preamplifier is measured. The bank belongs to the comparator cell, and the comparator benches sample the input onto capacitors equal to the top-plate capacitance of the array. Its capacitors are split between the Cm and Cl top plates in proportion to their capacitance, because a bank on one net alone acts twice as strongly at the first decision as at the later ones. They are MIM units, which track the array over corners (+21.6 % and -18.7 %), whereas vertical-plate metal capacitors move +30 % and -29 % and would shift the step by 7 %.

The trim search and the residual run without trnoise, since noise has its own row, and the residual is measured as a threshold. The bisection ends by measuring the two codes about the flip and keeping the nearer one. The residual is measured at 0.5 V, 0.25 V, 0.1 V and 0 V common mode on every sample. Every comparison of a search follows at least one earlier clocked decision on an input of the other sign, so that the kickback and recovery of a running conversion are included.

### Requirements

| requirement | value |
|---|---|
| decision time at 0.88 mV overdrive (0.5 LSB after up to 10 % top-plate attenuation), common mode 0 V to 0.5 V, also after a decision on 100 mV of the other sign | at most 40 ns from the clock edge at 50 % to the SR latch output at 50 % |
| input-referred noise | at most 0.5 mV rms |
| offset after trim at 0.5 V and 0.1 V common mode | at most 1 mV, of which 0.55 mV is half a step and 0.45 mV the shift |
| shift of the trimmed threshold at 0.25 V, 0.1 V and 0 V against 0.5 V (row cm_shift) | at most 0.45 mV on every sample, so about 0.14 mV rms for 40 samples to meet it with 95 % confidence |
| trim step | at most 1.1 mV at every corner and common mode |
| trim half range | at least the untrimmed mean plus three sigma |
| untrimmed offset | about 5 mV rms or less, so that 15.5 steps of 1.1 mV cover three sigma |
| input capacitance without the trim capacitors | within the comparator's 70 fF share of the top-plate ledger, including its variation over 0 V to 1 V, which enters the INL |
| average power at 1 MS/s, static bias and charge pump included | about 3 uW at tt, up to 4.5 uW where noise or shift need it |

### Drawn comparator

The comparator drawn today has a pfet_01v8_lvt pair of 64 um by 0.35 um on each side, latch pfets of 8 um by 0.35 um, reset nfets of 1.68 um by 0.15 um and a trim bank of switched MOS capacitors on each integration node. The offset distributions come from its first latch, whose pfets were 2 um by 0.35 um. Its figures are in the comparator datasheet.

| figure | drawn comparator | comparator datasheet |
|---|---|---|
| input-referred noise | 0.10 mV to 1.24 mV rms, over 0.5 mV at 0 V at tt and ff and at 0.1 V at ff | section Figures |
| decision time at 0.88 mV | 3.5 ns to 34.5 ns, worst at ss -40 C and 0.5 V | section Figures |
| trim half range at 0.5 V | 4.6 mV (ss) to 11.6 mV (ff) | section Trim |
| untrimmed offset | 3.31 mV to 4.94 mV rms on the first latch | section Offset distributions |
| three-sigma coverage of the half range | 1.02 to 2.26, against 1 | section Offset distributions |
| worst trimmed offset | 9.17 mV to 25.59 mV, against 1 mV | section Offset distributions |

## Front end

The top cell frontend holds one dac_array, four dac_drivers (Cm and Cl of each side), four sample_switch, two connect_switch and the comparator. Each cell is signed off on its own before it is placed. The front end is laid out whole, in one GDS, with every device drawn.

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.0 V supply and ground |
| VREF, VCM | supply | references |
| VINP, VINN | input | differential input |
| SAMPLE | input | sampling switches closed while high |
| CONNECT | input | connection switches closed while high |
| CLKC | input | comparator evaluates while high |
| TRIM[4:0] | input | comparator trim code |
| PM_REF[7:0], PM_GND[7:0], PL_REF[7:0], PL_GND[7:0] | input | driver selects of the P side, Cm and Cl |
| NM_REF[7:0], NM_GND[7:0], NL_REF[7:0], NL_GND[7:0] | input | driver selects of the N side, Cm and Cl |
| OUTP, OUTN | output | comparator decision |

The hand-over views are an xschem symbol, a LEF abstract, a behavioural Verilog model and a datasheet. The datasheet states the input range, which the top-plate parasitic narrows to ±Vref/(1 + Cpt/Ctot).

## Belcap

Belcap is a Python package with the command-line entry point belcap. It uses NumPy for arithmetic and FFT and the kit's own tools for everything electrical, and it drives ngspice in batch mode with one thread a run, one run folder a worker and fixed seeds. A scheme is data, a table of moves like the one of section Switching sequence. One conversion engine runs any scheme on any set of weights and parasitics, and the energy model, the behavioural loop and the ngspice stimulus all read that one table.

| command | use | state |
|---|---|---|
| belcap size | Ksigma of the MIM from an ngspice Monte Carlo, the linearity and kT/C bounds, the smallest MIM and the chosen unit, beside the reference paper's 17.44 fF and 5.21 fF | built, both kit libraries, linearity bound at mid-scale |
| belcap energy | average energy of the conventional, monotonic and split tri-level schemes, conversion-only and over whole cycles, with and without parasitics, in C Vref² and in pJ | built, direct reset only |
| belcap energy --spice | the same sequences run in ngspice on arrays of kit MIM units, with the charge counted from the source currents | built on the schematic unit |
| belcap mismatch | 500-sample behavioural Monte Carlo of DNL and INL at sigma0/C = 1 %, beside the reference paper's 0.152 and 0.161 LSB | built |
| belcap trim | trim code of one comparator mismatch sample by bisection, and the residual offset | built, residual at 0.5 V and 0.1 V |
| belcap offsets | table and plot of the offset distributions from the trim bench runs | built |
| belcap post | figures of a sign-off bench run | built |
| belcap weights | capacitor weights measured on the extracted front end, and the weight-correction table | planned |
| belcap loop | behavioural conversion from measured weights and comparator thresholds, with DNL and INL over every code and SNDR, SFDR and ENOB from a coherently sampled FFT | planned |

The literature figures for 10 bits, 1365.3 C Vref² (conventional) and 255.5 C Vref² (monotonic), are comparisons only. The acceptance test of the energy model is its agreement with ngspice within 10 %.

## Verification

Sign-off is `signoff run signoff/frontend.toml`, which includes the specification unchanged as a locked copy. A row that is not yet met stands in the pending list, which CI prints, and only SIGNOFF PASS is signed off.

| row | figure | limit | cell | conditions |
|---|---|---|---|---|
| dnl | linearity.dnl_lsb | at most 0.5 LSB | frontend | three corners |
| inl | linearity.inl_lsb | at most 1 LSB | frontend | three corners, endpoint fit |
| offset_trimmed | trim.vos_mv | at most 1 mV | comparator | 40 samples at each corner, the larger residual at 0.5 V and 0.1 V common mode |
| trim_range | trim.vos_untrimmed_ratio | mean ± 3 sigma within ±1 | comparator | 40 samples at each corner |
| noise | noise.vn_mv | at most 0.5 mV rms | comparator | common mode 0 V, 0.1 V and 0.5 V |
| decision | decision.t_ns | at most 40 ns | comparator | common mode 0 V to 0.5 V in 0.1 V steps, 0.88 mV of either sign about the trip point |
| energy | energy.e_ref_pj | at most 1 pJ a conversion | frontend | ramp over the full range |
| carry | carry.code_error_lsb | at most 1 LSB | frontend | a quarter LSB either side of the mid-scale and 1/8, 3/8, 5/8 and 7/8 transitions, after gain and offset from conversions at ±15/16 of full scale |
| sndr (stretch) | linearity.sndr_db | at least 57 dB | frontend | Nyquist input |
| power (stretch) | energy.power_uw | at most 10 uW | frontend | 1 MS/s |
| area (stretch) | frontend.area_um2 | at most 57000 um² | frontend | the reference paper's whole converter |

The ratio trim.vos_untrimmed_ratio is the untrimmed offset of a sample divided by the trim half range measured on the same sample. The energy bench counts charge as section Energy accounting describes. The dnl and inl benches measure the extracted capacitor weights by forcing switch states, measure the comparator threshold against common mode from 0 V to 0.5 V and the charge sampled by the extracted front end over the input range, and then evaluate every code. The top-plate parasitic is a gain error, which the endpoint fit removes.

The carry bench converts at transistor level with the XSPICE SAR logic. It first converts inputs at ±15/16 of full scale to find gain and offset, then converts inputs a quarter LSB either side of each corrected transition and reports the largest difference from the ideal code. The codes are never predicted from the measured weights, because an open connection switch would spoil the weights and the conversions alike.

The noise row is judged on transients of the comparator's own decisions with a noise current across every input, tail and latch device and across every reset switch while it conducts. A .noise run of the input pair on a static bias during integration gives the part that the pair alone contributes (comparator datasheet, section Noise bench).

### Own rows

The project adds rows for the block budgets that the binding rows rest on. They are judged like the rows of the specification and are never eased. dnl_trimmed_samples and booster_hold are in the sign-off configuration today, and the others are added with the cells they judge.

| row | figure | limit | conditions |
|---|---|---|---|
| driver_settling | bottom-plate error 17 ns after a conversion move, referred to the top plate | at most 0.25 LSB | every group and move, three corners, extracted array as load |
| sample_settling | error at the end of the sampling window after a full-scale input step | at most 0.25 LSB | inputs 0 V to 1.0 V, three corners |
| sample_thd | THD of a coherently sampled full-scale differential sine near Nyquist | at most -66 dBc | three corners |
| hold_droop | differential droop of the held top plates over 11 periods | at most 0.25 LSB | ff 85 C, worst pair of input and top-plate voltage |
| connect_settling | Cm to Cl exchange error 17 ns after step 2 | at most 0.25 LSB | ss -40 C |
| cm_shift | shift of the trimmed threshold at 0.25 V, 0.1 V and 0 V against 0.5 V | at most 0.45 mV | every sample, 40 at each corner |
| booster_hold | hold.code_error_lsb, the largest code error over repeated conversions | at most 1 LSB | -0.25 V differential from discharged Vcm boost capacitors, P-side Cl groups held at Vcm |
| dnl_trimmed_samples | linearity.dnl_trimmed_lsb, the largest DNL over every code | at most 0.5 LSB | each mismatch sample's trimmed threshold against common mode from 0 V to 0.5 V |

### Planted faults

The planted faults are patches in tests/faults/, each applied to a copy by a fault entry of the sign-off configuration. A fault is entered with the part it tests, once the row it must fail passes on the clean design.

| fault | must fail | state |
|---|---|---|
| the 64-unit Cm group drawn as 60 units | spec:dnl, at the 1/8 codes | not written |
| one input pfet 20 % wider | spec:trim_range | patch written, run on a patched copy (the comparator design study, section Planted faults) |
| a connection switch opened in the layout | lvs and spec:carry | not written |
| a trim capacitor halved | spec:offset_trimmed | patch written, run on a patched copy (the comparator design study, section Planted faults) |

### Crossing runs

Before the corners count as closed, the shortest bench of each block is run once outside CI at the crossings that the ranges allow: ss at -40 C with low resistance and capacitance, ff at 85 C and 0.95 V with high resistance and capacitance, and tt at 0.95 V. The crossing runs also read the peak node voltages of the reset and the peak voltage across every device of the boosters. A miss is mended and kept as a row, or listed in the pending list.

## Budgets

| budget | value | basis |
|---|---|---|
| DAC reference energy | 0.47 pJ ideal and 0.64 pJ at Cpb 5 % and Cpt 8 % at 9.25 fF, 0.77 pJ at the 11.24 fF of ss -40 C, against 1 pJ | 50.60 C Vref² ideal whole cycle with the crossed reset |
| noise | 0.56 mV quantisation, 0.5 mV comparator (0.55 mV input-referred after attenuation), 0.06 mV kT/C, so 59.0 dB SNR before distortion | LSB 1.953 mV |
| front-end power | about 0.7 uW DAC (0.64 pJ a conversion at tt), 3 uW to 4.5 uW comparator with preamplifier and charge pump, 1 uW switches, drivers and boosters | against 10 uW |
| bit period | 62.5 ns, of which 42 ns decision and output latch, 3.5 ns logic, 17 ns settling with 1.5 ns time constants in series | 16 MHz |
| top-plate parasitic | at most 8 % of Ctot (190 fF a side), comparator input and switch junctions included | energy and gain |
| bottom-plate parasitic | at most 5 % of C, driver junctions included | energy |

### Top-plate ledger

Each cell's share of the 190 fF of a side is measured from its extraction when the cell is drawn and entered here. The trim capacitors count as DAC capacitance, not as parasitic.

| share of a side | budget | extracted |
|---|---|---|
| dac_array wiring, shields and guard | 60 fF | not drawn |
| comparator input, trim bank switches and wiring | 70 fF | not measured on the drawn comparator |
| two sampling switches | 25 fF | not drawn |
| connection switch | 10 fF | not drawn |
| wiring between cells | 25 fF | not drawn |

### CI time

.ci/run must end within 90 minutes on 2 cores, which is 180 CPU minutes with both cores busy and a quarter under the 120 minutes after which a submission is refused. Each bench and check has the share below, and each change that adds one records the CPU time it measured against its share. An overrun is made good by a faster bench, never by fewer samples, corners or faults. An ngspice start loads the combined kit library in about 3.9 s of one core, so the searches of a trim sample stay inside one ngspice process.

| item | CPU minutes |
|---|---|
| install, make and pytest | 6 |
| comparator DRC, LVS, extraction, noise, decision and its other benches | 12 |
| trim rows, 120 samples at about 8 s | 16 |
| two planted faults on the trim rows, rebuild and 120 samples each | 36 |
| dac_array DRC, LVS, extraction and its weight and parasitic benches | 12 |
| dac_drivers, sample_switch and connect_switch with their benches | 14 |
| frontend DRC, LVS and extraction | 12 |
| dnl, inl and dnl_trimmed_samples | 8 |
| energy over a ramp | 8 |
| carry, every conversion of a corner in one transient | 20 |
| booster_hold | 4 |
| planted 60-unit group, rebuild and dnl | 10 |
| planted open connection switch, rebuild, lvs and carry | 22 |
| total | 180 |

The 120 trim samples took 27 CPU minutes against their share of 16, and the two planted trim faults, run on patched copies with their extraction, took 22.5 and 24.1 CPU minutes against 36 for both (the comparator design study, sections Trim run time and Planted faults).
