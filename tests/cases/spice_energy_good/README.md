ngspice_log.txt and record.txt are the output of the deck that `belcap energy --spice` writes for one conversion of the 3-bit split array without parasitics (VINP 0.65 V, VINN 0.35 V, code 5), recorded on sky130A. The tests derive their broken runs from copies of these two files.
