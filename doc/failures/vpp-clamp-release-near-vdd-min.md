# VPP clamp released close to the lowest VDD

## Symptom

The first vpp_clamp released HOLD at 1.04 V of VDD at sf -40 C (VPP 3.6 V), which leaves almost no room below the 1.08 V minimum supply. Its release delay was also only 0.38 us at typical.

## Cause

The sense device was sized for a trip near 0.9 V at typical, and at sf -40 C the slow nMOS and the strong pMOS pull-up move the trip up by more than 0.1 V. The delay capacitor was charged by too large a current.

## Fix

The sense device and its hysteresis device were widened from 0.6 um to 1 um, and the delay current source was lengthened from 30 um to 80 um. HOLD now releases at 0.84 V at typical, 0.96 V at sf -40 C and 0.74 V at fs 125 C, with delays of 0.95, 0.68 and 1.27 us.
