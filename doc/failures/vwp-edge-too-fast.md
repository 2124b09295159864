# VWP edge too fast

## Symptom

The first gate supply pulled the VPP switch gate down through a 104 kOhm rppd and relied on the gate capacitance alone to slow the edge. VWP rose from VDD to VPP in 1.9 ns and fell back in 6 to 13 ns (program_path, typical), against the 20 ns minimum.

## Cause

The 40 um pMOS switch carries far more current than the VWP load needs once its gate is a few tens of millivolts past threshold, so VWP completes its swing while the gate barely moves. The switch's own gate-drain capacitance is too small to hold the gate on a plateau with that resistor.

## Fix

We added a 300 fF MIM capacitor from VWP to each switch gate. The gate now sits on a Miller plateau while VWP moves, and the slope is the gate current over 300 fF. The pMOS gate is pulled down through a 225 kOhm rppd, and the nMOS gate is raised by a 10 uA pMOS mirror from an rppd reference, because the voltage across a resistor at the nMOS plateau would swing with VDD and VPP. After the fix, program_path gives 47 ns rise and 62 ns fall at typical.
