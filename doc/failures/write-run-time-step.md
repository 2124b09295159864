# Write run stopped on its time step

## Symptom

The main bench's write run stopped with "Timestep too small, trouble with node vdd" at times that moved with the corner, the largest time step and the tolerances: where the VPP clamp releases HOLD (about 1 us), where a gate line falls back to VDD after a pulse and the discharge latch ends (about 190 ns after STROBE falls), and where the delayed WLEN rises. The same deck passed the same edge at another corner or on another time grid, so a full signoff run failed at a corner picked almost at random. With a relative tolerance of 1e-3 the stop at the end of the discharge came after nearly every pulse.

## Cause

ngspice names the first node in its own order that fails the Newton convergence test. Here that was always the bench's vdd, the first node of the deck; with VDD and VPP from ideal sources it became iref and then the pin buffers' inner nodes, the next nodes in the deck, so the message does not point at a device. Runs with every node saved showed three circuit defects:

- In vpp_clamp the 80 um long current-source pMOS drained into a small node behind the release switch, and while VPP ramped with the switch off its channel charge drove that node to -17 V.
- The discharge latch in row_decoder timed its ramp on an 8 um by 8 um nMOS capacitor. At the stop the ramp sat at 0.58 V, where that capacitor leaves inversion and the sense inverter switches, and the step had grown to 4.7 ns. This is the same fault as the WLEN delay's (wlen-delay-mos-capacitor.md).
- The supply ramp of a run from zero, which a truncation-error tolerance of 7 did not pass at slow and sf.

With those mended, a write run from the operating point (row 10, column 5) still stopped at a relative tolerance of 1e-3 and the default truncation-error tolerance of 7: without shunts at the WLEN delay's ramp (fast, 0.45 us), where VWP rises through the VWPHI threshold (sf, 0.70 us) and where VWP falls back after the pulse (typical 2.30 us, slow 2.27 us); with 1 TOhm shunts on every node, at typical, slow, sf and fast where VWP falls back (2.22 to 2.27 us, 0.12 to 0.17 us after STROBE fell). The source resistance of the bench's supplies decided whether a run passed (one run each, with the shunts):

| VDD source | VPP source | result |
|---|---|---|
| 0.5 Ohm | 2 Ohm | stopped at typical, slow, sf and fast |
| 0.5 Ohm and 1 nF to ground | 2 Ohm | stopped at typical and slow |
| 0.1 Ohm | 2 Ohm | stopped at typical and slow |
| 0.05 Ohm | 2 Ohm | passed at typical, stopped at slow |
| 1 mOhm | 2 Ohm | passed at all five corners |
| ideal | 2 Ohm | passed at sf, stopped at slow, "trouble with node vpp" |
| ideal | ideal | passed at typical, slow and fast |

Raising the Newton iteration limit (itl4 = 100) gave exactly the same iteration count and stop, so the failing steps did not run out of iterations. 1 TOhm shunts on every node (rshunt) removed the singular-matrix warnings that some stops had shown on PSP internal nodes, but not the stops. Sparse 1.3 in place of KLU, trapezoidal integration, backward Euler, gmin 1e-10 and 1e-11 and looser vntol and abstol all stopped as well. Why the Newton test fails at a supply node behind a resistance, and only where VWP falls, has not been found.

From zero, with ideal supplies, the runs still stopped in the first 50 ns of a 100 ns supply ramp at slow, sf and typical, and at slow with a 500 ns ramp. With ideal supplies, the write of each of the eight bits from the operating point still stopped where VWP falls back in 2 of 8 runs at typical and 5 of 8 at slow and sf (20 ns largest step).

## Fix

- The release switch of vpp_clamp sits at VPP and the long pMOS drains into the delay capacitor, so no node floats behind it. The HOLD release moved from 0.95 to 1.01 us at typical (benches/blocks/power_up.sp).
- The discharge ramp charges a 16.5 um square MIM capacitor through 160 kOhm of rppd. The discharge lasts 54 ns at typical (benches/blocks/decoder.sp, dis_delay), against 43 to 51 ns with the nMOS capacitor.
- The main bench's write runs take VDD and VPP from ideal sources and start at the operating point, at the default truncation-error tolerance, a relative tolerance of 1e-3 and 1 TOhm shunts. A write run from the operating point then takes about 4100 Newton iterations, against 11171 for the same run with the earlier settings (0.5 and 2 Ohm, a relative tolerance of 1e-4 and a truncation-error tolerance of 1). The prog bench, which measures the stress, and the read benches keep the 0.5 and 2 Ohm sources.
- Stopped runs passed on another time grid: of seven that had stopped (two at typical, three at slow, two at sf), six passed with a 7 ns largest step, and a run that passed with 7 ns stopped with 5 ns. A truncation-error tolerance of 1 did not help (one slow run stopped with it as well). So main_bench.py runs a stopped write again with 7, 13 and 4 ns largest steps, and last at a truncation-error tolerance of 1 and a relative tolerance of 1e-4. Any other failure, or a fifth stop, fails the bench.
- The main bench no longer ramps the supplies up from zero. The macro's power-up is simulated only by the block bench benches/blocks/power_up.sp and, at the macro level, is listed in signoff/pending (power_up_macro).

## Later: the ARM delay and the discharge's end

Once the FIRE delay followed ARM (up to 485 ns after WLEN), STROBE rose 0.3 us after WLEN and was already high when the delay's ramp crossed its sense inverter. At slow every write then stopped at 0.6205 us, on every largest step tried. STROBE now rises 0.8 us after A (0.6 us after WLEN), past the longest delay, so the pulse starts on the delay's end as in the datasheet's sequence, and that stop is gone. The first write setting now lets the step grow to 100 ns on the pulse's plateau, where a 7 ns limit had spent about half of a run's time points.

The stop where the discharge ends remains. Runs of the eight writes at slow from a copy of the typical run's decks, with the slow corner's libraries and the first setting only (no retries), on commit 8f04a25's netlists:

| run | writes stopped | where |
|---|---|---|
| as built | 4 of 8 | 2.590 to 2.656 us |
| every rppd an ideal resistor of its nominal value | 5 of 8 | 2.645 to 2.653 us |
| every cap_cmim an ideal capacitor of its nominal value | 6 of 8 | 2.409 to 2.655 us |

So neither kit model is the cause. With every node saved, the stopped write of bit 0 (2.64724 us, 0.25 us after STROBE fell) had its last step at 6.8 ns while the discharge ramp crossed its sense inverter (0.69 to 0.56 V over the last three points) and the gate supply's switch gates were still rising after VWP fell (ngate 2.18 to 2.38 V, pgate 2.92 to 2.99 V). Of the options tried on that write alone, an iteration limit of 100 stopped at the same time and node, first-order integration stopped at 2.6505 us, and a charge tolerance of 1e-17 passed (72 s against 45 s). The node that ngspice names is always one of the deck's first (vdd, iref, pgm, xbufpgm.net1): its node test returns at the first node, in matrix order, that moved by more than its tolerance, so every node moved, which points at the whole Newton step rather than at one node. The cause has not been found; the bench still runs a stopped write again on the next setting.

A time point 50 ns after STROBE falls changes the grid through the discharge's end. With the first setting alone, the eight writes at each corner, run once with and once without a pause (stop when time = 2.45u, then resume) on the same decks, stopped as follows:

| corner | without the pause | with the pause |
|---|---|---|
| typical | 1 of 8 | 2 of 8 |
| slow | 4 of 8 | 3 of 8 |
| fast | 5 of 8 (all at 2.5225 us) | 0 of 8 |
| sf | 4 of 8 | 2 of 8 |
| fs | 0 of 8 | 0 of 8 |

The CPU time of the 40 runs was 1887 s with the pause and 1815 s without, so the first setting pauses there and a stopped write still runs again on the next settings, which do not pause. Options changed at the pause (trtol, reltol) did not take effect: runs with different options after it gave the same iterations, time points and stops. The pause is a choice of time grid, not a cure for the stop.

## Later: the read-back after the pulse, and wire loads tried

Each write run now ends with a read-back (WLEN falls 100 ns after STROBE, PGM 1 ns later as SAEN rises, PRE_N falls 0.7 us after STROBE), and the target's antifuse switches to R_ON 1 us into the pulse. The stops stayed where they were, plus one where VWP falls through the VWPHI detector's threshold. At slow the first setting stopped in 3 of 8 writes (2.568 to 2.650 us), and every stopped write passed on a later setting.

Saved nodes of two stopped writes (bits 0 and 6, slow, first setting) showed a switching node of a regenerative or slow-ramp path with little capacitance at each stop: the VWP detector's sense node as VWP fell past its threshold, the discharge ramp's two inverters and the latch they release at the discharge's end, and the gate supply's level shifter at FIRE's rise in a run with gmin 1e-15. With 5 fF wire loads on those nodes (fire_on, fire_off, sense, DIS_RAMP_N, DIS_KEEP) both writes passed with the first setting and with gmin 1e-11, but the trapezoidal rule and Sparse 1.3 still stopped near 2.6 us. In the whole main bench at slow the same loads left 6 of 8 writes stopped on the first setting (9 stops in all, at 0.90 to 0.92 us and 2.59 to 2.67 us), against 3 of 8 without them, so they moved the stops rather than removing them, and they were taken out again. Options tried on the two writes alone were no more conclusive: each of gmin 1e-9, 1e-10 and 1e-11, the trapezoidal rule, Sparse 1.3 and a looser vntol cured one of the two and not the other.
