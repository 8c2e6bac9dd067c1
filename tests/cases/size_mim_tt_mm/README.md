ngspice_log.txt is the ngspice output of the mismatch deck that `belcap size` generates with its defaults (200 samples at 2x2, 4x4 and 8x8 um in five draws, first seed 1000) on the combined model library of sky130A, libs.tech/combined/sky130.lib.spice. A rerun with ngspice 45 on 2026-12-25 printed the same capacitances.
