# Oxide overshoot at the fast corner

## Symptom

At the fast corner (VDD 1.32 V, VPP 3.6 V, 125 C) the program bench (benches/prog.sp) finds thin oxides above 1.32 V and thick oxides above 3.6 V for well under 1 ns, at the edges of FIRE and of the discharge. Both limits equal the rails at that corner, so any overshoot of a switching node past its rail breaks them.

## Cause

A node that switches fast couples through the gate-drain capacitance of the devices beside it. A CMOS gate's output overshoots its rail by tens of mV when its input switches quickly, and a node that floats for a moment (a level-shifter side between its input device and its cross-coupled pMOS) is kicked by the full swing of the other side.

## Attempts

1. Weak cross-coupled sg13_hv keepers in the level shifters of gate_supply and gate_driver. The thick-oxide figure fell from 3.78 V to 3.47 V at typical, but stayed at 3.85 V at fast (prog bench, fast corner). In gate_supply the keepers then stopped the level shifter from flipping at ss -40 C, 1.08 V and VPP 3.0 V, so VWP stayed at VDD and the main bench wrote no bit at the slow and sf corners (benches/blocks/program_path.sp at that corner confirmed it, and passed again without them). They were taken out of gate_supply and kept in gate_driver, so the thick-oxide figure at typical is back near 3.78 V. With gate_supply as it is now, the program bench gives 3.78 V at typical, 4.02 V at fast and 4.03 V at fs on thick oxides, with the sparse solver and with KLU alike.
2. Slow gate edges in the column driver (long-channel inverters on the cascode and pull-up gates), and slow level-shifter inputs in gate_supply. The bitline kick past VDD went away (1.44 V on the access devices before), so the thin-oxide figure was then set by decoder logic at 1.40 V. The slow level-shifter inputs made matters worse, because the weak input nodes were kicked by the level shifter itself (1.60 V thin, 3.88 V thick), and that part was taken back.

The rows stay open in signoff/pending with these figures. A level shifter whose low level never reaches VSS, or cascoded output devices, would give the rails some room; that is a change of the gate supply's architecture and needs its review first.
