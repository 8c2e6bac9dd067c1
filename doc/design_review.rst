Design review table
===================

This table lists the failing cases found in reviews of the design of the Belcap front end, each with its severity, its fix and the test or run that is to show it. Rows 1 to 10 come from the first review of the design, rows 11 to 15 from a second one, and rows 16 to 24 from a review of the changed design after the first comparator was drawn. Row 24 was found by the schematic studies of comparator candidates rather than by that review.

The design is the one described in the front-end description (Belcap front end), and the limits are those of the specification of the 10-bit 1 MS/s SAR front end at 1.0 V. A fix that names a section refers to the front-end description.

The first landing builds only the comparator cell, with its schematic, its layout and two signoff benches. Its noise bench measured the integration window of the comparator in a transient run and integrated the .noise density of a replica of its input pair, biased at the comparator's own voltages in that window, over a bandwidth of 1/(2T) (signoff row noise). The decision bench finds the trip point and applies 0.88 mV of either sign at common modes from 0 V to 0.5 V in 0.1 V steps (signoff row decision). Both rows are met at all three corners on the extracted comparator in the signoff run of 2026-12-24. The trim bench runs belcap trim on 40 mismatch samples at each corner (signoff rows offset_trimmed and trim_range); both rows miss on the drawn comparator. The DAC, the drivers, the switches, the front end, the belcap weights and loop commands, the carry, dnl and inl benches and the crossing runs do not exist yet. A test that does not exist yet is listed as future work.

A serious case breaks a row of the specification or a conversion of a clean design. A minor case stresses devices or leaves a bench short of the operating conditions.

.. list-table:: Failing cases, fixes and tests
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The Vcm device of a driver (nfet_01v8_lvt with its gate at VDD) has 0.5 V of gate drive at 0.5 V of source-to-body bias and is below threshold at ss -40 C (287 MOhm um). A 64-unit group is then still at 1.01 V 60 ns after a move from Vref to Vcm, and VINP 0.70 V, VINN 0.30 V converts to 768 or more instead of 716.
     - serious
     - The gate of the Vcm device is bootstrapped to Vcm + VDD (1.5 V) while the device is on, which gives 2.7 kOhm um at ss -40 C (section Bottom-plate drivers).
     - Not built yet. It will be covered by a driver settling bench at ss -40 C and by the dnl, inl and carry rows at the three corners.
   * - 2
     - With CLKC high for half of the period the comparator has 31.25 ns, while its row allows 40 ns. A comparator at 35 ns passes the row and loses decision 1 near mid-scale (codes 510 to 513), where no carry input reached.
     - serious
     - CLKC is high for 42 ns of the 62.5 ns period. The driver and connection-switch paths are held to time constants of at most 2.0 ns, and 3.5 ns are left for logic and break before make. The carry bench also converts about mid-scale (section Timing).
     - Partly covered. The 40 ns limit itself is covered by the decision bench (signoff row decision). The 42 ns clock and the mid-scale conversions are not built yet. They will be covered by the carry bench (signoff row carry) at ss -40 C with the timing of the SAR model.
   * - 3
     - A trim step on the integration nodes scales with I/gm of the input pair. It is 2.4 to 2.8 times larger at ff 85 C than at ss -40 C and 14 to 25 % larger at 0.1 V than at 0.5 V common mode. With a 1.6 mV step at ff the half range at ss is 9 mV, short of the 15 mV that three sigma of 5 mV needs.
     - serious
     - The untrimmed offset is held to about 3 mV rms with a pair of about 16 times the area of a 4 um by 0.35 um device. The step is at most 2 mV at ff and low common mode, and the trimmed offset is measured at 0.5 V and 0.1 V common mode. A trim bank on the top plates is the fallback (section Comparator).
     - Covered by the offset_trimmed and trim_range rows (bench trim, 40 samples at each corner), which both miss on the drawn comparator: the untrimmed offset is 3.3 to 4.9 mV rms, about half of it from the latch pfets, and the 3-sigma coverage is 1.29 to 2.22 of the half range (comparator datasheet, section Trim). Both rows stay in pending. The planted faults of a 20 % wider input pfet and a halved trim capacitor are written as patches and were run on patched copies (comparator design study, section Planted faults); their fault entries wait until the rows pass on the clean comparator. On the schematic of the comparator with a preamplifier the bank steps by 0.65 mV to 0.94 mV and its half range at ss -40 C is 10.1 mV against three sigma of 10.8 mV (preamp_decision and preamp_sensitivity benches, comparator design study, section Comparator with a preamplifier), so trim_range is expected to stay open until the top-plate bank is built. Over 40 samples on that schematic trim_range is met at tt (coverage 0.77) and ff (0.63) and missed at ss (1.42), where one sample's untrimmed offset of -18.5 mV lies beyond the range (comparator design study, section Trim over 40 samples).
   * - 4
     - A bisection that stops at the flip leaves up to a full step of residual offset. At a 1.6 mV step 38 % of the samples end above 1 mV, and single decisions under 0.5 mV rms of trnoise leave up to 3.5 mV.
     - serious
     - The search and the residual run without trnoise. The residual is measured as a threshold, and the nearer of the two codes about the flip is kept.
     - Covered by belcap trim and its tests, which keep the nearer code for a zero crossing just above and just below a code's threshold and fail a transfer that is not monotonic. Where the untrimmed offset lies within the half range, the residual at 0.5 V is at most 0.41 mV at tt and 0.59 mV at ff. The offset_trimmed row still misses, for the reason of row 12.
   * - 5
     - The first energy figure of the design (13.21 C Vref²) credited returned Vcm charge that the row counts as zero (18.48 C Vref² for the same moves). It also left out the charge that steps 2 to 9 move between the Cm and Cl top plates, which the reset or the next sampling draws back from Vref (63.75 C Vref²). Whole cycles give 82.2 C Vref² ideal, 0.76 pJ at 9.25 fF, and 1.11 to 1.18 pJ with the parasitics of the reference paper.
     - serious
     - One accounting serves belcap energy, its ngspice count and the row. It counts whole cycles and integrates each reference over each clock period, clipped at zero. Cpb is held to 5 % of C and Cpt to 8 % of Ctot (0.92 pJ). The study also reports net figures and looks for a cheaper reset (section Energy accounting).
     - Not built yet. It will be covered by the energy row and by the agreement of belcap energy with ngspice within 10 %.
   * - 6
     - The top-plate parasitic attenuates the DAC steps but not the sampled input. The major-carry codes then sit 4 to 8 LSB from ideal at 25 to 50 fF and 19 LSB at 5 %, so a clean design fails the carry row. Codes predicted from the measured weights would hide an open connection switch.
     - serious
     - Gain and offset are found by conversions at ±15/16 of full scale, and the carries are then compared with the ideal code. The datasheet states the input range of ±Vref/(1 + Cpt/Ctot).
     - Not built yet. It will be covered by the carry row and by the planted fault of an open connection switch, which must fail lvs and the carry row.
   * - 7
     - ngspice loads the kit in 3.4 s and a 125 ns comparator transient takes 0.53 s. With four separate searches a trim sample takes about 29 s, and the 360 samples of the trim rows and their two planted faults need 176 CPU minutes, or 88 minutes on 2 cores.
     - serious
     - One ngspice process runs a sample with the searches inside the deck, in about 8 s, which gives 48 CPU minutes (section Budgets).
     - Covered by the CI wall time. A sample runs in one ngspice process with every search inside it, and each comparison stops once the latch has decided, with a time step that follows the corner; it takes 8 s to 15 s of one core, and the 120 samples of the rows take 27 CPU minutes. A run of .ci/run on a fresh clone, on 2 cores on 2026-12-25, took 27.3 minutes for `make test` (signoff spec check 1549 s). The planted faults on the trim rows are not fault entries yet (row 3). Run on patched copies they took 22.5 and 24.1 CPU minutes, so as entries they would add about 23 minutes to CI on 2 cores and leave it under 60 minutes.
   * - 8
     - With the connection switches open in the reset, the floating top plates reach -0.25 V and 1.25 V at codes 0 and 1023. Junctions are forward biased and the oxide of the sampling switches is stressed.
     - minor
     - The reset keeps the connection switches closed, so the top plates return to the sampled input (section Timing).
     - Not built yet. It will be covered by the peak node voltages of the crossing run.
   * - 9
     - The booster of a sampling switch reaches Vin + VDD, which is 2.0 V at full scale and above the 1.95 V maximum of 01v8 devices.
     - minor
     - The pull-down of the booster is cascoded and the booster takes its reference from the input side. The crossing run reads the peak voltage across each device (section Switches).
     - Not built yet. It will be covered by the crossing run.
   * - 10
     - Decisions 4 to 10 take place at 62 mV down to 1 mV of common mode, below the 0.1 V floor of the first benches. The 0.5 LSB overdrive at the comparator is about 0.88 mV after up to 10 % attenuation, not 0.977 mV.
     - minor
     - The decision and noise rows include 0 V common mode, the comparator threshold is measured against common mode down to 0 V, and the overdrive is 0.88 mV.
     - Partly covered. The 0 V common mode and the 0.88 mV overdrive are covered by the decision bench (signoff row decision) and the 0 V common mode by the noise bench (signoff row noise). The threshold against common mode is not built yet. It will be covered by the dnl bench (signoff row dnl).
   * - 11
     - At -0.25 V differential input the eight Cl groups of the P side stay at Vcm through conversion, reset and sampling. Their select lines do not toggle, so only a leaking boost capacitor holds the Vcm gate at 1.5 V. The device turns off, Cl floats, and step 2 shifts P by nearly Vref/2 instead of Vref/4. After power-up the booster may not have charged at all.
     - serious
     - The rule for the driver design is that each Vcm booster is recharged once a conversion, in period 15, while the top plates float.
     - Not built yet (drivers). A bench will start with the boost capacitors discharged and hold this input. The case is tracked as a pending row of the front end.
   * - 12
     - A trimmed offset that moves with common mode turns into DNL that no row sees. A 2-sigma sample trimmed to +0.7 mV at 0.5 V and -0.7 mV at 0.1 V passes offset_trimmed. The mid-scale transition, decided at 0.5 V, and its neighbours, decided near 0 V, then differ by 1.4 mV, which is 0.7 LSB of DNL. The comparator as now drawn shows the effect (table below).
     - serious
     - DNL is evaluated over all codes with the trimmed threshold of each mismatch sample against common mode, and held to 0.5 LSB. If that misses, the trim moves to the bank on the top plates that section Comparator names as the alternative.
     - Still open and listed. The offset_trimmed row now measures every sample at both common modes and misses: the residual at 0.1 V spreads 3.6 mV to 10.9 mV rms, far more than the trim strength alone explains, because the threshold mismatch of the latch pfets weighs 2 to 4 times more at 0.1 V than at 0.5 V (comparator datasheet, section Trim). The dnl_trimmed_samples row is not built. The trim bench now measures the residual at 0.5 V, 0.25 V, 0.1 V and 0 V after a decision on 100 mV of the other sign, and the own row cm_shift judges the largest shift against 0.5 V; it misses on the first design (pending). On the schematic of the comparator with a preamplifier the shift sigma is 0.074 mV rms or less (preamp_sensitivity bench), and over 40 samples of the trim bench the largest shift is 0.10 mV at tt and 0.275 mV at ff, with one sample at ss that jumps by 12.85 mV. Inside a running conversion its trimmed threshold follows the preamplifier gain, by a further 0.21 mV rms at tt and 0.42 mV rms at ss (preamp_conversion bench, one sample), which the static trim bench does not see (comparator design study, sections Running conversion and Trim over 40 samples).
   * - 13
     - INL, DNL and SNDR leave out the sampling step. Input gate capacitance of the comparator that varies with voltage bends the transfer curve, and 50 fF more at the rails than at mid-rail gives about 1.3 LSB of INL after the endpoint fit. The inl row, built from weights and thresholds, cannot see it, and the carry row sees about 0.8 LSB and passes.
     - serious
     - The charge sampled by the extracted front end is measured at several inputs over the full range, and that curve is added to the code evaluation behind the inl, dnl and sndr rows.
     - Not built yet. It will be covered by the inl, dnl and sndr benches once they include the sampled-charge curve.
   * - 14
     - The first comparison starts on the edge that ends sampling. SAMPLE falls, CONNECT rises and CLKC rises together at the start of period 4, while the boosted gate is still falling from up to 2 V. Kickback that differs between the sides (inputs of 0.875 V and 0.125 V) then leaks charge from the sample, and 4.6 fC is one LSB.
     - serious
     - SAMPLE falls 20 ns before period 4, CONNECT rises after it and CLKC rises at period 4. The 230 ns of sampling that remain are still 9.2 time constants of the sampling switch.
     - Not built yet. The timing lives in the front-end benches and the SAR model, and the case will be covered by those benches.
   * - 15
     - A Strong-Arm comparator integrates over a window T, so white input noise of density S gives a variance of S/(2T). Output noise on a static bias divided by gain gives S/(4RC) instead, and a density integrated up to an arbitrary stop frequency gives whatever that frequency makes it. With T = 5 ns and RC = 20 ns a true 1.0 mV reads 0.35 mV, and the trnoise sized from it hides the error from every transient bench.
     - serious
     - The noise row is judged on the comparator's own decisions, in transients with a noise current across every input, tail and latch device and every reset switch, read where the gain from the input to the latch nodes reaches 100 (comparator datasheet, section Noise bench).
     - Covered by the noise row, by pytest hand calculations of the window integral and of the density of the noise points, and by decision counts under the same noise at tt and 0 V (bench noise_counts).
   * - 16
     - At ss -40 C the sign-off applies the kit's high capacitance, and the unit MIM measures 11.24 fF, 21.6 % above nominal. A whole cycle with the direct reset then takes 0.92 pJ without parasitics and 1.12 pJ at Cpb 5 % and Cpt 8 %, over the 1 pJ of the energy row. The 64-unit group grows to 719 fF, so a 3.4 kOhm driver has a time constant of 2.45 ns, and with the connection switch in series the error at step 2 is 1.4 to 1.9 mV after 17 ns, three to four times a quarter LSB. A sampling switch sized for 25 ns on 1.18 pF reaches 30 ns on 1.44 pF.
     - serious
     - Every budget that scales with capacitance is set at 11.24 fF. The driver path and the connection-switch path each get a time constant of at most 1.5 ns at ss -40 C. The reset is made in two crossed halves of period 14, which brings the whole cycle to 50.60 C Vref² ideal and 0.77 pJ at 11.24 fF with the budgeted parasitics (sections Energy accounting and Timing).
     - Not built yet. It will be covered by the energy, driver_settling, connect_settling and sample_settling rows at ss -40 C. belcap energy models the direct reset only (sizing study, section Energy), so the crossed reset is not yet in the study either.
   * - 17
     - A static preamplifier whose outputs are shorted until the latch's clock edge has built up only 0.06 to 0.36 of its gain when the latch fires, for a time constant of 13 ns. The latch's own noise (0.13 to 0.21 mV) and offset reach the input multiplied by 3 to 17, which breaks the noise row and the offset budget of the trim.
     - serious
     - The short is released while the DAC settles, the preamplifier's time constant is held to about 4 ns at ss -40 C, and noise and offset are judged with the comparator's timing as drawn (section Comparator).
     - Partly built. On the schematic of the comparator with a preamplifier the short is released at the CLKC edge and the latch fires about 18 ns later at every corner (cmp_delay), when the preamplifier has a gain of 2.0 to 3.2. Its decision after 100 mV of the other sign takes 23.3 ns at ss -40 C (preamp_decision bench). The noise with the latch and the reset of the outputs included is 0.382 mV to 0.398 mV, of which the latch gives 0.074 mV to 0.104 mV, and decision counts under trnoise agree at tt (preamp_noise and preamp_noise_counts benches, comparator design study, section Noise and loads). The whole comparator is laid out, and on its extracted netlist the output wiring doubles the capacitance of the preamplifier outputs, so the gain at the latch clock falls to 1.3 at tt and 0.72 at ss, and the noise is 0.453 mV at tt, 0.479 mV at ff and about 0.58 mV at ss, a miss (comparator design study, section First runs on the extracted layout).
   * - 18
     - With both top plates near 0.5 V the connection switch (nfet_01v8_lvt, gate at VDD) does not conduct (1.1 MOhm um at tt, 69 MOhm um at ss). A trim bank on one top-plate net then acts on one sub-array at the first decision and on both at the later ones. A 2.5 mV step measured 4.9 mV at ss after 60 ns, which leaves a trimmed part 2.5 LSB off at mid-scale. A comparator bench with one input capacitor cannot show this.
     - serious
     - A trim bank on the top plates is split between the Cm and Cl nets in proportion to their capacitance (section Comparator).
     - Not built yet. The drawn trim bank sits on the latch's integration nodes. A front-end transient at ss -40 C with TRIM at 0 and 31 will compare the mid-scale threshold with that of the later decisions.
   * - 19
     - The top-plate parasitic budget of 190 fF a side is spent before the switches are counted. A grounded met5 plane over the top-plate pads adds about 70 fF, the comparator's input pair 41 to 43 fF, and a trim bank of 2.6 fF units 81 fF (287 fF if built from unit MIMs).
     - serious
     - met5 stays off the pads unless the extraction shows it within the array's share. Trim capacitors count as DAC capacitance. A ledger gives each cell its share of the 190 fF: array 60 fF, comparator 70 fF, sampling switches 25 fF, connection switch 10 fF, wiring 25 fF (sections Array layout and Budgets).
     - Not built yet. Each cell's extraction will fill its line of the ledger, and the energy row will judge the sum. The input capacitance bench gives the first comparator 52 to 65 fF at tt over 0 V to 1 V with CLKC low, and 71.1 fF at ss -40 C and 1.0 V, just over its 70 fF share (comparator datasheet, section Input capacitance). On the schematic of the comparator with a preamplifier the input capacitance is 44.8 fF to 67.9 fF over 0 V to 1 V and the three corners, the largest at ss -40 C and 1.0 V (preamp_input_capacitance bench, comparator design study, section Noise and loads). The preamplifier core, its bias, pump and delay are laid out and extracted as cells of their own, and the whole comparator is not.
   * - 20
     - Loading the combined kit library takes about 3.9 s of one core, and the first trim bench took 8 s to 15 s a sample. The 360 samples of the trim rows and their two planted faults then need 48 to 72 CPU minutes against the 28 planned, and the whole run 140 to 180 CPU minutes, more than 60 minutes on 2 cores.
     - serious
     - .ci/run is budgeted at 90 minutes on 2 cores, 180 CPU minutes, with a share for every bench and check. An overrun is made good by a faster bench, never by fewer samples, corners or faults (section Budgets).
     - Covered by the CI wall time recorded with each landing. A run of .ci/run on a fresh clone on 2 cores on 2026-12-25 took 27.3 minutes for `make test` (README, section Set-up). The trim rows take about 27 CPU minutes against their share of 16 (row 7), and the two trim faults are not fault entries yet.
   * - 21
     - The top plates do not return to the sampled input after the reset, because the connection switch stops conducting above about 0.45 V. After a full-scale input the Cm top plate ends near 1.25 V and the Cl top plate near 0.77 V.
     - minor
     - The design no longer relies on the return. The energy bench and the crossing run measure what the reset does, with the peak node voltages (section Timing).
     - Not built yet. It will be covered by the energy row and the crossing run.
   * - 22
     - At a shift of 0.21 mV rms, the chance that all 40 samples stay within the 0.45 mV of cm_shift is 27 %.
     - minor
     - The comparator is designed for a shift of about 0.14 mV rms (section Comparator).
     - Covered by the own row cm_shift (bench trim, 40 samples at each corner), which misses on the first design, as the drawn comparator shifts by 5.1 mV rms between 0.5 V and 0.1 V at tt. The comparator with a preamplifier is designed for 0.074 mV rms or less on its schematic, and its 40 samples stay within 0.45 mV at tt and ff, with one sample out at ss (comparator design study, section Trim over 40 samples).
   * - 23
     - Vertical-plate metal capacitors move by +30 % and -29 % over the capacitance corners, while the MIM moves by +21.6 % and -18.7 %. A trim bank built from them changes its step by 7 % against the array (1.18 mV at ss against 1.1 mV).
     - minor
     - The trim capacitors are MIM units, or a ratio that tracks the MIM (section Comparator).
     - Not built yet. The top-plate bank is not drawn. Its step will be given at each corner in the comparator datasheet.
   * - 24
     - Found by the schematic studies of comparator candidates. A bench that reads the first decision after the operating point misses what the latch's reset does to a preamplifier. One candidate showed a shift of 0.28 mV at ff on first decisions and 4.55 mV on later ones, because the reset kicked the preamplifier outputs to -0.41 V. belcap trim starts every comparison from the operating point.
     - serious
     - Every comparison of an offset or trim search follows at least one earlier clocked decision on an input of the other sign (section Comparator).
     - Covered by belcap trim, which makes every comparison of its searches and residuals after a clocked decision on 100 mV of the other sign, and by its tests. The preamp_decision bench times the decision after such a decision at 0 V and 0.5 V. A pumped supply is first settled by clocking, and its settled value starts every later comparison (option --settle-node, comparator datasheet, section Trim).
   * - 25
     - The noise bench held only the input pair. At 0 V common mode, reset kT/C and latch noise reach the input undivided.
     - serious
     - Every device's noise in transients; latch four times larger.
     - Noise row; pending at 0 V, 0.1 V.

Row 12 rests on the trim step of the comparator. On the extracted comparator the trim is 51 % stronger at 0.1 V than at 0.5 V at ss -40 C and 23 % stronger at tt (comparator datasheet, section Trim). The unit is a 1.68 um by 0.15 um nfet_01v8 MOS capacitor with its own switch, and the half range is half the difference of the trip points at codes 0 and 31. The figures below come from the trim_step bench on the comparator schematic (`signoff sim signoff/frontend.toml trim_step --schematic --corner C --at vcmin=0.5,0.1`).

.. list-table:: Trim half range and step on the schematic
   :header-rows: 1

   * - Corner
     - Half range at 0.5 V
     - Half range at 0.1 V
     - Step at 0.5 V
     - Step at 0.1 V
   * - tt 27 C
     - 12.3 mV
     - 14.3 mV
     - 0.79 mV
     - 0.92 mV
   * - ss -40 C
     - 6.6 mV
     - 9.7 mV
     - 0.43 mV
     - 0.63 mV
   * - ff 85 C
     - 18.4 mV
     - 19.9 mV
     - 1.19 mV
     - 1.29 mV

The trim is 48 % stronger at 0.1 V than at 0.5 V common mode at ss -40 C, against the 14 to 25 % that the design assumed. A sample whose offset comes from the threshold mismatch of the pair, and which is trimmed out at 0.5 V, is therefore left with about 0.48 times that offset at 0.1 V. That exceeds 1 mV for every such sample above about 2.1 mV.
