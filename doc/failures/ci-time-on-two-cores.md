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

## Over the budget again

With the column drawn and extracted into all eight places, the review, stability, low-VPP and repeat benches added, and the prog bench's third attempt on the oxide rows, the CI run of 66594b1 took 39.1 minutes and 274 CPU minutes on 8 cores, against 30 minutes and 180 CPU minutes. The README lists each bench's CPU time from that run. The main bench took 107 CPU minutes for five corners, against 13.1 for one corner alone, because its eight writes a corner run side by side while signoff runs eight jobs, so up to about 40 ngspice processes shared the 8 cores.

What was tried and did not help:
- The trapezoidal rule took 27 to 35 % fewer Newton iterations in the read and write runs, but stopped the read bench at fast, stopped 4 of 16 write runs at typical and sf, and made the sequenced read report "time reversal in Icarus Shim VPI"; every bench is back on gear.
- A relative tolerance of 1e-3 halved the prog bench and moved its figures by under 4 mV at typical, but stopped it at sf, and stopped the repeat bench at slow and fs.
- Fewer DC points a margin sample (26 to 18) did not shorten a sample, which spends 2.2 s parsing and expanding the netlist and 3 s in 447 iterations.

Still to try: fewer side-by-side writes in the main bench (the --workers option), which should bring its CPU time back towards 13 minutes a corner, and stress windows shorter than 10 us, so that the review and repeat benches need not run past 11 us.

