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

## Third attempt

- The read bench's runs of patterns 0 and 1 read the array alone, with each word line and row select from a kit buffer, so that the decoder's 516 MOS devices stay out of each time point (70 s against 145 s of CPU time for one run at typical); the run with every bit programmed, which gives the supply current, still reads through the macro's pins. In the CI run of 8f04a25 the access time at slow, 1.08 V on the array was 4.32 ns at -40 C and 4.15 ns at 125 C, against 4.14 and 4.11 ns through the macro in the CI run of 66594b1; the access time counts from the word line's rise, and which part of the difference comes from the buffer's rise against the decoder's word-line inverter has not been measured.
- The main bench's writes start STROBE 0.8 us after A, past the longest FIRE delay, which removed the stop at slow where the delay's ramp crossed its inverter with STROBE high, and their first setting lets the step grow to 100 ns on the plateau (write-run-time-step.md). At typical a write then takes about 490 accepted time points, nearly all on the seven pin and discharge edges, and 48 s.
- The planted column fault is caught by program_sense_on, which runs the prog bench at slow alone, instead of program_selected at all five corners.

The CI run of 8f04a25 then took 28.5 minutes and 181.3 CPU minutes; the main bench took 71.3 of them, of which the 22 writes that stopped where the discharge ends and ran again cost about 20 (the corners with 7 and 8 stops took 16.5 and 18.3 CPU minutes, fs with none 10.5). The first write setting now also pauses 50 ns after STROBE falls, which halved those stops over the five corners (write-run-time-step.md). The CI run of a168421, with that pause, still took 30.9 minutes and 193.5 CPU minutes: 12 writes stopped (3 at typical, 6 at slow, 3 at sf) against 22, but the main bench took 70.5 CPU minutes against 71.3, and margin, read, prog and review each took 1 to 3 minutes more than in the run before, on the same decks. The budget is not met after this third attempt; its row stays in signoff/pending.

What was tried and did not help:
- The sequencer's clock made inside the Icarus wrapper (always #10) in place of the kit inverter driven by a sine: the read run took 166 s against 261 s, but the shim printed 21 times "time reversal in Icarus Shim VPI" where ngspice had rejected a step past a clock edge, so its digital state could be ahead of the analog one; the clock stays analog.
- A charge tolerance of 1e-15 or 1e-16 on the writes: at fast no write stopped, but 36 and 59 % more CPU time, and at slow 3 of 8 and 2 of 3 still stopped.

Still to try: stress windows shorter than 10 us, so that the review and repeat benches need not run past 11 us, and one operating point for the eight writes of a corner, whose pins all start low.


## Fourth attempt, with the read-backs

The read-back after each write took the CI run of a5fa0a4 to 42.9 minutes and 236.7 CPU minutes. We profiled the main bench at typical on an idle machine (`signoff sim signoff/finbrak.toml main --corner typical`, 13.6 CPU minutes and 6.3 minutes of wall time):
- The eight writes took about 545 CPU seconds with two stops, and the read run 267 s. The read run alone sets the wall time of a corner once its writes are done.
- A write takes 565 accepted and 197 rejected time points and 4,662 Newton iterations, 536 of them for the operating point. Matrix loading (device evaluation) is 90% of its time, about 10 ms an iteration. The points sit on the events: about 55 each at the A and WLEN edges, 93 at STROBE's rise, 159 at its fall and the discharge, and 145 in the read-back. The plateau takes a point every 100 ns.
- The read run takes 3,185 accepted and 1,414 rejected points for its 16 words, about 135 a word. The clock edges take 4 points every 20 ns, 18% of the points.
- The iteration limit itl4 (5 or 30), vntol 1e-5, abstol 1e-9 and skipping the direct operating-point iteration left the write's iterations within 4% of the default.
- Starting each write at an operating point with A, D, PGM and WLEN already at their levels cut the points by 21% and the CPU time by 12%. It also moved the largest unselected oxide voltage of the run from 2.08 to 1.67 V, because part of the peak comes from the pin edges before the pulse, so it was not kept.
- A margin sample takes 5.1 s: 3.0 s to parse and expand the netlist and 3.0 s for 691 iterations, most of them dynamic gmin stepping at the first point. `optran` with no direct iteration, or with source stepping alone, and itl1 = 15 did not shorten it.

No change found here cuts the CPU time by more than a few percent without removing an event that a row judges. The budget stays unmet, and the row stays in signoff/pending.
