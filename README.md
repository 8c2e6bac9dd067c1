# Belcap

Belcap sizes and calibrates low-voltage SAR converters on SKY130 (sky130A) and is proved on one block, the analog front end of a 10-bit, 1 MS/s differential SAR ADC at a 1.0 V supply. The front end holds the sampling switches, the split tri-level capacitive DAC with its drivers and connection switches, and a Strong-Arm comparator with a 5-bit capacitive offset trim. The switching scheme follows "High Energy Efficiency and Linearity Switching Scheme Without Reset Energy for SAR ADC" (Circuits, Systems, and Signal Processing, 2022).

## Where the design stands

The front-end description (doc/frontend.md) gives the front end as it is to be built, and its section Verification lists the rows that sign it off. Only the comparator is drawn so far, in two designs.

| cell | state |
|---|---|
| comparator | drawn as a Strong-Arm latch with a 5-bit trim bank; DRC, LVS, extraction and the decision row pass at the three corners; the noise row misses at 0 V common mode at tt and ff and at 0.1 V at ff (comparator datasheet, section Figures); offset_trimmed and trim_range miss at every corner, because the offset moves with the input common mode (comparator datasheet, section Trim) |
| comparator_preamp, with cmp_preamp, cmp_bias, cmp_pump, cmp_delay | the comparator with a preamplifier, generated on the schematic (xschem/preamp/) and laid out whole from its four laid-out cells; every one passes DRC, LVS and extraction; it meets the common-mode shift on the schematic, and the rows are still judged on the first design (comparator design study, section Comparator with a preamplifier) |
| dac_array, dac_drivers, sample_switch, connect_switch, frontend | not drawn |

Nothing is signed off yet: `signoff run signoff/frontend.toml` ends in SIGNOFF OPEN, and every row that is not met, every cell and planted fault that is not built, stands with its reason in signoff/pending, which .ci/run prints.

| document | contents |
|---|---|
| doc/frontend.md | Belcap front end: the design, its timing, budgets and own rows |
| doc/comparator.md | comparator datasheet |
| doc/comparator_study.md | comparator design study: the first version, the design attempts and the planted-fault trials |
| doc/sizing.md | sizing and energy study of the DAC |
| doc/design_review.rst | the cases of the design reviews, each with the test or run that shows it |

## Set-up

On a machine with the tools below, two commands build and check everything:

    make         # netlists from xschem, layouts from Magic and klayout.db, and the Belcap study, into build/
    make test    # pytest, then signoff run signoff/frontend.toml on what make built

`.ci/run` installs the Python packages, creates ~/.xschem, and calls `make test`. Belcap itself is installed with

    pip install -e .             # or pip install -e ".[test]" for pytest as well

On a fresh clone with an empty HOME, pinned to 2 cores, .ci/run of 2026-12-25 took 111 minutes, with `make test` at 6670 s. Most of it is the trim bench, 40 mismatch samples at each corner at about 80 s of one core each, which overruns its share of 16 CPU minutes (front-end description, section Budgets). The noise bench of 2026-12-26 adds nine runs of 2 to 5 minutes of one core (25 CPU minutes in `signoff sim signoff/frontend.toml noise --corner tt,ss_cold,ff_hot --at vcmin=0,0.1,0.5 -j 4`), against the comparator's share of 12 CPU minutes for all its checks.

## Tools

| tool | use |
|---|---|
| sky130A under PDK_ROOT | models, Magic technology, xschem symbols |
| xschem | schematics and netlists |
| Magic | device generation, extraction |
| KLayout with its Python module ($PYTHON_EXE) | placement and wiring, DRC |
| netgen | LVS |
| ngspice | every simulation |
| signoff | the project's sign-off |
| Python 3.10 or newer with NumPy and pytest | the belcap package and its tests |

`make` stops with a message that names a missing PDK_ROOT, tool or Python package.

## Belcap

| command | use |
|---|---|
| `belcap size [--samples 200] [--sizes 2,4,8] [--json F]` | Ksigma of the MIM from an ngspice Monte Carlo in both kit libraries, the linearity and kT/C bounds, the smallest MIM and the chosen unit |
| `belcap energy [--unit-ff U \| --unit-json F] [--cpt X] [--cpb X]` | average energy of the conventional, monotonic and split tri-level schemes, conversion-only and over whole cycles, with and without parasitics; in C Vref² without a unit |
| `belcap energy --spice [--unit-ff U]` | the same sequences counted in ngspice on an array of kit MIM units, against the model |
| `belcap mismatch [--samples 500] [--sigma 0.01] [--seed 1]` | behavioural Monte Carlo of DNL and INL at sigma0/C of the unit |
| `belcap trim [--header H --netlist N --dir D] [--settle-node NODE]` | trim code of one comparator mismatch sample by bisection, and the residual offset at 0.5 V, 0.25 V, 0.1 V and 0 V common mode, with NODE (a pumped supply) settled by clocking first; the command of the signoff bench trim, which sets the three paths and takes NODE from the variable trim_settle_node |
| `belcap offsets build/sim_trim40_tt/spec ... [--svg F] [--csv FOLDER]` | table of the offset distributions from trim bench runs (`signoff sim ... trim --out`), with histograms in SVG; --csv writes each corner's figures, which belcap offsets reads back |
| `belcap noise [--header H --netlist N --dir D] [--trials 40] [--offset-mv X]` | input-referred noise of the comparator from a noise-free and a noisy transient with a noise current across every device; with --offset-mv, the decisions that come out high that far above the trip point; the command of the signoff benches noise and noise_counts |
| `belcap post preamp_noise` or `belcap post decision` | figures of a signoff bench run, called by the bench in its run folder |

`make` runs the study commands and writes their figures to build/study/. `make offsets-plot` draws doc/comparator_offsets.svg again from the three small tables in doc/data/.

## Sign-off

`signoff run signoff/frontend.toml` judges DRC, LVS and extraction of every drawn cell and every row of the specification on the extracted netlists, at the three corners of the specification. The specification is signoff/frontend.limits.toml, a locked copy that the project never edits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The comparator with a preamplifier is simulated on its schematic by passing it in place of the first design:

    signoff sim signoff/frontend.toml BENCH --schematic --corner tt -D comparator_schematic=build/xschem/preamp/comparator.spice -D comparator_layout="" -D trim_settle_node=xdut.boost

Without --schematic and with `-D comparator_layout=build/gds/preamp/comparator.gds`, a copy of comparator_preamp whose top cell is named comparator, the bench runs on its extracted layout.

## Layout of the repository

| folder | contents |
|---|---|
| belcap/ | the Python package and its `belcap` command |
| xschem/ | schematics and symbols |
| layout/ | Magic device generation and klayout.db placement and wiring |
| benches/ | ngspice decks of the signoff benches |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| tests/ | pytest tests, with inputs in tests/cases/ |
| doc/ | datasheets and reports |
