# Offset data

Each file holds the figures that `belcap trim` printed for the 40 mismatch samples of one corner (seeds 1 to 40) of the trim bench on the extracted comparator. The runs were made on 2026-12-25 with

    signoff sim signoff/frontend.toml trim --corner C --samples 40 --out build/sim_trim40_C

for C of tt, ss_cold and ff_hot, and the files were written from them with

    belcap offsets build/sim_trim40_tt/spec build/sim_trim40_ss_cold/spec build/sim_trim40_ff_hot/spec --csv doc/data

Their table is the one of the comparator datasheet, section Offset distributions. The second line of a file lists the samples that the run records in its values.csv, and `belcap offsets` fails on a file that lacks one of them.

`make offsets-plot` draws doc/comparator_offsets.svg from these files.
