# Write run stopped on its time step

## Symptom

The main bench's write run stopped with "Timestep too small, trouble with node vdd" at times that moved with the corner, the largest time step and the tolerances: where the VPP clamp releases HOLD (about 1 us), where a gate line falls back to VDD after a pulse and the discharge latch ends (about 190 ns after STROBE falls), and where the delayed WLEN rises. The same deck passed the same edge at another corner or on another time grid, so a full signoff run failed at a corner picked almost at random. With a relative tolerance of 1e-3 the stop at the end of the discharge came after nearly every pulse.

## Cause

ngspice names the first node in its own order that fails the convergence test, which here is always the bench's vdd, so the message does not point at a device. Runs with every node saved showed three defects:

- In vpp_clamp the 80 um long current-source pMOS drained into a small node behind the release switch, and while VPP ramped with the switch off its channel charge drove that node to -17 V.
- The discharge latch in row_decoder timed its ramp on an 8 um by 8 um nMOS capacitor. At the stop the ramp sat at 0.58 V, where that capacitor leaves inversion and the sense inverter switches, and the step had grown to 4.7 ns. This is the same fault as the WLEN delay's (wlen-delay-mos-capacitor.md).
- The supply ramp of a run from zero, which a truncation-error tolerance of 7 did not pass at slow and sf.

## Fix

- The release switch of vpp_clamp sits at VPP and the long pMOS drains into the delay capacitor, so no node floats behind it. The HOLD release moved from 0.95 to 1.01 us at typical (benches/blocks/power_up.sp).
- The discharge ramp charges a 16.5 um square MIM capacitor through 160 kOhm of rppd. The discharge lasts 54 ns at typical (benches/blocks/decoder.sp, dis_delay), against 43 to 51 ns with the nMOS capacitor. With it, the write of row 5 at typical that had stopped at 2.29 us ran through with a relative tolerance of 1e-3, in 1139 time points against 1800 at 1e-4. Other write runs at 1e-3 still stopped (at typical, slow and sf, in 6 of 12 runs), so the write runs keep 1e-4.
- Each bit is written in a run of its own, at a truncation-error tolerance of 1 and a relative tolerance of 1e-4. The first starts from zero and ramps both supplies, and the others start at the operating point. When a run stops on its time step (or its operating point fails, as it did once at slow), main_bench.py runs it again from zero, and then with 10 and 5 ns largest steps. Any other failure, or a fourth stop, fails the bench.
- The read runs and the read bench start at the operating point, where no supply ramp is to be passed.
