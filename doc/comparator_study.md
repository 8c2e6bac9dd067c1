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

A trim sample takes 8 s to 15 s of one core. This is the user time of single runs on the build machine (tt 8 s to 13 s, ss 13 s to 15 s, ff 8 s to 10 s), and the spread comes from the load of the machine. The 120 samples of the offset_trimmed and trim_range rows took 27 CPU minutes in `signoff sim signoff/frontend.toml trim --corner C --samples 40` at the three corners, with eight runs at a time. In the signoff run of .ci/run on 2 cores on 2026-12-25, made before the end searches were coarsened to their present resolution (the comparator datasheet, section Trim), they added about 21 minutes. The spec check took 1831 s in that run, against 591 s without the trim rows in the run of 2026-12-24.

The time step of each comparison follows the speed of the corner, and the comparison stops once the latch has decided. For sample 2 at tt and ss, a reference run with a fixed 20 ps step and the decision read 16 ns (tt) or 30 ns (ss) after the edge gives thresholds within 0.06 mV of those of `belcap trim`. At ss the two codes about the flip lie within 0.01 mV of the same distance from zero, and the reference keeps the other one.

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

## Conclusion

The offset_trimmed row needs a latch whose input-referred offset does not move with common mode. A preamplifier with a gain of ten or more ahead of the latch would hold the latch at a fixed common mode. The trim_range row needs a trim whose step does not scale with I/gm, such as a trim bank on the top plates. Both rows are left open in signoff/pending.
