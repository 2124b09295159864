# Oxide overshoot at the fast corner

## Symptom

At the fast corner (VDD 1.32 V, VPP 3.6 V, 125 C) the program bench (benches/prog.sp) finds thin oxides above 1.32 V and thick oxides above 3.6 V for well under 1 ns, at the edges of FIRE and of the discharge. Both limits equal the rails at that corner, so any overshoot of a switching node past its rail breaks them.

## Cause

A node that switches fast couples through the gate-drain capacitance of the devices beside it. A CMOS gate's output overshoots its rail by tens of mV when its input switches quickly, and a node that floats for a moment (a level-shifter side between its input device and its cross-coupled pMOS) is kicked by the full swing of the other side.

## Attempts

1. Weak cross-coupled sg13_hv keepers in the level shifters of gate_supply and gate_driver. The thick-oxide figure fell from 3.78 V to 3.47 V at typical, but stayed at 3.85 V at fast (prog bench, fast corner). In gate_supply the keepers then stopped the level shifter from flipping at ss -40 C, 1.08 V and VPP 3.0 V, so VWP stayed at VDD and the main bench wrote no bit at the slow and sf corners (benches/blocks/program_path.sp at that corner confirmed it, and passed again without them). They were taken out of gate_supply and kept in gate_driver, so the thick-oxide figure at typical is back near 3.78 V. With gate_supply as it is now, the program bench gives 3.78 V at typical, 4.02 V at fast and 4.03 V at fs on thick oxides, with the sparse solver and with KLU alike.
2. Slow gate edges in the column driver (long-channel inverters on the cascode and pull-up gates), and slow level-shifter inputs in gate_supply. The bitline kick past VDD went away (1.44 V on the access devices before), so the thin-oxide figure was then set by decoder logic at 1.40 V. The slow level-shifter inputs made matters worse, because the weak input nodes were kicked by the level shifter itself (1.60 V thin, 3.88 V thick), and that part was taken back.
3. At the causes that runs of the first build located, in the circuits, with the measurement and its windows unchanged:
   - Gate supply. The level shifter's node fire_off floated at VSS from the moment its input nMOS turned off until the cross-coupled pMOS turned on, and the released channel charge and the falling fire_on pulled it to -0.48 V (typical). Each pull-down now lets go of its side only about 1.5 ns after the other pull-down has taken hold (pull_a is FIRE or FIRE delayed, pull_b is not (FIRE and FIRE delayed), with the delay from 100 kOhm and a 24 fF MIM capacitor), so neither side floats while the other swings. The delay is an RC because a 2 um long-channel inverter, tried first, passed FIRE's edge through its own gate capacitance and took its output to -0.66 V. The level shifter still flips at ss -40 C, 1.08 V and VPP 3.0 V (benches/blocks/program_path.sp at that corner: VWP rise 61 ns and fall 77 ns, the same as before).
   - Column driver. The long-channel inverters on the cascode and pull-up gates coupled PD's and PU's edges through their own gate capacitance onto their weak outputs (pu_n reached 1.76 V and -0.43 V at typical), and the sink gate was cleared at once when PD fell, which pulled the sink's drain, and through the cascode the bitline, to -0.12 V with WL at VDD. The gates are now driven by small short-channel inverters through 100 kOhm (the pull-up gate with 14 fF more), and the sink-gate clamp is a weak 0.15 um by 1 um nMOS, so the sink gate decays over nanoseconds. The access devices on row 5 fell from 1.389 V to 1.335 V at fast.
   - Decoder. STROBE reaches the FIRE stack through 100 kOhm and drives its bottom device, so the inner nodes follow FIRE_N up when STROBE falls instead of floating at VSS, where ARM_DELAYED's fall kicked them to -0.115 V. HOLD, HOLD_N, PA, PA_N, DIS, ENABLE, SINGLE and DISCHARGE_N carry estimated wire loads of 3 to 10 fF.

   The program bench (benches/prog.sp) before and after, one `signoff sim` run a corner, schematic with the extracted column:

   | corner | thin before | thin after | thick before | thick after | selected after | unselected after |
   |---|---|---|---|---|---|---|
   | typical | 1.320 V | 1.281 V | 3.776 V | 3.407 V | 3.300 V | 2.095 V |
   | slow | 1.20 V | 1.163 V | 3.45 V | 3.251 V | 3.000 V | 2.077 V |
   | sf | 1.20 V | 1.162 V | 3.44 V | 3.273 V | 3.000 V | 2.043 V |
   | fast | 1.407 V | 1.390 V | 4.023 V | 3.718 V | 3.600 V | 2.054 V |
   | fs | 1.42 V | 1.395 V | 4.03 V | 3.722 V | 3.600 V | 2.089 V |

   The "before" figures at typical and fast are runs of commit 3135f14; those at slow, sf and fs come from the CI run of 3218fe1 (schematic column). Both rows are now met at typical, slow and sf, and both stay unmet at fast and fs.

## Why the rows stay open at fast and fs

At fast and fs, VDD is 1.32 V and VPP is 3.6 V, exactly the thin and thick limits, and both rows take the raw peak over the window. A CMOS node that switches is first pushed past the rail it leaves by its input's edge through the gate-drain capacitance, and a node held at a rail is kicked past it by any neighbour that swings. The interlock, the latches and the column control switch inside the window by design (FIRE, PA, HOLD, DIS and the discharge), and the level shifters swing 3.6 V. After attempt 3 the fast run still has 742 thin-oxide and 181 thick-oxide devices of the macro over their limits, by up to 70 mV and 118 mV, spread over every node of the program path that switches rather than at a single cause. Holding each overshoot under the fraction of a millivolt that the supplies' own drop leaves would take edges of about 10 ns on every such node, and the level shifters' swings would still couple into their neighbours.

The rows can be met at these corners only if no oxide that sees a switching node spans a full rail. For the thick oxides that means cascoded level shifters and output stages in gate_supply and gate_driver, a change of the gate supply's architecture that needs its design review before it is built, so it is not built here. For the thin oxides it means program-path logic with headroom above its supply (sg13_hv devices on VDD, or a lower logic supply while PGM is high). Both rows stay open in signoff/pending with the best figures above.
