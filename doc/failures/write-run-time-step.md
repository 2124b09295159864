# Write run stopped on its time step

## Symptom

The main bench's write run stopped with "Timestep too small, trouble with node vdd" at times that moved with the corner, the largest time step and the tolerances: where the VPP clamp releases HOLD (about 1 us), where a gate line falls back to VDD after a pulse and the discharge latch ends (13.6 us after the first pulse), and where the delayed WLEN rises (40.8 us at sf). The same deck passed the same edge at another corner or on another time grid, so a full signoff run failed at a corner picked almost at random.

## Cause

Only partly found. ngspice names the first node in its own order that fails the convergence test, which here is always the bench's vdd, so the message does not point at a device. Runs with every node saved showed one real defect: in vpp_clamp the 80 um long current-source pMOS drained into a small node behind the release switch, and while VPP ramped with the switch off its channel charge drove that node to -17 V. The other stops follow slow ramps through logic thresholds and did not go away with a larger iteration limit, a node shunt, a shunt capacitance, trapezoidal or first-order integration, or looser voltage and current tolerances. A truncation-error tolerance of 7 (the default) and a relative tolerance of 1e-3 made them more frequent, both in the write run and in the program bench.

## Fix

- The release switch of vpp_clamp now sits at VPP and the long pMOS drains into the delay capacitor, so no node floats behind it. The HOLD release moves from 0.95 to 1.01 us at typical (benches/blocks/power_up.sp).
- Each word is now written in a run of its own (power-up, then one pulse, with the antifuses of earlier words at R_ON), so a stop costs one word's run rather than the whole write. The runs keep a truncation-error tolerance of 1 and a 20 ns largest step, and main_bench.py runs a word again on 10, 5 and then 2 ns largest steps when it stops on its time step. Any other failure, or a fourth stop, fails the bench. In the CI runs of commits 6edbfd2 and d334eb8 one of the 40 word runs (slow, word 1) needed the third.
- Every bench keeps a relative tolerance of 1e-4. A relative tolerance of 1e-3 with a 100 pA current tolerance halved the read bench's run time at typical, with the same bits, but stopped in the supply ramp at the slow corner, and the program bench stopped at the end of its pulse at typical.
- KLU replaced the default sparse solver for every bench. The read bench at typical gave the same bits and ran 20 % faster, and a margin sample gave the same trip currents in two thirds of the time.
