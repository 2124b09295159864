# CI ran past its time limit on two cores

## Symptom

CI stopped at its 7200 s limit on a two-core machine, inside `signoff run`. On eight cores the same run had taken 63 minutes and 338 CPU minutes.

## Cause

The benches spent their time in three places. The main bench wrote eight words, each in a 14.6 us run from power-up at a relative tolerance of 1e-4, and then read them under d_cosim for 3.9 us, where the XSPICE devices hold the truncation-error tolerance at 1 (35 to 41 minutes a corner). Every read bench run spent 2.1 us in the power-up before its 16 words, and its reads at 1e-4 took 6154 time points. The late-supply bench ran 6.1 us at a truncation-error tolerance of 1. Each time point costs about 60 ms, nearly all of it in the PSP devices, so only fewer time points help.

## Fix

- The main bench writes two bits (row 5 column 2 and row 10 column 5) with 1.5 us pulses instead of eight with 11 us pulses, and reads at the operating point with the default truncation-error tolerance and a relative tolerance of 1e-3. The prog bench still holds the full 10 us pulse at every corner.
- The read, prog and late benches start at the operating point with both supplies on (VPP off for the late bench), since the power-up is the first write run's part. The read bench and the late bench use a relative tolerance of 1e-3.
- The discharge latch's nMOS capacitor, which stopped write runs at a relative tolerance of 1e-3, is a MIM capacitor (write-run-time-step.md).
- Later the main bench went back to eight bits, word r bit r for r = 0 to 7: each bit is written in a run of its own from the operating point, with ideal supply sources, the default truncation-error tolerance and a relative tolerance of 1e-3, and the eight runs go side by side (write-run-time-step.md). The main bench then no longer passes through the power-up.
- The margin bench solves one operating point a run instead of four. A single DC analysis pauses after every point, each column's test current is altered on its own, and the eight trip points are bracketed and halved to 16 nA together. Over 25 runs at every corner, with mismatch, it took 0.375 of the CPU time of the swept deck, and its figures stayed within 0.03 uA of the swept ones.
