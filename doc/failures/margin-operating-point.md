# Margin bench operating point through the transient fallback

## Symptom

`signoff sim signoff/finbrak.toml margin --corner C` reached an operating point through ngspice's transient fallback in 3 of the 300 runs at the five corners. All three were at -40 C: slow sample 24, typical sample 13 and fast sample 3. The same runs fell back in CI. The sf and fs corners had none. In slow 24 and typical 13 the fallback came at the first point. In fast 3 it came at the point where the programmed search first crossed the trip point. There the step from the previous point failed, and ngspice solved the point again from zero. Such a run took 56 to 66 s of CPU time, compared with 5.5 to 10 s for the others.

## Cause

Newton from zero does not converge on this netlist in any sample. It failed in all seven samples tried, at both temperatures, with a singular matrix at the first column's sense inverter. So every run depends on dynamic gmin stepping, which takes about 600 iterations. In the three failing runs, gmin stepping stalled between 2.3 and 2.5 uS. At that gmin, the shunt on `xdut.xsupply.fire_ramp_n`, which sits behind the gate supply's 190 um rppd delay resistor, pulls that node from VDD to about 0.44 V. This leaves `fire_late` and `any_n` near mid-rail, with `pull_a` and `pull_b` both high, so both sides of the FIRE latch (`fire_on`, `fire_off`) are pulled down at once. In slow sample 24 with the shunt held at 2.56 uS, the latch took a second solution with `fire_on` high and VWP at 2.87 V. At 2.545 uS it was back in reset. The gmin path folds between these two solutions, and true gmin and source stepping fail too. At the final gmin the latch is firmly reset (`fire_on` at 0 V, `fire_off` at VPP), so the fold comes from the stepping and is not a fault of the gate supply.

The 1 us transient then leaves only nodes biased by leakage unsettled. In slow sample 24, a DC solve started from the transient's solution moved the tie cells' diode nodes `xtiehigh.net1` from 0.241 to 0.163 V and `xtielow.net2` from 0.793 to 0.858 V, moved `xdut.xsupply.both_s` from 3.0 to 3.4 mV and moved the column drivers' `mid` nodes by 2 uV. Nothing else moved by more than 9 uV. None of these nodes is in the read path, and the search's next step is an ordinary DC solve.

## Check

The three decks were run again with the transient set to 5 us and to 10 us. Each printed the same 16 figures as its signoff run, to the last digit (uA, columns 0 to 7):

| run | programmed_ua | blank_ua |
|---|---|---|
| slow_ron_50000.0_temp_-40_vdd_1.08_sample_24 | 12.2578 12.2891 12.2109 12.3672 12.211 12.0861 12.2109 12.3903 | 3.58168 3.60896 3.60014 3.48299 3.5321 3.70021 3.58036 3.43233 |
| typical_ron_50000.0_temp_-40_vdd_1.08_sample_13 | 12.4978 12.5228 12.4456 12.6327 12.6642 12.6592 12.5857 12.6953 | 3.84493 3.80008 3.85603 3.68831 3.6564 3.62829 3.70357 3.63976 |
| fast_ron_50000.0_temp_-40_vdd_1.08_sample_3 | 13.0859 13.0846 13.0015 13.2269 13.1492 13.1326 13.0272 12.9073 | 3.70465 3.74914 3.80366 3.6129 3.60919 3.68592 3.77245 3.88303 |

The runs used the block schematics with the extracted column, as signoff runs the bench.

## Nodesets

A nodeset of 122 nodes at the read state of row 5 let direct Newton converge in 15 to 41 iterations in seven samples, including the three above. It covered the supplies, the tie outputs, the gate lines and gate-driver latches, the gate supply, the bias lines, the column drivers' bias, and the sense nodes and bitlines. It only did so with the sense nodes and bitlines included. Those nodes change along the search, and with them in the deck many search steps failed and were solved again from zero. The fast corner then took 41.9 CPU minutes instead of 8.1, and four runs went through the transient. Smaller nodesets, and nodesets of the static nodes alone, did not converge directly in every sample. A nodeset acts only on the first gmin step, so it cannot carry gmin stepping past the fold. The bench therefore keeps its fallback, and its comment gives the cause.
