# Unselected antifuse over 2.6 V at ss, -40 C, 1.08 V with VPP 3.6 V

## Symptom

The prog bench (benches/prog.sp) at the slow corner with VPP raised to 3.6 V (`signoff sim signoff/finbrak.toml prog --corner slow --at vpp=3.6`, extracted column) gave 2.610 V on every unselected antifuse of row 5, against the 2.6 V limit, 0.22 us after STROBE rose. The limits file's corners never put slow transistors, -40 C and VDD 1.08 V together with VPP 3.6 V, so no row had run there, and the corner crossings of `make crossings` run block benches that judge no oxide stress. The project row row_unselected_vpp_high now runs the prog bench at that crossing.

## Cause

Before the gate line rises, an unselected channel node sits at 0.70 V: the inhibited bitline's VDD less the access device's threshold, slow and cold, at a gate of 1.08 V. The gate line's rise from VDD to 3.6 V then lifted the node by only 0.29 V. The blocking device stays on through the boost, because MID is still under VGBM - Vt(hv) (VGBM is about 2.2 V at VPP 3.6 V), so the boost charge is shared with MID and with the blocking device's own channel. At 2.5 um by 0.45 um that thick-oxide channel was the largest capacitance on the node, and the antifuse's small gate could not lift it.

## Fix

The blocking device was narrowed from 2.5 um to 1 um in the cell (cells/otp_cell.spice) and in the drawn column (layout/otp_column.py). A DC run of one schematic cell with the extracted column's parasitics, outside CI, put the unselected peak at 2.61 V with 2.5 um, 2.50 V with 1.5 um, 2.44 V with 1.2 um and 2.40 V with 1 um at this crossing. The same deck's worst case over every crossing of the five processes, -40, 27 and 125 C, 1.08 and 1.32 V and VPP 3.0 and 3.6 V was always ss at -40 C, 1.08 V and VPP 3.6 V. A wider antifuse would also have raised the boost (2.39 V at 1 um by 0.2 um), but it changes the oxide that is meant to rupture, so it was not taken.

The prog bench with the extracted column after the fix, one `signoff sim` run a crossing:

| crossing | unselected before | unselected after | thin oxide after | thick oxide after |
|---|---|---|---|---|
| ss, -40 C, 1.08 V, VPP 3.6 V | 2.610 V | 2.373 V | 1.166 V | 3.889 V |
| sf, -40 C, 1.08 V, VPP 3.6 V | | 2.318 V | 1.165 V | 3.901 V |
| tt, -40 C, 1.08 V, VPP 3.6 V | | 2.299 V | 1.182 V | 3.843 V |

The read loses little. One schematic cell with R_ON 50 kOhm and its bitline at 0.2 V (a DC run outside CI) gives an access and blocking path of 2.9 to 6.6 kOhm over the five corners at -40 and 125 C, up from 1.9 to 3.7 kOhm, and the margin bench at the slow corner gave 10.13 uA for margin_programmed, against 10.91 uA in the CI run of a5fa0a4.

With sense_on = 1 at sf, -40 C, 1.08 V and VPP 3.6 V, the prog bench now stops on its time step at 1.33 us ("trouble with node vdd") in two runs, where the 2.5 um cell ran through. That is the moment the gate supply's level shifter flips, 0.33 us after FIRE, which is the late flip of signoff/pending (crossing_gate_supply_cold). A run of the same deck cut off at 1.33 us passed that point, so the stop depends on the time steps taken, and the same crossing with sense_on = 0 runs to the end.

The fix costs CPU time in the main bench. Run side by side with `signoff sim` at the slow corner, the eight writes stopped on their time step 12 times with the 1 um blocking device and 4 times with 2.5 um, each stop at the end of the discharge (about 2.65 us) or at 0.90 us, and the bench took 35.9 CPU minutes against 22.4. The stops are those of doc/failures/write-run-time-step.md, on another time grid, and every write still passed on a later setting.
