# DAC sizing and energy study

The split tri-level DAC is sized and its energy is counted with the methods of the reference paper, "High Energy Efficiency and Linearity Switching Scheme Without Reset Energy for SAR ADC" (sections 3.3, 3.4 and 3.6), applied to the SKY130 MIM capacitor and to the accounting of the front-end description, section Energy accounting. Every figure below was printed by the command named with it, as `make` runs it (2026-12-24, and 2026-12-25 for the section Unit capacitor), and the outputs stand in build/study/.

## Unit capacitor

The kit ships two model libraries with sky130_fd_pr__cap_mim_m3_1, the combined library (libs.tech/combined/sky130.lib.spice) and the ngspice library (libs.tech/ngspice/sky130.lib.spice), and their MIM mismatch differs about sixfold. The unit is designed to the combined library, because the sign-off simulates it. `belcap size` runs the ngspice library by the same method, sizes and seeds and prints its figures beside those of the design.

`belcap size` finds the matching of the MIM by a Monte Carlo run in ngspice on the tt_mm section of each library, with mismatch on and process variation off. One ngspice process for each library holds 40 capacitors of each size and redraws them five times with fixed seeds (1001 to 1005), so each size has 200 samples. The capacitance of each sample is read from an .ac analysis at 1 MHz.

| size | nominal, combined | sigma(dC/C), combined | nominal, ngspice | sigma(dC/C), ngspice |
|---|---|---|---|---|
| 2 x 2 um | 9.245 fF | 0.202 % | 9.302 fF | 1.303 % |
| 4 x 4 um | 34.445 fF | 0.115 % | 34.622 fF | 0.661 % |
| 8 x 8 um | 132.845 fF | 0.054 % | 133.262 fF | 0.324 % |

The nominal values of each library are fitted to C = Kc (W + dW)(L + dW). Ksigma is sigma(dC/C) times the square root of that effective area, averaged over the sizes.

| figure | combined | ngspice |
|---|---|---|
| Kc | 2.000 fF/um² | 2.003 fF/um² |
| dW | 0.150 um | 0.157 um |
| Ksigma | 0.449 % um | 2.734 % um |
| standard error of Ksigma | 0.013 % um | 0.079 % um |
| fitted exponent of sigma against area | -0.497 | -0.523 |

In the combined library Ksigma is 4.4 % below the 0.47 % um of the model's own mismatch formula. The ngspice library's model scales its mismatch of 2.8 % um with (W - 0.025 um)(L - 0.025 um) while its nominal capacitance carries a perimeter term. On the fitted areas its formula therefore gives 3.06 % um at 2 x 2 um and 2.86 % um at 8 x 8 um, 2.95 % um on average, and the run lies 7 % (2.7 standard errors) below that.

The linearity bound holds three sigma of the DNL at the worst transition within 0.5 LSB. Each side divides by its own total, so at mid-scale (codes 511 and 512) the whole Cm of one side is traded against the Cl of the same side, and the code width carries the mismatch of 2^(N-2) = 256 units. The behavioural Monte Carlo (section Mismatch) finds its largest DNL spread there, 0.159 LSB at a unit sigma0/C of 1 %, close to the 16 sigma0 of 256 units. The 127 units traded at the 1/8 transitions would give a bound half as large. With sigma(dC/C) = Ksigma (Kc/C)^½ of the unit, the bound is C of at least 36 × 2^(N-2) Ksigma² Kc.

| bound | combined | ngspice | rule |
|---|---|---|---|
| linearity | 0.372 fF | 13.802 fF | three sigma of the mid-scale DNL within 0.5 LSB, C of at least 36 × 2^(N-2) Ksigma² Kc |
| kT/C | 0.122 fF | 0.122 fF | 2kT/C of the 256 units of a side below LSB²/12 at 85 C, LSB = 2 Vref/1024 |
| smallest MIM | 9.245 fF | 9.302 fF | 2.0 um by 2.0 um, the smallest square that Magic's generator draws, capacitance from the library's model |
| largest | smallest MIM | linearity | |

The unit is 9.245 fF and is set by the smallest MIM under the combined library, 25 times above its linearity bound. Three sigma of the mid-scale DNL is then 0.100 LSB. Under the ngspice library the linearity bound of 13.802 fF would set the unit instead, and the 9.245 fF unit gives a three-sigma mid-scale DNL of 0.611 LSB, 22 % over the 0.5 LSB limit.

The reference paper gives 17.44 fF and 5.21 fF for the two bounds. Its analysis neglects the mismatch of the side totals, and read with the 127 units of the 1/8 transitions its linearity bound implies a product Ksigma² Kc of about 3.8e-3 fF. That is 4.4 % um at 2 fF/um², about ten times the Ksigma of the combined library and 1.6 times that of the ngspice library. Its own kT/C relation with a 1 V swing at 300 K gives 52.1 fF for the whole array, exactly ten times its stated figure, which the text does not explain. The two bounds are therefore compared only, and neither sets the unit.

## Energy

`belcap energy --unit-json build/study/size.json` runs one conversion engine over one mid-code input of each of the 1024 codes. A scheme is a table of moves, so the conventional, monotonic and split tri-level schemes differ only in their tables. Conversion-only figures count the charge drawn from Vref in the comparison periods, as the reference paper does. Whole-cycle figures integrate each reference over each clock period, count a period in which a reference takes charge back as zero, and include the reset with the connection switches closed. Net figures credit returned charge. Parasitics are Cpt of Ctot at the joined top plates and Cpb of C at every bottom plate.

| scheme, parasitics | conversion from Vref | whole cycle | whole cycle at 9.245 fF |
|---|---|---|---|
| conventional, none | 1363.3 C Vref² | 1363.3 C Vref² | 12.60 pJ |
| conventional, Cpt 10 %, Cpb 15 % | 1732.3 C Vref² | 1732.3 C Vref² | 16.01 pJ |
| monotonic, none | 255.5 C Vref² | 255.5 C Vref² | 2.36 pJ |
| monotonic, Cpt 10 %, Cpb 15 % | 232.3 C Vref² | 355.4 C Vref² | 3.29 pJ |
| split, none | 10.54 C Vref² | 82.23 C Vref² | 0.760 pJ |
| split, Cpt 10 %, Cpb 15 % | 13.41 C Vref² | 120.89 C Vref² | 1.118 pJ |
| split, Cpt 8 %, Cpb 5 % | 11.73 C Vref² | 99.90 C Vref² | 0.924 pJ |

The whole cycle of the split scheme without parasitics is 10.54 C Vref² from Vref and 7.94 C Vref² from Vcm in the comparison periods, and 63.75 C Vref² in the reset. The reset draws back the charge that steps 2 to 9 moved between the Cm and Cl top plates through the connection switch. The reference paper counts no reset energy because it opens the connection switches for the reset, and the same charge is then drawn in the next sampling instead. With returned charge credited, the split scheme draws 13.21 C Vref² in the comparison periods and 45.08 C Vref² over the cycle.

The literature figures agree within 0.2 % without parasitics (1365.3, 255.5 and 10.54 C Vref²). The conventional figure of the engine, 1363.33 C Vref², is the closed form sum of 2^(11-2i)(2^i - 1), while 1365.3 is 2^12/3, the same sum without its last term. With Cpt 10 % and Cpb 15 % the split scheme draws 13.41 C Vref² from Vref in the conversion against the paper's 15.11 (-11 %). Cpt adds 0.49 and Cpb 2.38 C Vref², because Cpb draws from Vref only when a Cl unit rises from Vcm to Vref. The paper's equations for the parasitic case are not in the text that the project holds, so the source of its 4.57 C Vref² increase was not found.

The engine converts 1024 codes of the three schemes in 45 ms (best of five, `belcap energy --benchmark`).

## Mismatch

`belcap mismatch` draws 500 arrays with a unit sigma0/C of 1 % (fixed seed 1), the error of each group with a variance proportional to its weight, and finds every transition of each array exactly from the thresholds of its decisions. INL uses an endpoint fit.

| figure | split | monotonic | monotonic over split |
|---|---|---|---|
| RMS DNL over codes, mean of samples | 0.025 LSB | 0.026 LSB | 1.02 |
| RMS INL over codes, mean of samples | 0.077 LSB | 0.119 LSB | 1.56 |
| spread of DNL over samples at the worst code | 0.159 LSB (code 511) | 0.159 LSB (code 511) | 1.00 |
| spread of INL over samples at the worst code | 0.112 LSB (code 768) | 0.161 LSB (code 551) | 1.43 |

The reference paper gives 0.152 LSB of DNL and 0.161 LSB of INL for the split scheme and a factor of √2 over the monotonic scheme. Its figures read as the spread at the worst code rather than an RMS over codes, and the DNL spread at the worst code, 0.159 LSB, agrees within 5 %. The INL spread is 0.112 LSB, 30 % below the paper's figure. The factor of √2 holds for the INL spread (1.43) but not for the DNL (1.00). Each side divides by its own total, so after step 2 the mid-scale transition of the split scheme depends on Cm against Cl of one side, a spread of 16 sigma0, the same as in the monotonic scheme. The paper's analysis neglects that mismatch of the totals.

With the 64-unit Cm group of the P side drawn as 60 units, the DNL is -4.05 LSB at code 128 and -3.05 LSB at codes 384 and 640. Step 2 moves the whole Cm, so the same fault also gives +4.08 LSB at code 511.

## Energy in ngspice

`belcap energy --spice` writes the switching sequence of each scheme, taken from the engine's states period by period, as ngspice stimulus on an array of units. The unit (benches/dac_unit.sp) is one sky130_fd_pr__cap_mim_m3_1 of 2.0 um by 2.0 um, 9.245 fF in the kit model, with Cpb at its bottom plate and its share of Cpt at its top plate, and a group of weight w is w instances of it. Each bottom plate reaches Vref, Vcm and Gnd through three switches of 50 Ohm, break before make. The run uses backward Euler integration, so that the sum of each source current times its time step is exactly the charge moved, and each reference's charge is summed per clock period and clipped at zero by the same code as the model. The run converts 32 codes (0 to 1023 in steps of 33) at mid-code inputs, and the model is run on the same codes.

| scheme, parasitics | whole cycle, model | whole cycle, ngspice | difference |
|---|---|---|---|
| conventional, none | 1358.02 C Vref² | 1358.03 C Vref² | 0.000 % |
| conventional, Cpt 10 %, Cpb 15 % | 1727.47 C Vref² | 1727.47 C Vref² | 0.000 % |
| monotonic, none | 252.84 C Vref² | 252.85 C Vref² | -0.001 % |
| monotonic, Cpt 10 %, Cpb 15 % | 352.96 C Vref² | 352.97 C Vref² | -0.001 % |
| split, none | 81.886 C Vref² | 81.889 C Vref² | -0.004 % |
| split, Cpt 10 %, Cpb 15 % | 120.576 C Vref² | 120.579 C Vref² | -0.003 % |

Every scheme agrees within the 10 % acceptance, and the conversion-only figures agree as closely. The top plates of the ngspice run stay within 0.3 uV of the engine's at the end of every phase. Both sides of this comparison are linear capacitors with ideal switches, so it shows that the stimulus replays the engine's sequence and that the accounting is the same, and it tests no device effect. The comparison on the extracted DAC, with its own parasitics, waits for the DAC layout.

## Comparisons kept as expected failures

Six comparisons with the literature are kept in the tests as expected failures, so that each difference stays visible: the conventional energy against 1365.3 C Vref², the split energy with parasitics against 15.11 C Vref², the RMS DNL and INL of the split scheme against 0.152 and 0.161 LSB, and the two ratios of the monotonic to the split scheme against √2. The reasons are those given above.
