# WLEN delay capacitor stopped the simulator

## Symptom

The main bench's write run stopped with "Timestep too small, trouble with node vdd" at the typical, slow and sf corners, each time about 185 to 220 ns after WLEN rose for the third to fifth pulse. The program bench had passed the same edge once.

## Cause

The WLEN delay in row_decoder charged the gate of a 12 um by 12 um sg13_lv pMOS whose source, drain and body sat on VDD. Its capacitance collapses as the gate leaves inversion, right where the sense inverter switches, and that charge step sat directly on the VDD node.

## Fix

The delay now charges a 16.5 um square MIM capacitor (cap_cmim, about 420 fF) to VSS through an 830 kOhm rppd, which gives the same RC product with a linear capacitor.
