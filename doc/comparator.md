# Comparator

The comparator is a Strong-Arm latch with a pfet input pair, followed by an SR latch of two NOR gates that holds the decision for the SAR logic while the latch resets. A 5-bit bank of switched MOS capacitors on each integration node trims the offset. With CLKC low the reset nfets hold the integration nodes (xp, xn) and the latch nodes (lp, lm) at VSS and the tail is off. When CLKC rises the tail turns on, the pair charges xp and xn at rates set by the input, and once they pass the threshold of the latch pfets the cross-coupled pair regenerates. The latch node that rises sets the SR latch. Both latch nodes are low in reset, which is the hold state of the SR latch.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.0 V and ground |
| INP, INN | input | differential input, common mode 0 V to 0.5 V |
| CLKC | input | evaluates while high, resets while low; from a stiff source with an edge of 0.1 ns (section Figures) |
| TRIM[4:0] | input | static trim code |
| OUTP | output | high when INP was above INN at the last evaluation |
| OUTN | output | complement of OUTP |

## Devices

| devices | type | W / L (um) | note |
|---|---|---|---|
| input pair MINP, MINN | pfet_01v8_lvt | 64 / 0.35 each, 16 fingers | bodies at VDD |
| tail MT | pfet_01v8_lvt | 8 / 0.35, 2 fingers | gate at the inverted clock |
| latch pfets MLP1, MLP2 | pfet_01v8_lvt | 8 / 0.35, 2 fingers | sources on xp and xn |
| latch nfets MLN1, MLN2 | nfet_01v8_lvt | 2 / 0.15 | |
| reset nfets | nfet_01v8 | 1.68 / 0.15 | on xp, xn, lp, lm |
| clock inverter | pfet_01v8, nfet_01v8 | 1.68 / 0.15, 0.84 / 0.15, 2 fingers each | drawn as two mirrored halves |
| SR latch, two NOR2 | pfet_01v8, nfet_01v8 | 1.26 / 0.15, 0.42 / 0.15 | |
| trim capacitors | nfet_01v8 | 1.68 / 0.15 a unit | 1, 2, 4, 8 and 16 units a bit on each node |
| trim switches | nfet_01v8 | 0.42 / 0.15 | one a unit, to VSS |
| trim inverters | pfet_01v8, nfet_01v8 | 0.84 / 0.15, 0.42 / 0.15 | complement for the xn bank |

The pfet_01v8_lvt pair is drawn at the smallest length of the device, 0.35 um. At 0.5 V of gate drive and ss -40 C a 4 um device carries 0.80 uA at L = 0.35 um but only 0.09 uA at 0.5 um and 0.03 uA at 0.7 um, so a longer pair of the same area would not meet the decision time. The area of each side, 22.4 um², is 16 times that of a 4 um by 0.35 um device, which gives each side 2.3 mV and the pair 3.3 mV rms of threshold mismatch. The latch pfets add about as much again at 0.5 V common mode (section Why the offset moves with common mode).

A trim capacitor is an nfet with its gate on the integration node and its drain and source on a switch node. The switch ties the channel side to VSS when its bit is set, and leaves it floating otherwise. The xp bank is switched by TRIM and the xn bank by its complement, so the code moves capacitance from one node to the other and the threshold falls monotonically as the code rises. Every bit is built from unit cells of one capacitor and its own switch, so that the 16 units of the top bit charge within the integration window of about 0.4 ns (the comparator design study, section First version).

## Layout

The cell measures 33.1 um by 54.8 um. The input pair sits at the top in two rows of ten units of W = 8 um in two fingers, ordered D A B B A B A A B D and D B A A B A B B A D, so both halves share one centroid in x and in y. The four end dummies have gate, source and drain tied to VDD. Each row carries its drain, tail and gate buses on met2, and a met2 shield at VDD runs below the lower row, between the rows and above the upper row, so that every bus of one row sees the same neighbours as its mirror image in the other. The tail device is centred below the pair. The integration nodes leave the pair on mirror-image met3 trunks of equal length.

The latch, reset devices, clock inverter and output latch form one band below the tail, mirrored about the centre line. Each latch nfet sits under the drain of its two-finger pfet, so that one met2 riser joins them to the node's own lane, and the two source strips of the pfet meet on the integration node's met3 line. The latch nodes cross the band on two met3 lanes, and so do the outputs. Each half keeps its own node on the upper lane and the other side's node on the lower lane, and the two wires change lanes on the centre line, where lp and OUTN stay on met3 and lm and OUTP bridge over them on met4. The clock inverter is split into two mirrored halves whose drains drive the reset gates of their own half, and the halves of clkb meet only through the gate of the tail device, so no clkb wire runs under the lane crossing. The two trim banks sit side by side under the band as exact mirror images, each with a row and two columns of dummy units and its own substrate ring, and the five trim inverters are placed between and below them. CLKC enters on met2 on the centre line between the banks. Every device group is enclosed by a tap ring of its own well or substrate.

The latch nodes carry only 8.2 fF of wiring, so their coupling must match closely. The extracted wiring capacitances are 39.70 fF and 39.69 fF on xp and xn and 8.236 fF and 8.226 fF on lm and lp, and clkb couples 0.401 fF to lm and 0.413 fF to lp (extraction of `signoff run signoff/frontend.toml --only drc,lvs,pex` of 2026-12-26). The unequal clkb coupling of the first layout and its effect on the trip point are described in the comparator design study, section First version.

Devices come from Magic's generators (layout/comparator_devices.tcl), and placement and wiring are done by klayout.db (layout/comparator.py). `make layout` writes build/gds/comparator.gds.

## Figures

The figures below come from the extracted comparator, with wiring capacitance, trim code 16 and 10 fF on each output. DRC, LVS and extraction passed in `signoff run signoff/frontend.toml --only drc,lvs,pex` of 2026-12-26 (signoff 1.6c).

Input-referred rms noise of the whole comparator (signoff row noise, at most 0.5 mV; `signoff sim signoff/frontend.toml noise --corner C --at vcmin=0,0.1,0.5 -j 4` of 2026-12-26):

| corner | 0 V | 0.1 V | 0.5 V | static figure, 0 V to 0.5 V |
|---|---|---|---|---|
| tt 27 C | 0.86 mV | 0.49 mV | 0.14 mV | 0.139 to 0.127 mV |
| ss -40 C | 0.41 mV | 0.22 mV | 0.10 mV | 0.087 to 0.069 mV |
| ff 85 C | 1.24 mV | 0.77 mV | 0.27 mV | 0.212 to 0.198 mV |

Each figure comes from 40 noisy decisions, so its own spread is about 11 %.

The row misses at 0 V at tt and ff and at 0.1 V at ff, and it stands in signoff/pending. At tt and 0.1 V it is met by a margin within the spread of the figure. At low common mode the tail node sits only a few tenths of a volt above the input, so the pair leaves saturation while the integration nodes climb to the threshold of the latch pfets, and xp and xn are then drawn together through the pair towards the tail node. The difference on xp and xn has fallen again by the time the latch pfets take it over, so the kT/C that the reset switches leave on lp and lm and the noise of the latch devices, which enter at the gate-source voltage of the latch pfets, are divided by a gain near 1. The static figure in the last column holds the input pair alone.

Decision time at 0.88 mV overdrive about the trip point, after a decision on 100 mV of the other sign, the worse of the two signs, with a CLKC edge of 0.1 ns (signoff row decision, at most 40 ns; `signoff sim signoff/frontend.toml decision --corner tt,ss_cold,ff_hot -j 2` of 2026-12-26). The row holds for a stiff CLKC source with that edge, such as the pulse source of the decision bench or an XSPICE bridge of the SAR logic model set to it. With CLKC from a sky130_fd_sc_hd inv_2 and inv_4 on the 1.0 V supply, the decision at ss -40 C and 0.5 V common mode fails the 40 ns row.

| corner | 0 V | 0.1 V | 0.2 V | 0.3 V | 0.4 V | 0.5 V |
|---|---|---|---|---|---|---|
| tt 27 C | 6.1 ns | 5.9 ns | 5.8 ns | 5.7 ns | 5.9 ns | 6.4 ns |
| ss -40 C | 18.4 ns | 17.4 ns | 17.0 ns | 17.5 ns | 20.4 ns | 34.5 ns |
| ff 85 C | 3.8 ns | 3.7 ns | 3.6 ns | 3.6 ns | 3.5 ns | 3.6 ns |

The slow corner at 0.5 V sets the decision time, as the pfet pair is weakest there. The trip point that the decision bench finds at code 16 lies between -0.63 mV and -0.25 mV at every corner and common mode of the same run. About half a trim step of that is the imbalance of code 16 itself, where the xp bank holds 16 units and the xn bank 15.

### Noise bench

`belcap noise` is the command of the bench noise. It runs the comparator twice. A noise-free run makes a decision at zero input and one at either side of it by 0.5 mV, each one clock period after a decision on -100 mV (62.5 ns period, CLKC high for 42 ns, as in the decision bench). The difference lp - lm of these decisions gives the gain from the input to the latch nodes against time after the clock edge, and the readout is placed where that gain reaches 100. There the sign of lp - lm agreed with the final decision in all 100 noisy decisions of the check at tt and 0 V below (99 of 100 at a gain of 10). On the schematic of the first latch at tt and 0.5 V a readout at a gain of 10 agreed in only 89 of 100 and read 1.4 times the noise that counted decisions gave, because the pair keeps adding signal after an early readout. Replicas of the kit devices, driven at the comparator's own node voltages and sized from the netlist under test, give the static drain current of the input pair, the tail and the four latch devices and the conductance of the four reset switches over the period. A .noise run of the pair and the tail at their bias in the middle of the integration gives the static figure, which is the pair's input noise over the integration window T (a noise bandwidth of 1/(2T)), and the ratio of each device's white drain current noise at 1 GHz to 2qI.

The second run repeats the decision 40 times, each after a decision on -100 mV, with a white noise current across each device: 2qI times that ratio for the pair and the tail, 2qI for the latch devices, which start in weak inversion, and 4kTg for each reset switch while it conducts, which leaves kT/C on its node when the switch opens. Each source is a PWL current of independent normal points that follows the noise-free current or conductance at the same time after the edge. Points lie 100 ps apart from 4 ns before the edge, 10 ps apart from 0.6 ns before to 0.4 ns after the edge, where the latch nodes' switches open, and then a fiftieth of the window apart (10 ps to 50 ps) up to 0.5 ns past 1.25 times the readout time, where the sources stop. A point spacing D and amplitude A give a white density of 2 A² D, so A = (S/(2D))^0.5. The figure is the standard deviation of lp - lm at the readout over the gain. Flicker noise, the clock inverter, the output latch and the trim switches are left out.

The bench benches/trnoise_window.sp checks that density on ngspice's trnoise source, which interpolates its normal points in the same way. Averaged over 4000 windows of 0.4 ns, a source of NA = 1 mV and NT = 50 ps gives 0.334 mV rms, against 0.342 mV from the sum of its linearly interpolated points. A test of belcap noise averages the PWL currents over a window of the coarse, fine and late spacings and finds the variance S/(2T) of a white density S within 8 %.

The bench noise_counts checks one point by a second method. It finds the trip point without noise by bisection, sets the input 1 mV above it and counts the decisions of 100 noisy periods that come out high. `signoff sim signoff/frontend.toml noise_counts --corner tt --at vcmin=0` of 2026-12-26 counted 91 high, a fraction that stands for 1.34 sigma and so for an effective noise of 0.75 mV, against the row's figure of 0.86 mV at the same point and 0.78 mV from the readouts of the same 100 decisions. Two standard errors of 100 counts allow 0.54 mV to 0.95 mV. Noise of twice the figure would give a fraction near 0.72, six standard errors away.

## Input capacitance, kickback and power

The figures below come from the extracted comparator, with wiring capacitance, trim code 16 and 10 fF on each output, in runs of 2026-12-26 at the three corners (`signoff sim signoff/frontend.toml BENCH --corner tt,ss_cold,ff_hot -j 2`, signoff 1.6c). None of these figures is judged by a row of the specification.

### Input capacitance

The bench benches/input_capacitance.sp reads the capacitance of each input from an .ac run at 1 MHz, as -Im(I)/(2 pi f V) of the source that drives it, while the other input is held by an ideal source at the same voltage. The figure therefore includes the 3.4 fF of wiring between INP and INN. With CLKC low, the state in which the DAC moves and the top plates settle, the tail floats and the input pair is off. With CLKC high the operating point is the decided latch, which holds from the decision to the falling edge, and the pair conducts with both its drain and its source near VDD.

Capacitance of INP (`signoff sim signoff/frontend.toml input_capacitance --corner tt,ss_cold,ff_hot -j 2`):

| input voltage | tt, CLKC low | ss, CLKC low | ff, CLKC low | tt, decided | ss, decided | ff, decided |
|---|---|---|---|---|---|---|
| 0.0 V | 52.2 fF | 54.2 fF | 52.6 fF | 195.3 fF | 190.6 fF | 197.1 fF |
| 0.1 V | 53.0 fF | 55.2 fF | 52.4 fF | 192.8 fF | 181.4 fF | 195.7 fF |
| 0.2 V | 54.0 fF | 56.3 fF | 52.8 fF | 188.5 fF | 159.7 fF | 193.8 fF |
| 0.3 V | 55.0 fF | 57.5 fF | 53.4 fF | 180.1 fF | 121.2 fF | 191.0 fF |
| 0.4 V | 56.1 fF | 58.8 fF | 54.2 fF | 163.8 fF | 84.9 fF | 186.2 fF |
| 0.5 V | 57.3 fF | 60.3 fF | 55.0 fF | 136.7 fF | 68.6 fF | 177.9 fF |
| 0.6 V | 58.6 fF | 62.0 fF | 56.0 fF | 104.5 fF | 64.6 fF | 163.6 fF |
| 0.7 V | 60.0 fF | 63.8 fF | 57.1 fF | 80.9 fF | 64.5 fF | 141.5 fF |
| 0.8 V | 61.6 fF | 65.9 fF | 58.3 fF | 69.9 fF | 66.1 fF | 114.5 fF |
| 0.9 V | 63.4 fF | 68.3 fF | 59.6 fF | 66.5 fF | 68.3 fF | 90.9 fF |
| 1.0 V | 65.4 fF | 71.1 fF | 61.1 fF | 66.4 fF | 71.1 fF | 76.4 fF |

INN reads 0.36 fF more than INP at every point with CLKC low. With CLKC low the capacitance rises by 13.2 fF (tt), 17.0 fF (ss) and 8.6 fF (ff) from 0 V to 1 V, as the gate of the pair moves towards the potential of its well. At ss -40 C it passes the comparator's 70 fF share of the top-plate ledger above about 0.95 V, with 71.1 fF on INP and 71.5 fF on INN at 1.0 V. The trim capacitors sit on the integration nodes and are not part of these figures.

The same bench steps INP by 10 mV at 0.5 V through its ideal source and integrates the source current, less that of a run without the step. The step is made once with CLKC held low, once in the decided state, and once 3.9 ns after CLKC falls in a running clock, where the tail has not reached the leakage balance of the operating point.

| corner | .ac, CLKC low | step, CLKC low | step in a running clock | .ac, decided | step, decided |
|---|---|---|---|---|---|
| tt 27 C | 57.27 fF | 57.41 fF | 56.85 fF | 136.68 fF | 135.08 fF |
| ss -40 C | 60.31 fF | 60.38 fF | 60.02 fF | 68.56 fF | 68.17 fF |
| ff 85 C | 55.02 fF | 55.22 fF | 55.21 fF | 177.90 fF | 177.35 fF |

The two methods agree within 0.4 % with CLKC low and within 1.2 % in the decided state, where the step averages a capacitance that falls steeply about 0.5 V. The running clock changes the CLKC-low figure by at most 1.0 %. By hand, the gate area of one side (22.4 um²) at the 8.16 fF/um² of the pfet_01v8_lvt oxide (toxe 4.23 nm) gives 183 fF, and the extracted wiring of INP adds 15.3 fF, so 198 fF against the 195.4 fF of the decided state at tt and 0 V.

### Kickback

The bench benches/kickback.sp drives each input from an ideal source through 630 ohm, the resistance that gives the 2.37 pF of a side a time constant of 1.5 ns. It makes a decision on 100 mV and then one of the other sign on 1 mV, and integrates the current of each input source from the second rising edge of CLKC to its falling edge (evaluation) and on to the next rising edge (reset). Positive charge flows into the input. The common figure is the mean of the two inputs and the differential figure their difference (`signoff sim signoff/frontend.toml kickback --corner tt,ss_cold,ff_hot -j 2`):

| corner | common mode | common, evaluation | differential at +1 mV | differential at -1 mV | common, reset |
|---|---|---|---|---|---|
| tt 27 C | 0 V | -82.0 fC | 0.226 fC | -0.058 fC | 81.9 fC |
| tt 27 C | 0.5 V | -18.4 fC | 0.148 fC | -0.011 fC | 18.4 fC |
| ss -40 C | 0 V | -47.2 fC | 0.212 fC | -0.060 fC | 47.1 fC |
| ss -40 C | 0.5 V | -6.8 fC | 0.068 fC | 0.057 fC | 6.7 fC |
| ff 85 C | 0 V | -114.0 fC | 0.245 fC | -0.069 fC | 114.0 fC |
| ff 85 C | 0.5 V | -43.7 fC | 0.238 fC | -0.091 fC | 43.7 fC |

The charge is that of the pair's channel, which fills when the tail rises and empties when CLKC falls, so the reset returns what the evaluation took. On a floating top plate of 2.37 pF (tt) or 1.93 pF (ff 85 C) the common charge at 0 V raises both top plates by 35 mV or 59 mV during the evaluation. The differential charge stays below 0.3 fC, or 0.13 mV on 2.37 pF. The same charge flowed with an ideal source in place of the 630 ohm on the first latch (-81.90 fC common at tt and 0 V, run of 2026-12-25).

Both figures agree with the input capacitance bench. The common charge at 0.5 V less that at 0 V is the integral over 0 V to 0.5 V of the decided capacitance less the CLKC-low capacitance, 61.8 fC (tt), 39.2 fC (ss) and 68.8 fC (ff) from the table above, against 63.5, 40.4 and 70.3 fC measured. The part of the differential charge that changes with the sign of the input is 1 mV times the same difference of capacitance, 0.143 fC at tt and 0 V against 0.142 fC measured. At ss -40 C and 0 V the capacitance gives 0.136 fC against 0.136 fC measured, and the reset returns the differential charge of the evaluation within 0.001 fC.

### Power

The bench benches/comparator_power.sp runs two conversions of 16 periods at 1 MS/s, with CLKC high for 42 ns in periods 4 to 14 and low in periods 15 and 0 to 3, and integrates the VDD charge over the second one. The input is the residue of a conversion of a third of full scale, which changes sign at every decision while its magnitude halves from 333 mV and its common mode falls from 0.5 V. The static current is the mean over the four sampling periods (`signoff sim signoff/frontend.toml comparator_power --corner tt,ss_cold,ff_hot -j 2`):

| corner | power | VDD charge a conversion | static current | first decision (0.5 V) | last decision (0 V) |
|---|---|---|---|---|---|
| tt 27 C | 5.71 uW | 5710 fC | 2.7 nA | 390 fC | 558 fC |
| ss -40 C | 4.41 uW | 4409 fC | 0.06 nA | 247 fC | 439 fC |
| ff 85 C | 7.80 uW | 7800 fC | 879 nA | 528 fC | 728 fC |

Every decision of every run followed the sign of its input. The comparator draws more than the 3 uW of its budget (the front-end description, section Budgets) at every corner, and the larger latch devices and reset switches add about 8 % to 12 % to the first latch's figures (5.27, 4.03 and 6.96 uW). At ff 85 C the leakage adds 0.88 uW.

The run log lists the charge of each period. At tt the 16 periods sum to 5709.9 fC, and 5709.9 fC times 1.0 V over 1 us is 5.710 uW, the printed figure. A decision at 0 V common mode draws 168 fC more than one at 0.5 V. The channel of the pair takes 127 fC of that, twice the difference of the common kickback at the two common modes (section Kickback), since its holes come from VDD through the tail.

## Trim

The trim_step bench measures the trip point at codes 0, 15, 16 and 31. The half range is half the difference of the trip points at codes 0 and 31, and the step is the difference at codes 15 and 16. The figures below come from `signoff sim signoff/frontend.toml trim_step --corner tt,ss_cold,ff_hot --at vcmin=0.5,0.1 -j 2` on the extracted comparator, run on 2026-12-26.

| corner | half range at 0.5 V | half range at 0.1 V | step at 0.5 V | step at 0.1 V |
|---|---|---|---|---|
| tt 27 C | 7.7 mV | 9.3 mV | 0.86 mV | 1.07 mV |
| ss -40 C | 4.4 mV | 6.6 mV | 0.50 mV | 0.73 mV |
| ff 85 C | 11.1 mV | 12.9 mV | 1.24 mV | 1.47 mV |

The wiring on the integration nodes and the sources of the latch pfets make the trim about a third weaker than the bank alone on the first latch's schematic (12.3 mV half range at tt and 0.5 V), and the larger latch pfets and reset nfets take about 12 % from the first layout's figures. The step stays under 2 mV at ff and 0.1 V.

The step between codes 15 and 16, where bit 4 changes over, is 1.7 times the mean step over the whole code range at tt and 0.5 V (section Offset distributions). The bank is therefore not linear, and the residual after trim is largest for samples that trim near mid-code.

### Trim by bisection

`belcap trim` finds the code of one mismatch sample in a single ngspice run whose control script holds every search, without trnoise. It measures the untrimmed offset at code 16 as a threshold and the thresholds at codes 0 and 31 for the half range. It then bisects the code at zero input, measures the two codes about the flip as thresholds and keeps the nearer. Last, it measures the threshold of that code at 0.25 V, 0.1 V and 0 V common mode, each search starting from an estimate drawn from the common modes before it. The bench trim of signoff/frontend.toml runs the command for every sample, and the rows offset_trimmed (trim.vos_mv, the larger residual at 0.5 V and 0.1 V) and trim_range (trim.vos_untrimmed_ratio, the untrimmed offset over the half range of the same sample) are judged on it. trim.cm_shift_mv, the largest difference of the residual at 0.25 V, 0.1 V or 0 V from the residual at 0.5 V, is the figure of the own row cm_shift (the front-end description, section Verification).

A comparator that makes a supply from CLKC, such as the boost of the comparator with a preamplifier, starts far from its working level at the operating point. With `--settle-node`, `belcap trim` first clocks the cell for 3 us, takes the mean of the node over the last 0.25 us, and starts every later transient with the node held there by `.ic`. The run fails where the settled value lies outside 0.5 V to 1.8 V. The bench trim passes the variable trim_settle_node of signoff/frontend.toml, which is empty for this comparator and xdut.boost for the comparator with a preamplifier. A residual search whose shift from the common mode before it is under 0.5 mV starts at the residual before, 0.1 mV out, in place of the estimate from the shift.

Each comparison is one transient that begins with a previous decision on 100 mV of the other sign, one clock period (62.5 ns, CLKC high for 42 ns) before the measured clock edge, as in the decision row. The kickback and the recovery of a running conversion are therefore in every measured decision. An input of zero follows -100 mV. The input moves to the measured value 55 ns after the previous edge, as in the decision bench, and the transient stops once either latch node passes 0.7 V after the measured edge. The time step of the measured decision is a fortieth of the delay of a clear decision (20 mV) from reset, which the run measures first, so the step follows the speed of the corner. The previous decision runs on truncation error control alone, at reltol 1e-4 and chgtol 1e-16. At the default tolerances its end state moved the threshold of sample 2 at tt and 0.1 V by 0.12 mV against a run with every step at the time step. Both tight tolerances are needed, since chgtol 1e-16 alone left 0.05 mV at 0 V. A trtol of 14, twice the default, takes a seventh fewer time points but moved the residual of sample 2 at ff_hot and 0 V by 0.047 mV, so trtol stays at its default. A comparison still undecided 80 ns after the clock edge has met an input within the comparator's resolution of its trip point, and it is taken by the sign of the latch nodes. More than three of them void the sample.

A threshold search makes its first comparison at an estimate of the threshold. It then steps away from the estimate in the direction of that decision, doubling the step each time, until a comparison decides the other way. Bisection closes the bracket to 0.05 mV, and to 0.2 mV at codes 0 and 31, which is enough for the half range. Each first step is a power of two times the resolution, so the bisection ends exactly at it, and a run whose log holds a wider bracket fails. The estimate of the untrimmed offset is zero, with a first step of 1.6 mV. Code 0 is first searched 10 mV above code 16 (step 1.6 mV), and code 31 at 0.9 times that distance below code 16 (step 0.4 mV). A code about the flip is estimated on the line from code 16 to the end of the bank on its side, with the step between codes 15 and 16 taken as 1.7 mean steps (step 0.1 mV). Its search never passes zero, whose decision is known from the code bisection, so the sign of its threshold cannot differ from that decision. The residual at 0.25 V is first searched 2.5 mV below the residual at 0.5 V (step 1.6 mV). At 0.1 V and 0 V the shift from the common mode before is taken as 1.7 and 1.6 times the shift before it (steps 0.4 mV and 0.8 mV). These estimates come from the samples of 2026-12-25 at the three corners. A poor estimate costs comparisons but does not change the threshold. A search that steps beyond 40 mV (untrimmed offset), 25 mV (codes 0 and 31), 10 mV (codes about the flip) or 50 mV (residuals) from its estimate without a change of decision fails the sample.

The run time of the bench and a comparison with a reference run of fixed time step are given in the comparator design study, section Trim run time.

The figures below come from `signoff sim signoff/frontend.toml trim --corner C --samples 2 -j 2` on the extracted comparator of the first layout, whose latch pfets were 2 um by 0.35 um and latch nfets 1 um by 0.15 um, run at the three corners on 2026-12-25 with the cm_shift row added to a copy of signoff/frontend.toml.

| corner | sample | code | residual at 0.5 V | at 0.25 V | at 0.1 V | at 0 V | shift |
|---|---|---|---|---|---|---|---|
| tt | 1 | 16 | -0.33 mV | -1.97 mV | -4.68 mV | -9.05 mV | 8.72 mV |
| tt | 2 | 16 | -0.14 mV | -3.53 mV | -9.66 mV | -19.69 mV | 19.56 mV |
| ss_cold | 1 | 31 | 4.83 mV | 4.66 mV | 4.78 mV | -2.52 mV | 7.35 mV |
| ss_cold | 2 | 21 | -0.06 mV | -2.24 mV | -5.92 mV | -13.76 mV | 13.70 mV |
| ff_hot | 1 | 14 | -0.01 mV | -3.16 mV | -8.26 mV | -15.32 mV | 15.31 mV |
| ff_hot | 2 | 13 | 0.26 mV | -5.62 mV | -15.41 mV | -29.16 mV | 29.42 mV |

The shift is largest at 0 V in every sample and misses 0.45 mV by a factor of 16 to 65. Against the same samples from reset (the same command before the change), the previous decision moves the untrimmed offset by +0.04 mV to +0.12 mV and the residual at 0.1 V by +0.31 mV to +0.45 mV where the code stays the same. Sample 1 at ss_cold is the exception. Its untrimmed offset is +7.99 mV after a previous decision against +0.49 mV from reset. At code 16 and +3 mV a previous input of 0 V gives the same decision as one of -100 mV, and both differ from the decision from reset. The shift comes from the state that one clock period leaves, not from the sign of the previous input. At the measured edge the tail node sits at 0.76 V against 0.60 V at the operating point, and the floating switch nodes of the xp bank bits that are off have risen by about 20 mV. A run of sample 2 at tt with every step at the time step gives every threshold within 0.05 mV (one search interval) of the table. The offset distributions below were measured before the previous decision and the two added common modes.

### Offset distributions

The figures below come from `signoff sim signoff/frontend.toml trim --corner C --samples 40 --out build/sim_trim40_C` on the extracted comparator of the first layout (latch pfets of 2 um by 0.35 um), run at the three corners on 2026-12-24 (40 mismatch samples a corner, seeds 1 to 40). The same runs repeated on 2026-12-25 gave the same table to the last digit. `belcap offsets` writes the table from the runs and keeps the per-sample figures in doc/data/, and `make offsets-plot` draws the plot from those files. The coverage is the larger of |mean ± 3 sigma| of the untrimmed offset over the half range of each sample. The trim_range row holds it to 1 and reports the same figures for these runs. The step is the mean step over the code range at 0.5 V.

| corner | samples | untrimmed mean, sigma | half range | step | 3-sigma coverage | worst residual at 0.5 V | residual at 0.1 V, sigma and worst | worst trimmed offset | samples within 1 mV | codes |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 40 | -1.39 mV, 3.83 mV | 8.80 mV | 0.568 mV | 1.46 | -0.41 mV | 6.56 mV, -16.18 mV | 16.18 mV | 3 | 3 to 30 |
| ss_cold | 40 | -0.97 mV, 3.31 mV | 4.91 mV | 0.317 mV | 2.22 | 1.38 mV | 3.56 mV, 9.17 mV | 9.17 mV | 8 | 0 to 31 |
| ff_hot | 40 | -1.89 mV, 4.94 mV | 12.90 mV | 0.833 mV | 1.29 | 0.59 mV | 10.92 mV, -25.59 mV | 25.59 mV | 2 | 5 to 28 |

![Untrimmed offset at 0.5 V and the residual after trim at 0.5 V and 0.1 V, 40 samples a corner](comparator_offsets.svg)

Neither row is met. The trim at 0.5 V works as designed, and every sample whose untrimmed offset lies within the half range ends within 0.41 mV at tt and 0.59 mV at ff. The half range is too small at every corner, however, and the residual at 0.1 V common mode spreads with a sigma of 3.6 mV to 10.9 mV, so that only 2 to 8 samples of 40 end within 1 mV at both common modes.

The signoff run of 2026-12-26 (.ci/run on a fresh clone, `signoff run signoff/frontend.toml`) ran the same 40 samples a corner on the latch of 8 um pfets, with the reset nfets still at 0.42 um by 0.15 um. The worst trimmed offset is 8.36 mV at tt and 13.86 mV at ff, the worst shift 17.5 mV and 26.0 mV, and the 3-sigma coverage 1.21 and 0.89. At ss -40 C four samples (20, 30, 35 and 39) gave no trip point within 80 mV to 150 mV of their estimate at a low common mode, and the other 36 reached 44.8 mV. The 0.42 um reset nfets did not clear the integration and latch nodes within the 20.5 ns of reset after a decision at ss -40 C. The winning latch node was held up through its latch pfet by its integration node, which drained through the same small switch together with the tail, so that on sample 20 at 0 V and code 15 lp still sat at 0.14 V, xp at 0.21 V and xn at 0.29 V at the next edge, and a decision on -100 mV after one on +100 mV came out high. The reset nfets are therefore drawn at 1.68 um. Every node is then cleared 7 ns before the edge, and `belcap trim` on the extracted layout gives the four samples trimmed offsets of 0.63, 1.79, 0.89 and 2.11 mV and shifts of 2.2 to 5.1 mV. With them the signoff run of 94b81dd (.ci/run on a fresh clone, 2026-12-26) gives every sample a figure: the worst trimmed offset is 5.68 mV at tt, 4.42 mV at ss and 9.92 mV at ff, the worst shift 12.5, 7.3 and 18.6 mV, and the 3-sigma coverage 1.33, 2.26 and 1.02, so both rows still miss.

### Why the offset moves with common mode

The bench benches/offset_sensitivity.sp shifts the threshold (delvto, the parameter that carries the kit's mismatch) of one input pfet, one latch pfet and one latch nfet by 10 mV in turn and measures the shift of the trip point. On the schematic (`signoff sim signoff/frontend.toml offset_sensitivity --schematic --corner tt,ss_cold,ff_hot --at vcmin=0.5,0.1 -j 2`, 2026-12-26) the trip point moves by these fractions of the threshold shift:

| corner | input pfet, 0.5 V | input pfet, 0.1 V | latch pfet, 0.5 V | latch pfet, 0.1 V | latch nfet, 0.5 V | latch nfet, 0.1 V |
|---|---|---|---|---|---|---|
| tt 27 C | 0.887 | 0.857 | 0.144 | 0.349 | 0.002 | 0.003 |
| ss -40 C | 0.919 | 0.901 | 0.102 | 0.194 | 0.000 | 0.000 |
| ff 85 C | 0.863 | 0.817 | 0.191 | 0.586 | 0.033 | 0.063 |

A latch pfet (8 um by 0.35 um, source on its integration node) starts to charge its latch node once the integration node passes its threshold. Its threshold mismatch is therefore divided by the gain that the pair has built up by then, which is roughly gm/I of the pair times the swing of the integration node. At 0.1 V common mode the tail node sits only about 0.5 V to 0.8 V above ground, and the integration node has to rise to 0.4 V to 0.75 V before the latch engages, so the pair ends the integration with about 0.1 V across it, in triode, at a low gm/I. The bench benches/latch_headroom.sp reads the node voltages and gm/I of an input pfet at the moment lp passes 0.1 V, with 1 mV at the input (`signoff sim signoff/frontend.toml latch_headroom --schematic --corner tt,ss_cold,ff_hot --at vcmin=0.5,0.1 -j 2`, 2026-12-26):

| corner | common mode | integration node | tail | across the pair | gm/I of the pair |
|---|---|---|---|---|---|
| tt 27 C | 0.5 V | 0.540 V | 0.885 V | 0.346 V | 13.1 /V |
| tt 27 C | 0.1 V | 0.576 V | 0.657 V | 0.082 V | 8.0 /V |
| ss -40 C | 0.5 V | 0.630 V | 0.982 V | 0.352 V | 19.4 /V |
| ss -40 C | 0.1 V | 0.727 V | 0.795 V | 0.068 V | 12.6 /V |
| ff 85 C | 0.5 V | 0.417 V | 0.766 V | 0.349 V | 9.8 /V |
| ff 85 C | 0.1 V | 0.427 V | 0.527 V | 0.099 V | 6.1 /V |

Every gm/I lies below the weak-inversion bound 1/(n UT), about 30 /V at 27 C and 38 /V at -40 C for n of 1.3, as it must.

The input pfet sensitivity stays near 0.9 at both common modes, so the part of the offset that comes from the pair moves little, while the part that comes from the latch pfets changes.

The kit's threshold mismatch for pfet_01v8_lvt is 10.89 mV um, which gives 2.30 mV for each 22.4 um² side of the pair and 6.51 mV for each latch pfet, and √2 times that for the difference of two devices (3.25 mV and 9.20 mV). By hand, the offset sigma at tt and 0.5 V is then ((0.887 × 3.25)² + (0.144 × 9.20)²)^0.5 = 3.2 mV, and the shift between the two common modes is (0.349 - 0.144) × 9.20 = 1.9 mV rms. At ff the shift is (0.586 - 0.191) × 9.20 = 3.6 mV and at ss (0.194 - 0.102) × 9.20 = 0.8 mV. The same sum for the first latch, whose 2 um pfets differ by 18.4 mV, gave 3.9 mV at tt and 0.5 V against 3.83 mV in its extracted Monte Carlo (section Offset distributions), 4.6 mV at ff against 4.94 mV and 3.5 mV at ss against 3.31 mV, and shifts of 5.1, 9.5 and 2.8 mV against residual sigmas of 6.6, 10.9 and 3.56 mV at 0.1 V. The extracted latch nodes carry wiring that the schematic lacks, which makes the measured shifts somewhat larger. The input pfet sensitivity of about 0.9, against 1 for a shift of the gate voltage itself, is the check on the bench's sense and scale.

The attempts to reduce this shift by sizing and bias, and what the offset_trimmed and trim_range rows need instead, are described in the comparator design study, sections Design attempts and Conclusion.
