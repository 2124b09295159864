# VWP lifted above VDD while VPP ramps

## Symptom

In power_up, with VDD still at 0 V, VWP rose to 0.40 V while VPP passed 0.6 V (typical), against the limit of VDD + 0.2 V.

## Cause

Both switch gates rise with VPP, and each is tied to VWP by its 300 fF Miller capacitor. Below about 0.7 V of VPP no switch can conduct, so the charge coupled through the capacitors stays on VWP. The limited-current mirror that raises the switch gates is also dead at that VPP, so the gates jumped when HOLD came up rather than following VPP.

## Fix

HOLD now lifts both switch gates through small pMOS devices of its own, and VWP carries a 2.4 pF MIM capacitor to VDD. The capacitor divides the coupled charge and costs nothing in a read, where VWP equals VDD. The peak is now 0.14 V at typical, 0.17 V at sf -40 C and 0.11 V at fs 125 C, all with VPP ramping to its final value in 10 us. The margin at sf -40 C is small.
