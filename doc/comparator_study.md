# Comparator design study

## First version

The first version of the comparator had one small switch for each trim bit. Behind the 16 units of the top bit that switch charged them too slowly within the integration window, and the top bit came out weaker than the four lower bits together. Every unit of the drawn bank now has its own switch.

The first layout drew the clock inverter as a single device, and the latch nodes crossed the latch band without changing lanes on the centre line. Because the latch nodes carry little wiring (the comparator datasheet, section Layout), the coupling of clkb had to match closely, but it was 0.60 fF to lp and 0.20 fF to lm. The trip point at code 16 then moved by 4 to 7 mV at 0 V common mode, where the gain ahead of the latch is lowest. The drawn layout splits the clock inverter into two mirrored halves and twists the lanes, which balances the coupling.

## Design attempts

The offset of the drawn comparator moves with common mode, because the threshold mismatch of the latch pfets weighs more at 0.1 V than at 0.5 V. The comparator datasheet, section Trim, works out this shift between the two common modes from the offset sensitivity bench. For the offset_trimmed row the shift must stay within about 0.3 mV rms, so that 40 samples at each corner end within 1 mV after a step of up to 0.8 mV. On the schematic the drawn design decides in 19.5 ns at ss -40 C and 0.5 V with 0.88 mV at the input.

Four attempts were made on copies of the schematic. Each attempt is a patch in benches/attempts/, whose README gives the commands. Each was measured on 2026-12-25 with the offset sensitivity bench at tt and ff 85 C and with the decision bench at ss -40 C, on a clean checkout with the patch applied and the netlist rebuilt by `make netlist`:

```
signoff sim signoff/frontend.toml offset_sensitivity --schematic --corner C --at vcmin=0.5,0.1
signoff sim signoff/frontend.toml decision --schematic --corner ss_cold --at vcmin=0.5 --at vod=0.00088
```

The shift is the change of the latch pfet weight between the two common modes times the sigma of the threshold difference of the latch pair, 18.4 mV for the drawn 2 / 0.35 pair and 6.5 mV for 8 / 0.7. The last attempt drives the tail gate from an ideal source, as a bound on what a current-limited tail can do; it runs through the same commands.

| attempt | shift between 0.5 V and 0.1 V, rms, tt | ff | decision at ss -40 C and 0.5 V, 0.88 mV |
|---|---|---|---|
| drawn design | 5.1 mV | 9.5 mV | 19.5 ns |
| latch pfets 8 / 0.7, eight times the area | 8.2 mV | 11.5 mV | 25.6 ns |
| tail 2 / 0.35 in two fingers, a quarter of the current at 0.1 V | 3.1 mV | 7.2 mV | 29.4 ns |
| tail 1 / 0.35 in two fingers | 2.7 mV | 6.3 mV | 40.7 ns |
| tail gate held at 0.5 V during evaluation by an ideal source | 2.6 mV | 6.9 mV | no decision (tail off) |

An earlier run of the two tail attempts drew the tail in one finger and gave 7.1 mV and 28.8 ns for 2 / 0.35 and 6.2 mV for 1 / 0.35 at ff; the finger count changes these figures by less than 2 %.

A larger latch pfet loads the latch nodes and weighs more at low common mode, which undoes its smaller mismatch. A smaller tail reduces the shift, but the decision times above are on the schematic, and the extracted comparator takes 1.6 times as long (the comparator datasheet, section Figures). The smaller tails therefore also break the decision row. Limiting the tail current, even with an ideal bias, recovers only half of the shift at tt. None of the attempts comes near the 0.3 mV that the row needs.

## Trim run time

Before the previous decision was added, a trim sample took 8 s to 15 s of one core. This is the user time of single runs on the build machine (tt 8 s to 13 s, ss 13 s to 15 s, ff 8 s to 10 s), and the spread comes from the load of the machine. The 120 samples of the offset_trimmed and trim_range rows took 27 CPU minutes in `signoff sim signoff/frontend.toml trim --corner C --samples 40` at the three corners, with eight runs at a time. In the signoff run of .ci/run on 2 cores on 2026-12-25, made before the end searches were coarsened to their present resolution (the comparator datasheet, section Trim), they added about 21 minutes. The spec check took 1831 s in that run, against 591 s without the trim rows in the run of 2026-12-24.

The time step of each comparison follows the speed of the corner, and the comparison stops once the latch has decided. For sample 2 at tt and ss, a reference run with a fixed 20 ps step and the decision read 16 ns (tt) or 30 ns (ss) after the edge gives thresholds within 0.06 mV of those of `belcap trim`. At ss the two codes about the flip lie within 0.01 mV of the same distance from zero, and the reference keeps the other one.

With a previous decision before every comparison, a sample takes 46 s to 66 s of one core, 56 s on average over samples 1 and 2 at the three corners, and makes 40 to 51 comparisons. This is the user time of `belcap trim` on the headers and netlists of these runs, one sample at a time on each of two cores on 2026-12-25, and it varies by about a quarter with the load of the machine. Run side by side on the same machine, sample 2 at tt took 71.0 s and 69 comparisons when every search bisected its whole span, against 45.1 s and 42 comparisons with the present searches. Sample 1 at ss_cold, which keeps code 31 and so has no search about the flip, took 61.1 s and 58 comparisons against 54.0 s and 51. More than half of the time points of a comparison fall in the previous decision. The 120 samples of the trim rows would take about 110 CPU minutes, against their share of 16 (the front-end description, section Budgets).

Samples 1 and 2 at tt and ff_hot and sample 1 at ss_cold, run again with every step at the time step, give the same codes and every threshold within 0.019 mV of the runs with the previous decision on error control. Both runs of each sample searched to 0.005 mV, and to 0.02 mV at codes 0 and 31. The thresholds at 0.5 V agree to the resolution, and the largest differences are at 0.1 V and 0 V.

## Planted faults

The two planted faults of the trim rows are patches in tests/faults/. Each was applied to a copy of the project at the drawn design, built with `make netlist layout`, and run with `signoff sim signoff/frontend.toml trim --corner C --samples 40 --out build/sim_trim40_C` at the three corners on 2026-12-25, with the seeds 1 to 40 of the clean runs. The tables below come from `belcap offsets` on those runs. Neither fault is an entry of signoff/frontend.toml yet, because a fault must fail a check that passes without it, and both rows already fail on the clean comparator. The clean figures are in the comparator datasheet, section Offset distributions.

The input pfet on the INP side drawn 20 % wider (input_pfet_wider) gives these figures:

| corner | untrimmed mean | half range | 3-sigma coverage | worst trimmed offset |
|---|---|---|---|---|
| tt | 0.62 mV | 8.37 mV | 1.41 | 25.95 mV |
| ss_cold | -5.10 mV | 4.69 mV | 3.11 | 20.24 mV |
| ff_hot | 5.18 mV | 12.22 mV | 1.61 | 41.12 mV |

The wider device moves the mean offset by +2.0 mV at tt, -4.1 mV at ss and +7.1 mV at ff. Its 20 % more current alone would move it by about 0.2 I/gm, which is 15 mV at tt with the gm/I of the pair at 0.5 V common mode (latch headroom table in the comparator datasheet, section Trim). The much smaller shift, which changes sign between the corners, suggests that the drain capacitance the wider device adds to its own integration node cancels most of the extra current. This was not simulated on its own. At tt the shift brings the mean nearer to zero and the coverage falls a little. Even on a comparator that met trim_range with little margin, this fault would therefore fail the row at ss and ff but not surely at tt.

Half of the bit-4 trim capacitor of the xp bank cut from its switches (trim_cap_halved) gives these figures:

| corner | untrimmed mean | half range | step | 3-sigma coverage | worst trimmed offset | samples within 1 mV |
|---|---|---|---|---|---|---|
| tt | not measured | not measured | not measured | not measured | not measured | not measured |
| ss_cold | 0.48 mV | 4.28 mV | 0.276 mV | 2.42 | 11.20 mV | 5 |
| ff_hot | 1.95 mV | 11.28 mV | 0.728 mV | 1.48 | 26.91 mV | 3 |

At tt `belcap trim` stops on samples 25 and 35 with a trim transfer that is not monotonic. On sample 25 the threshold is -0.395 mV at code 13 and -0.020 mV at code 16, where it should fall as the code rises. Both rows are therefore not measured at tt and fail. The halved bit also shifts the threshold at code 16, where the untrimmed offset is read, by 1.5 mV at ss and 3.8 mV at ff, and narrows the half range by 0.6 mV to 1.6 mV. Both rows fail at ss and ff as on the clean comparator, with a larger worst offset and coverage.

The three runs took 22.5 CPU minutes for input_pfet_wider and 24.1 CPU minutes for trim_cap_halved (user and system time, extraction included, each fault on three cores). As fault entries they would add about 23 minutes to the signoff run of .ci/run on 2 cores.

## Comparator with a preamplifier

The second comparator holds the Strong-Arm latch at a fixed input common mode behind a static preamplifier. It is drawn on the schematic in xschem/preamp/comparator.sch, generated with its sub-cells by xschem/preamp/generate.py, and has the ports and the top-level nets lp, lm, xp and xn of the first design, so that the benches and `belcap trim` run on either. It is laid out as a whole on the cells of sections Preamplifier layout and Delay, bias and pump layout (section Comparator layout below). Every figure in this section is a schematic run of 2026-12-25 made with `signoff sim signoff/frontend.toml BENCH --schematic --corner C --at vcmin=V -D comparator_schematic=build/xschem/preamp/comparator.spice -D comparator_layout=""`, with the bench named in the text and V the common modes of its figures (0.5, 0.25, 0.1 and 0 for preamp_sensitivity, 0.5 and 0 for preamp_decision, 0.5 for preamp_power).

A charge pump (cmp_pump) driven from CLKC makes a supply `boost` of 1.70 V at tt, 1.28 V at ss -40 C and 1.60 V at ff 85 C under continuous clocking, held by a 22.4 um by 22.4 um MIM reservoir and clamped by two pfet_01v8_lvt diodes to VDD. These boost figures hold under continuous clocking. Under the conversion timing, where CLKC runs only in periods 4 to 13, the boost of the extracted comparator_preamp settles lower at every corner, and at ss -40 C, with an ideal CLKC and a 50 ns supply ramp, its decisions on 10 mV inputs are wrong in the first four conversions after power-up and right from the fifth. The preamplifier (cmp_preamp) runs from it with a tail of 24/4 in six fingers, a cascode of 24/1, and a pfet_01v8_lvt pair of 32/1 in eight fingers whose well sits on the boost, so that the pair stays in saturation at 0 V and the tail at 0.5 V. The bias (cmp_bias) is a 4/4 pfet diode on the boost whose current is sunk by an nfet_01v8 1/4 mirror referred to VDD through a res_xhigh_po_0p35 of l = 900 um, with a second resistor of l = 300 um for the cascode gate. The tail carries 319 nA at tt, 213 nA at ss and 434 nA at ff. While CLKC is low the preamplifier outputs op and om are shorted and cleared to VSS, the latch inputs gp and gm are isolated from them and held at VSS, and the latch is reset. When CLKC rises the preamplifier integrates from zero, and a delay (cmp_delay, a res_xhigh_po_0p35 of l = 32 um on the gate of a pfet_01v8_lvt 8/1.8) clocks the latch about 18 ns later. CLKC draws a DC current while it passes mid-rail, through the delay resistor and its clear switch, which the reset inverter releases only once CLKC is high. At ss -40 C sky130_fd_sc_hd inverters up to inv_16 do not pull CLKC to the rail against that current, so the latch clock never fires and every decision repeats the last. The cell therefore needs a stiff CLKC source, such as the XSPICE bridge of the benches. The latch has inputs of 16/0.35 in four fingers, cross pfets of the same size, nfets of 6/0.15 and the 5-bit trim banks of the first design on xp and xn. The output latch uses two NOR gates with pfet_01v8_lvt pull-ups (cmp_nor2_lvt).

| figure | tt | ss -40 C | ff 85 C | bench |
|---|---|---|---|---|
| decision at 0.88 mV after 100 mV of the other sign, 0.5 V and 0 V | 21.9 ns | 23.3 ns | 20.7 ns | preamp_decision |
| latch clock after CLKC | 18.0 ns | 17.5 ns | 17.5 ns | preamp_decision |
| untrimmed offset sigma at 0.5 V | 3.06 mV | 3.60 mV | 3.00 mV | preamp_sensitivity |
| shift sigma to 0.25 V, 0.1 V and 0 V | 0.013, 0.014, 0.013 mV | 0.033, 0.035, 0.036 mV | 0.002, 0.032, 0.074 mV | preamp_sensitivity |
| trim step at 0.5 V and 0 V | 0.789, 0.787 mV | 0.651, 0.645 mV | 0.904, 0.942 mV | preamp_decision |
| trim half range at 0.5 V | 12.2 mV | 10.1 mV | 14.0 mV | preamp_decision |
| VDD power at 1 MS/s, 11 decisions a conversion | 4.39 uW | 3.74 uW | 7.06 uW | preamp_power |
| mean boost in conversions | 1.64 V | 1.23 V | 1.46 V | preamp_power |
| largest voltage across two terminals of a device | 1.769 V | 1.339 V | 1.658 V | preamp_power |

The offset and shift sigmas are the weights of the preamp_sensitivity bench (a delvto bisection on one device of each pair, each measured decision after one on -100 mV) times the kit's threshold mismatch of each pair, summed by benches/preamp_offset.py. One bisection step is 7.8 uV, so shifts under about 0.03 mV are at the resolution. Each preamp bench first clocks the pump for 3 us and starts every later transient from the boost it reached, because from the operating point the boost sits near 0.23 V and needs 1 us to 5 us to settle.

Against the targets of the front-end description, section Comparator, the schematic meets the shift (0.074 mV rms at most, against a design target of 0.14 mV), the untrimmed offset (3.6 mV rms at most), the decision time, the trim step (0.94 mV at most) and the 1.8 V rule. It misses three. The power is 4.39 uW at tt, within the 4.5 uW that the description allows where shift or noise need it but above the 3 uW budget, and the trim banks take about 1 uW of it. The trim half range at ss is 10.1 mV against three sigma of 10.8 mV, so trim_range would miss there, as the bank still scales with corner. The shift in a running conversion has terms that the common-mode benches do not hold: at ff the trim step is 4 % larger at 0 V than at 0.5 V, which moves the trimmed threshold of a sample one sigma from the middle code by about 0.14 mV, and the preamplifier gain moves over a conversion as the boost droops while the pump idles for five periods. The section Running conversion measures the shift that follows. Noise and the loads on the inputs are given in the section Noise and loads.

### Noise and loads

The preamp_noise bench refers three parts of the noise to the input at the latch clock. The preamplifier integrates from cleared outputs over the window T from the release of the output short to the latch clock, and its part is the .noise density of a replica of the bias and preamplifier, held at the mean boost and output levels of that window, integrated over 1/(2T). The clear and short switches leave 2kT/C on each output, where C is found from a differential test current into the outputs. The latch input pair adds its own noise over its window. These two parts are divided by the gain that the preamplifier has built up at the latch clock. On the schematic that gain agreed with gm T/C within 0.5 % at every corner, in a first version of the bench that read the gm of the pair in the transient. The replica of the bias and preamplifier is drawn from kit devices in the deck, with the sizes of cmp_bias and cmp_preamp, so that its gm can be read on an extracted comparator too. The table gives the largest figure over 0 V, 0.1 V and 0.5 V common mode, with its parts at 0.5 V (`--at vcmin=0,0.1,0.5`). The noise row allows 0.5 mV.

| corner | vn | preamplifier | reset | latch | gain | T | C |
|---|---|---|---|---|---|---|---|
| tt 27 C | 0.382 mV | 0.319 mV | 0.193 mV | 0.082 mV | 2.88 | 17.7 ns | 26.8 fF |
| ss -40 C | 0.393 mV | 0.306 mV | 0.235 mV | 0.074 mV | 2.04 | 16.9 ns | 28.1 fF |
| ff 85 C | 0.398 mV | 0.336 mV | 0.186 mV | 0.104 mV | 3.20 | 17.3 ns | 27.8 fF |

The common mode changes the noise by less than 6 %, since the latch sees the preamplifier outputs and not the inputs. The reset part is 25 % to 37 % of the noise power. Referred to the input it is the square root of 2kTC divided by gm T, so it grows with the output capacitance, and the outputs carry no capacitance beyond their own and that of the switches. The noise is two to five times the static figure of the first design, which holds its input pair alone (0.071 mV to 0.217 mV on its extracted layout), and stays within the row with about 20 % margin on the schematic. The first design's own figure with every device's noise reaches 1.02 mV at 0 V common mode (comparator datasheet, section Figures).

The bench preamp_noise_counts checks one point (tt, 0.5 V, `--at vcmin=0.5`). It finds the trip point without noise, sets the input one vn above it, adds trnoise sources sized from the three parts (the latch part as drain current noise of one latch input device, gm times its gate noise) and counts 256 decisions. It counted 209 high, a fraction of 0.816, against Phi(1) = 0.841, or 0.846 after the loss of the linear interpolation between trnoise points. The fraction stands for 0.42 mV of effective noise, and two standard errors of 256 counts allow 0.35 mV to 0.52 mV. Noise of twice the figure would give a fraction near 0.69, six standard errors away. The counts check the window and the referral to the input, not the .noise densities.

The load benches follow those of the first design (comparator datasheet, sections Input capacitance, Kickback and Power), with the pump settled first. Because the input pair conducts in both phases, the input capacitance hardly depends on the clock.

| corner | INP, CLKC low, 0 V, 0.5 V, 1.0 V | INP, running clock at 0.5 V | kickback of a decision, common, 0 V and 0.5 V | VDD power | CLKC power | static current |
|---|---|---|---|---|---|---|
| tt 27 C | 44.8, 49.3, 55.9 fF | 47.3 to 48.1 fF | -0.005, 0.079 fC | 4.32 uW | 0.66 uW | 493 nA |
| ss -40 C | 49.7, 57.0, 67.9 fF | 54.2 to 54.8 fF | 0.042, 0.070 fC | 3.69 uW | 0.49 uW | 341 nA |
| ff 85 C | 45.8, 50.1, 56.3 fF | 48.2 to 49.1 fF | -4.23, -0.40 fC | 7.03 uW | 0.82 uW | 2266 nA |

The input capacitance stays within the comparator's 70 fF share at every corner (67.9 fF at ss and 1.0 V), and the .ac and step methods agree within 0.3 %. The differential kickback stays below 0.04 fC, against up to 0.29 fC for the first design, and the common kickback is under 0.1 fC except at ff and 0 V. There a decided comparator also shows 68 fF at 0 V in a running clock against about 45 fF elsewhere, probably because the preamplifier outputs integrate on until CLKC falls and the pair leaves saturation; this was not checked on waveforms. The charge of the evaluation and of the reset does not cancel over a period (0.38 fC net at tt), and at ff 85 C only about 0.6 uA of the 2.27 uA static current is bias and tail, the rest being leakage that was not traced. The VDD power of preamp_comparator_power agrees with preamp_power within 1.6 %. The isolation switches are not in the noise bench; their part is estimated at about 0.07 mV, which would add about 2 % to vn.

Every figure of this section is a schematic run of 2026-12-25, `signoff sim signoff/frontend.toml BENCH --schematic --corner C -D comparator_schematic=build/xschem/preamp/comparator.spice -D comparator_layout="" -D trim_settle_node=xdut.boost` with the bench and common modes named above (preamp_input_capacitance, preamp_kickback and preamp_comparator_power need no --at). One preamp_noise run takes about 200 s of one core, and preamp_noise_counts 20 minutes.

### Running conversion

The preamp_conversion testbench measures the trip point inside a conversion. It drives the comparator with the residue of a conversion of +1/3 V, which halves and changes sign at every step (333.3 mV, -166.7 mV, 83.3 mV and so on), and with the common mode of the top plates, 0.5 V at the first decision, 0.25 V at the second, 0.125 V at the third and 0.1 V from the fourth. CLKC is clocked as in preamp_power, with 11 decisions from the start of period 4 followed by five idle periods, and each residue step comes 45.5 ns after the rising edge of its decision (the front-end description, section Timing). The pump is first clocked for five conversions. Every later transient starts from the boost and the two flying nodes of the pump at the start of a conversion of that run, and one conversion is simulated before the measured one. The trip point is bisected to 7.8 uV at decisions 1, 3, 6 and 11 of the second conversion, and each of them follows a decision on its own residue.

The sample carries +3 mV of delvto on the INP input pfet, about one sigma of the untrimmed offset. It is searched at code 16, at a code four steps away and at the code that nulls decision 1. At the trimmed code the testbench also searches the static trip point at 0.5 V, 0.25 V, 0.125 V and 0.1 V from the same start, on the second clocked decision after one on -100 mV. The preamplifier gain is the differential output at the latch clock for 1 mV either side of each trip point at code 16. The runs were made on 2026-12-25 with

```
signoff sim signoff/frontend.toml preamp_conversion --schematic --corner C -j 1 -D comparator_schematic=build/xschem/preamp/comparator.spice -D comparator_layout="" -D trim_settle_node=xdut.boost
```

| figure | tt | ss -40 C | ff 85 C |
|---|---|---|---|
| trim code, and trim effect at decision 1 | 19, -2.44 mV | 19, -2.13 mV | 19, -2.70 mV |
| trimmed trip point at decision 1 | -0.026 mV | 0.339 mV | -0.415 mV |
| untrimmed shift at decisions 3, 6 and 11 | 0.016, 0.000, 0.023 mV | 0.047, 0.023, 0.047 mV | 0.008, 0.070, 0.023 mV |
| trimmed shift at decisions 3, 6 and 11 | 0.100, 0.143, 0.164 mV | 0.236, 0.248, 0.248 mV | -0.045, 0.090, 0.074 mV |
| static shift at the trimmed code, 0.25 V, 0.125 V and 0.1 V | 0.016, 0.016, 0.016 mV | 0.180, 0.188, 0.188 mV | -0.008, -0.039, -0.055 mV |
| trimmed shift beyond the static one at decisions 3, 6 and 11 | 0.084, 0.127, 0.148 mV | 0.049, 0.061, 0.061 mV | -0.006, 0.145, 0.129 mV |
| preamplifier gain at decision 1, and its change at decisions 3, 6 and 11 | 2.82, +2.0, +4.1, +4.2 % | 1.88, +8.7, +10.3, +9.3 % | 3.09, +0.8, +3.1, +4.2 % |
| boost at decisions 1, 3, 6 and 11 | 1.597, 1.596, 1.635, 1.676 V | 1.224, 1.214, 1.230, 1.248 V | 1.382, 1.397, 1.457, 1.527 V |
| CPU time of the run | 15.8 min | 11.0 min | 14.2 min |

Shifts are against decision 1. The earlier decisions add little. At code 16 the threshold moves by 0.070 mV at most, which bounds the memory of earlier decisions and the common-mode terms of the input pair. The trimmed threshold moves further, because the trim bank is on the latch's integration nodes behind the preamplifier, so its effect at the input is divided by the gain at the latch clock. That gain is lowest at the first decisions. At tt the boost is lowest there, after the idle periods and the sampling, and the gain rises by 4 % as the decisions pump the boost up by 79 mV. At ss the tail has little headroom at 0.5 V with a boost of 1.22 V, so the gain also rises by 8.7 % as the common mode falls, and most of the shift is already in the static search at that boost. At ff the gain rises by 4.2 % as well, but the trim step grows as the common mode falls (the static shift is -0.055 mV at 0.1 V), and the two terms cancel in part. The shift sigmas of the table above (to 0.25 V and 0.1 V, 0.013 and 0.014 mV at tt, 0.033 and 0.035 mV at ss) are taken at code 16 with the boost of continuous clocking, so they hold neither term.

The term is proportional to the trim effect. The largest trimmed shift is 6.7 % of the trim effect at tt, 11.7 % at ss and 3.3 % at ff, so over samples it comes to about 0.21 mV rms at tt, 0.42 mV rms at ss and 0.10 mV rms at ff, against the 0.14 mV rms design target and the 0.45 mV of the cm_shift row. A sample at three sigma would move by 0.6 mV at tt and 1.3 mV at ss. At ss this alone exceeds the 1 mV of offset_trimmed, and at tt it reaches that limit once half a step is added. At tt and ss the preamplifier output at the latch clock predicts 55 % to 90 % of the difference between the trimmed and untrimmed shifts. A trim bank on the top plates, ahead of the preamplifier, does not depend on this gain. The figures come from one sample on the schematic. The front end makes 10 decisions a conversion and leaves CLKC low for six periods, one more than here, so its boost falls further before the first decision.

### Trim over 40 samples

`belcap trim` ran on 40 mismatch samples at each corner on the schematic (`signoff sim signoff/frontend.toml trim --schematic --corner C --samples 40 -j 1 -D comparator_schematic=build/xschem/preamp/comparator.spice -D comparator_layout="" -D trim_settle_node=xdut.boost`, 2026-12-25, seeds 1 to 40 as for the first design). Every comparison follows a decision on 100 mV of the other sign, and the pump is settled by clocking first.

| figure | tt | ss -40 C | ff 85 C |
|---|---|---|---|
| largest trimmed offset (offset_trimmed, at most 1 mV) | 0.45 mV | 12.50 mV, 2 samples above 1 mV | 0.45 mV |
| 3-sigma coverage (trim_range, within -1 to 1) | -0.77, 0.56 | -1.42, 1.08 | -0.63, 0.45 |
| largest shift against 0.5 V (cm_shift, at most 0.45 mV) | 0.10 mV | 12.85 mV, 1 sample above 0.45 mV | 0.275 mV |
| untrimmed offset sigma | 2.71 mV | 4.29 mV | 2.50 mV |
| half range | 9.9 to 15.4 mV | 8.3 to 14.6 mV | 11.7 to 16.8 mV |
| step | 0.64 to 0.99 mV | 0.54 to 0.94 mV | 0.76 to 1.08 mV |
| settled boost | 1.66 to 1.73 V | 1.19 to 1.41 V | 1.57 to 1.62 V |

At tt and ff all three rows are met on the schematic, and the largest residual is half a step. At ss two samples fail. Sample 7 has an untrimmed offset of -18.5 mV (-3.7 mV at tt and -3.0 mV at ff with the same seed), beyond the half range of 9.9 mV, and keeps code 0 with 8.4 mV. Sample 2 settles at code 22 with 0.35 mV at 0.5 V, but its threshold lies 12.5 mV lower at 0.25 V, 0.1 V and 0 V, and the step about its flip is 13.6 mV. Both point at a preamplifier that runs out of headroom at ss -40 C on a low boost (1.26 V and 1.33 V settled), where a small mismatch moves the tail or the pair out of saturation. This was not traced further. The 38 other samples at ss are within 0.45 mV.

A sample took about 104 s of one core on an idle machine and 2 to 3.5 minutes of wall time with eight runs on the machine. The 120 samples of the rows would take about 210 CPU minutes on the schematic, against 110 for the first design and a share of 16 (the front-end description, section Budgets), so the rows can't move to this design in CI until its trim bench is made faster.

These figures are static, at the boost of continuous clocking. The section Running conversion above shows that in a conversion the trimmed threshold moves by a further 0.21 mV rms at tt and 0.42 mV rms at ss.

### First runs on the extracted layout

The layout of the section Comparator layout runs in place of the first design with `-D comparator_layout=build/gds/preamp/comparator.gds`, a copy of comparator_preamp whose top cell is named comparator. The first runs on its extracted netlist, of 2026-12-25, give these figures (preamp_decision `--at vcmin=0.5,0`, and trim with `--samples 2`):

| figure | tt | ss -40 C | ff 85 C |
|---|---|---|---|
| decision at 0.88 mV after 100 mV of the other sign, 0.5 V and 0 V | 26.6 ns | 32.5 ns | 23.6 ns |
| latch clock after CLKC | 21.6 ns | 22.0 ns | 19.8 ns |
| trim step at 0.5 V and 0 V | 1.12, 1.09 mV | 1.01, 0.97 mV | 1.29, 1.22 mV |
| trim half range at 0.5 V | 17.4 mV | 15.7 mV | 20.1 mV |
| trim, samples 1 and 2: trimmed offset, shift | 0.52, 0.075 mV; 0.075, 0.10 mV | 0.05 mV, 0.125 mV; no trip point below 49.6 mV | not run |

The decision stays within 40 ns at every corner. The extracted wiring of op and om (about 30 fF each, from the preamplifier's output trunks and the lanes to the switch band) doubles the preamplifier's output capacitance, from 26.8 fF to 56.4 fF at tt as read by preamp_noise, and roughly halves the gain at the latch clock, to 1.3 at tt and 0.75 at ss. The trim step at the input grows with it and passes 1.1 mV at ff. On sample 2 at ss the extracted comparator never decided positive at code 16 up to 49.6 mV, the same sample whose threshold jumps on the schematic. The ff trim samples were not run.

preamp_noise on the extracted netlist (`--corner tt,ss_cold,ff_hot --at vcmin=0,0.1,0.5`, about 8 minutes of one core a run) gives these figures, the largest over the three common modes, all at 0.5 V:

| corner | vn | preamplifier | reset | latch | gain | C | T |
|---|---|---|---|---|---|---|---|
| tt 27 C | 0.453 mV | 0.295 mV | 0.301 mV | 0.167 mV | 1.27 | 56.4 fF | 21.0 ns |
| ss -40 C | refused, 0.579 mV by hand | 0.282 mV | 0.468 mV | 0.190 mV | 0.72 | 57.3 fF | 20.6 ns |
| ff 85 C | 0.479 mV | 0.319 mV | 0.289 mV | 0.210 mV | 1.44 | 56.9 fF | 19.4 ns |

At ss `belcap post preamp_noise` refuses the run, because the gain at the latch clock is not above 1. The ss figures are the post's own formulas applied by hand to the printed values, without that check, so the noise row misses at ss after extraction. The figures at tt and ff read low: the replica in the deck carries 200 nA a side, while the extracted pair carries 155 nA (gm 3.43 uS against 4.32 uS at tt), and scaling the preamplifier part by the square root of that ratio puts tt at 0.478 mV and ff at 0.499 mV. The lower current comes from the bias diode MB, which the layout draws as two fingers of 2/4 while the tail XMT has fingers of 4/4. In a separate bias run, splitting only MB into two w = 2 devices moves its Vsg from 0.443 V to 0.432 V and the tail from 200 nA to 165 nA. LVS passes, as it merges parallel devices, so the next layout must give MB the finger width of the tail.

### Attempts

The design was reached in two series of attempts from the j4 candidate of the schematic studies (pump, cascoded tail, pair of 32/1 with its well on the boost, output short, clear, isolation and dummies, a latch-clock delay on a pfet_01v8 capacitor, latch cross pfets of 32/0.35 in eight fingers). The attempt netlists are not kept in the project. Only the last attempt of the second series is the drawn schematic.

| attempt | change | tt | ss -40 C | ff 85 C | left because |
|---|---|---|---|---|---|
| 1 | j4 as in the studies, with the project's trim banks and output latch | decision 20.7 ns, 4.68 uW | decision 34.9 ns, step 0.57 mV | decision 16.7 ns, step 1.13 mV, latch clock 13.2 ns | the delay is 1.6 times longer at ss than at ff with the kit's resistor corners, the cmp_nor2 pull-ups take 8.6 ns at ss, the ff step exceeds 1.1 mV |
| 2 | delay on a pfet_01v8_lvt 8/1.8 with l = 32 um, whose inversion charge follows the pfet threshold (delay 18.1, 17.3 and 17.7 ns), cmp_nor2_lvt output latch, cross pfets 16/0.35 in four fingers | 4.28 uW | decision 23.4 ns, half range 13.6 mV | | the bias current follows the boost, so the preamplifier gain rises by 12 % from the first to the eleventh decision of a conversion at tt, about 0.2 mV rms of shift |
| 3 | bias sunk by a mirror referred to VDD (the drawn design) | table above | table above | table above | kept; the gain still moves by 8.2 % at ss |
| 1' | j4 drawn a second time, with the bias and tail as in the studies | latch clock 15.8 ns, decision 20.6 ns | decision 34.6 ns | latch clock 13.3 ns | the same delay and output latch findings as attempt 1; the boost droops 0.12 V over the idle periods and the gain at the first decision falls by 8 % |
| 2' | bias from a VDD reference into an nfet_01v8_lvt diode, delay on a pfet_01v8_lvt 24/1.8 in three fingers | tail 0.19 uA, decision 23.9 ns | decision 31.9 ns | decision 21.3 ns | the tail current fell, so the gain at the latch clock is 1.5 (1.0 at ss), and the delay capacitor draws 350 fC a decision from CLKC |
| 3' | bias 2/4 with a 1.5/4 mirror, delay capacitor 8/1.8 with l = 37 um | decision 25.3 ns, 4.42 uW and 0.60 uW from CLKC | decision 33.5 ns | decision 22.4 ns | the latch with 32/0.35 cross pfets takes 64 % of the power, the ss decision is 33.5 ns |
| 4' | cross pfets 16/0.35 in four fingers, lvt pull-ups in the output latch | 4.01 uW and 0.60 uW from CLKC | decision 28.4 ns | | |
| 5' | delay resistor l = 35 um, reservoir 32 um by 32 um (2 pF) | offset 2.97 mV, shift 0.016 mV, decision 23.5 ns | offset 3.35 mV, shift 0.071 mV, half range 8.1 mV, decision 27.6 ns | offset 3.02 mV, shift 0.074 mV, step 0.96 mV, decision 21.1 ns | meets the shift, but the ss half range (8.1 mV against 10.0 mV of three sigma) and the ss decision are worse than attempt 3 |

Both series agree on the three findings that shaped the design: the kit's resistor corners make an RC delay on a standard-threshold gate capacitor 1.6 times longer at ss than at ff, a pfet_01v8_lvt gate capacitor cancels that, and a bias that follows the boost turns the pump's droop over a conversion into a shift of the threshold between the first and the later decisions. The power target of 3 uW was missed in all eight attempts, between 4.0 and 4.7 uW at tt, because the latch and the trim banks take most of the charge of a decision.

### Preamplifier layout

The preamplifier core (cmp_preamp) is laid out as a cell of its own, and passes the DRC, LVS and extraction checks of the signoff run. Its devices come from Magic's generators (layout/cmp_preamp_devices.tcl), and placement and wiring are done by klayout.db (layout/cmp_preamp.py). `make layout` writes build/gds/cmp_preamp.gds. The cell measures 23.5 um by 25.8 um (606.3 um2).

The input pair is placed at the top in two rows of six units of W = 8 um in two fingers, ordered D A B B A D and D B A A B D, where A is a unit of XMIP and B one of XMIN, so both devices share one centroid in x and in y. The end dummies have gate, source and drain tied to BOOST. As in the first comparator, each row carries its tail, drain and gate buses on met2 between met2 shields on BOOST, the outputs and inputs leave on mirror-image met3 trunks, and the tail reaches both rows on the centre line. The top side of the pair's tap ring is 0.25 um further out than in the first comparator, because at that spacing it coupled 2 % more to INN than to INP.

The tail XMT and the cascode XMCAS are placed side by side below the pair, each in two rows of three fingers of w = 4 um. The upper row of each is flipped, so the gates of both rows join in one met1 plate between them and the sources run straight to the tap ring. XMT shares BOOST with the pair through met1 straps between their rings. XMCAS has its own n-well, whose ring is on middle, 1.4 um from the BOOST wells. LVS compares the units with the schematic's single devices after parallel merging. The cell holds no substrate tap, as it has no ground port, so the level above must enclose it in its substrate ring.

| port | layer | place |
|---|---|---|
| INP, OM | met3 | left trunks of the pair |
| INN, OP | met3 | right trunks of the pair |
| PB | met2 | left edge, from the XMT gate plate |
| PC | met2 | right edge, from the XMCAS gate plate |
| BOOST | met1 | top side of the pair's tap ring |

The extracted wiring capacitance is 137.1 fF in all (`signoff run signoff/frontend.toml --only drawn` of 2026-12-25, figure cmp_preamp.wiring_fF).

| net | wiring capacitance |
|---|---|
| INP, INN | 14.51 fF, 14.58 fF |
| OM, OP | 11.94 fF, 11.99 fF |
| tail | 24.83 fF |
| middle | 23.26 fF |

### Delay, bias and pump layout

The delay (cmp_delay), the bias (cmp_bias) and the pump (cmp_pump) are laid out in the same way as the preamplifier core, each as a cell of its own with a device script and a placement script in layout/, and pass the DRC, LVS and extraction checks of the signoff run. Every resistor is drawn by the generator as straight segments in one guard ring on VSS and joined in series by met1 at alternate ends, so LVS sums the segments to the schematic's length and no bend enters the extracted value.

In cmp_delay the resistor RD is four segments of 8 um at the left. The devices are placed to its right in a band of columns, each an nfet under a flipped pfet with the gates joined between the rows: MCLEAR, the inverter MDP and MDN, and the two inputs of the NOR gate XGATE, which is drawn flat. The gate capacitor MCAP is drawn as two fingers of 4/1.8 above the VDD rail in the same n-well, with source, drain and well on VDD. INB runs on met3 over the band from the NOR input to the gate of MCLEAR.

In cmp_bias one block of 32 segments of 37.5 um holds both resistors, eight in series for RC and 24 for RR, so that every end is a head at the top. The diode MB is drawn as two fingers of 2/4 in its own n-well, ringed on BOOST, and the mirror pair MNR and MNS stands beside it under one nsdm, with the sources tied to the upper side of the resistor ring. PB, ng and PC reach the devices on three met2 lanes across the top heads, so no two cross.

In cmp_pump the reservoir CR is placed at the right, and the flying capacitors CA and CB above the wells at the left. The cross nfets MNA and MNB sit in a p-well tapped to VDD inside a deep n-well of 5.6 um by 4.8 um, whose n-well ring reaches 0.4 um out and 1.03 um in. The ring is tied to VDD as well, so that no junction around the p-well is forward biased while the boost starts from below VDD at power-up. The cross pfets MPA and MPB and the first clamp diode MC1 are placed in an n-well of their own on BOOST to the right, and the clock inverters XI1 to XI3 below. That n-well, the n-well of the inverters and the n-well of MC2, which is on clamp, keep 4.5 um from the deep n-well (KLayout nwell.7). Each pair is cross-coupled in place, with nodea on met2 to the gate of the second device and nodeb on met3 to that of the first, and the two pairs are joined on met4 below the flying capacitors. Other met3 keeps 1.34 um from a capacitor (Magic capm.11) and 1.2 um from its lower plate (KLayout capm.2b). The phases reach the lower plates on met3, and nodea and nodeb the upper plates on met4. The only substrate tap of cmp_pump is the VSS rail of the inverters.

| cell | size | area | wiring capacitance |
|---|---|---|---|
| cmp_delay | 13.2 um by 13.8 um | 181.6 um2 | 22.85 fF |
| cmp_bias | 27.6 um by 48.9 um | 1350.7 um2 | 42.02 fF |
| cmp_pump | 43.1 um by 23.5 um | 1011.9 um2 | 101.81 fF |

| cell | port | layer | place |
|---|---|---|---|
| cmp_delay | VDD, VSS | met1 | rails above and below the band |
| cmp_delay | IN | met1 | first resistor head |
| cmp_delay | INB | met3 | line over the band |
| cmp_delay | OUT | met2 | NOR output lane |
| cmp_bias | BOOST | met1 | ring of MB |
| cmp_bias | VDD | met1 | last RR head, brought out above the ring |
| cmp_bias | VSS | met1 | source tie of MNS |
| cmp_bias | PB, PC | met1 | first and last RC heads |
| cmp_pump | VDD, VSS | met1 | inverter rails |
| cmp_pump | CLK | met2 | gate via of XI1 |
| cmp_pump | BOOST | met1 | ring of the cross pfets' n-well |

The areas and wiring capacitances are the figures CELL.area_um2 and CELL.wiring_fF of `signoff run signoff/frontend.toml --only drawn` of 2026-12-25. Of the wiring, ramp carries 5.69 fF in cmp_delay, PB, ng and PC carry 5.60 fF, 5.24 fF and 3.66 fF in cmp_bias, and in cmp_pump phasea and phaseb carry 9.73 fF and 8.91 fF and nodea and nodeb 9.28 fF and 9.75 fF.

### Comparator layout

The whole comparator is laid out as cell comparator_preamp, and passes the DRC, LVS and extraction checks of the signoff run. layout/comparator_preamp.py reads cmp_preamp, cmp_delay, cmp_bias and cmp_pump from their own GDS files and places them as instances, so the hierarchy is kept, and draws the devices of the top level from Magic's generators (layout/comparator_preamp_devices.tcl). The trim banks and trim inverters are those of the first comparator, imported from layout/comparator.py. `make layout` writes build/gds/comparator_preamp.gds. LVS compares it with build/xschem/comparator_preamp.spice, which `make netlist` derives from the schematic's netlist by renaming its top subcircuit after the cell.

The core is one column on the centre line. From the bottom it holds the trim inverters, the two trim banks, the latch band, the tail, the input pair, the switch band and the preamplifier. The latch band keeps the lanes and crossings of the first comparator and widens for the larger devices. Each cross pfet is one device of four fingers with xp on its outer and middle strips, and each cross nfet of 6/0.15 is drawn as two 3/0.15 devices under the pfet's drain strips. The output latch is drawn flat in the band, as in the first comparator. The input pair has two rows of two units of 8/0.35 in two fingers, ordered D A B D and D B A D, where A is a unit of XMINP and B one of XMINN. Each gate bus reaches as far past the centre as its partner, and the top side of the pair's tap ring is raised 0.25 um as in the preamplifier, because at 3.5 um above the upper row it coupled 9 % more VDD to gm than to gp. The switch band holds the output short, the isolation switches, the dummies, the holds and the clears, with nfets below and pfets above and the gates joined to a CLKC lane and a reset lane between them. Its right half carries op and gp and its left half om and gm, as mirror images. The reset inverter XRESET is placed at the right end of the switch band. The preamplifier is flipped, so that its pair and its OP and OM trunks face the switch band. op and om drop 11.5 um on met3 from those trunks to their lanes in the switch band, and gp and gm run 7.8 um along their lanes and 9.2 um down on met3 to the pair's gate buses.

The pump is turned a quarter so that its VDD rail faces the core, and is placed at the lower left. The bias is mirrored and placed above it, with PB, PC and BOOST at the corner nearest the preamplifier. PB reaches the preamplifier on met3 beside its left edge, and PC on met4 over it. BOOST joins the ring of the pump's boosted well, the ring of the bias diode and the tail ring of the preamplifier on met2. The delay is mirrored and placed right of the preamplifier, so that clkl leaves towards the core. It runs on met4 down the right side and under the band to the latch clock inverter. VDD is carried on a met4 trunk left of the core. A substrate ring on VSS encloses every cell, and the VSS taps of the core, the switch band, the pump, the bias and the delay are tied to it in metal.

| port | layer | place |
|---|---|---|
| INP, INN | met3 | input trunks of the preamplifier |
| CLKC | met3 | right of the switch band, at the delay's IN |
| TRIM[4:0] | met3 | select tracks above the trim inverters |
| OUTP, OUTN | met3 | output lanes of the latch band |
| VDD | met4 | trunk left of the core |
| VSS | met1 | substrate ring |

The cell measures 77.4 um by 96.5 um (7467.6 um2), and its extracted wiring capacitance is 643.8 fF (figures comparator_preamp.area_um2 and comparator_preamp.wiring_fF of `signoff run signoff/frontend.toml --only drawn` of 2026-12-25). LVS matches 202 devices and the 12 ports.

| net | wiring capacitance |
|---|---|
| op, om | 18.55 fF, 18.34 fF |
| gp, gm | 9.97 fF, 9.95 fF |
| xp, xn | 28.79 fF, 28.90 fF |
| lp, lm | 12.06 fF, 12.06 fF |
| INP, INN | 14.69 fF, 14.81 fF |
| OUTP, OUTN | 6.35 fF, 6.37 fF |
| boost | 163.3 fF |

Outside the core the two sides differ, as CLKC runs down the left side to the pump and the reset inverter and the delay sit on the right. Short stubs of VSS and reset on the left give gm and om the crossings that gp and op have on the right. op still carries 0.21 fF (1.1 %) more than om. It couples 0.15 fF more to reset, near the reset inverter, and 0.09 fF more to the preamplifier's tail, which cmp_preamp routes on its op side. The benches of the comparator with a preamplifier have run on the schematic only, not yet on this layout.

## Conclusion

On the first design the offset_trimmed row needs a latch whose input-referred offset does not move with common mode, and the trim_range row needs a trim whose step does not scale with I/gm, such as a trim bank on the top plates. The comparator with a preamplifier meets the first need on its schematic, with a shift of 0.074 mV rms or less over 0 V to 0.5 V. In a running conversion, however, its trimmed threshold follows the preamplifier gain, by about 0.21 mV rms at tt, 0.42 mV rms at ss and 0.10 mV rms at ff, for as long as the trim bank sits behind the preamplifier. Its trim bank is still on the latch's integration nodes and its half range at ss is short of three sigma. On 40 samples of the schematic it meets offset_trimmed, trim_range and cm_shift at tt and ff, and fails them at ss on two samples whose preamplifier runs out of headroom on a low boost. It is laid out and its extracted decision is within 40 ns at every corner, but the wiring of its outputs halves the preamplifier gain, the bias diode drawn in narrower fingers than the tail lowers the tail current by about a fifth, and its extracted noise misses at ss (0.58 mV). Until those are repaired and its trim bench fits the CI budget, the rows are judged on the first design and stay in signoff/pending.
