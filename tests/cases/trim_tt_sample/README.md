# trim_tt_sample

trim_log.txt is the output of `belcap trim --header H --netlist N --dir D` on the extracted comparator at tt, mismatch sample 2 (seed 2), with the header and netlist that `signoff sim signoff/frontend.toml trim --corner tt --samples 2 -j 2` of 2026-12-25 wrote for that sample, each comparison after a previous decision of the other sign. The tests read it as recorded and derive broken logs from it.
