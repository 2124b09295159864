# Bitline pull-up leaks above VDD

## Symptom

At ff 125 C, 1.32 V, the column driver drew 1.1 uA from a bitline held at VDD + 0.2 V with both PD and PU low (program_path). A leak of that size on a bitline is a third of the 3.6 uA sense trip.

## Cause

The pull-up was a thin-oxide pMOS with its gate at VDD. With the bitline above VDD, the bitline end acts as the source and the device sees 0.2 V of gate drive, which is enough near its low threshold at fast 125 C.

## Fix

The pull-up is now a thick-oxide pMOS (2 um, 0.45 um), whose higher threshold keeps it off at 0.2 V of reverse drive. It is only needed to hold inhibited bitlines at VDD, so its lower drive costs nothing.
