ngspice_log.txt is the ngspice 45 output of the mismatch deck that `belcap size` generates with its defaults (200 samples at 2x2, 4x4 and 8x8 um in five draws, first seed 1000) on the ngspice model library of sky130A, libs.tech/ngspice/sky130.lib.spice. It is the ngspice.log of the run of 2026-12-25, `python3 -m belcap.cli size` on this kit. The tests read it as recorded and derive broken logs from it.
