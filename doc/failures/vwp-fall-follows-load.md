# VWP fall follows the load

## Symptom

With the Miller capacitors in place, the fall of VWP after a pulse took 62 ns with 5 uA drawn from the gate line but only 20 ns with 100 uA drawn (program_path, typical). A larger rupture current at the fast corner would shorten it further.

## Cause

The pMOS switch gate was returned to VPP at full strength when FIRE fell. VWP then floated on its own capacitance, and the load discharged it before the nMOS gate, still climbing towards its plateau, could take control.

## Fix

The pMOS gate is now also released by a limited current, from the same mirror as the nMOS gate and twice as large. Under a heavy load the pMOS holds VWP to the faster slope through its own Miller capacitor. Under a light load the pMOS lets go ahead of the nMOS, so the nMOS sets the slope and the two switches never conduct together. The fall is now 62 ns at 5 uA and 64 ns at 100 uA at typical.
