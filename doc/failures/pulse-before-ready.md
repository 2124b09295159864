# Pulse before READY

## Symptom

A program pulse started while the VPP clamp still holds the level shifters is shortened. With VPP up, VDD stepping on and the program pins applied 0.1 us later, the decoder raises FIRE 0.22 to 0.32 us after the pins, but the selected gate line reaches VPP only after HOLD has released, 0.77 to 1.52 us after the step over the crossings. At ss, 1.32 V, 125 C with fast passives, the gate line was at VPP for 9.58 us of an 11 us STROBE.

## Cause

HOLD forces the latches of the gate supply's level shifter and of every row driver's level shifter to the off state. While it is high, the rail switches keep VWP on VDD and the row driver's output stage keeps the selected gate line at VSS, so VWP never sits at VPP and no antifuse sees more than VDD. The decoder runs from VDD alone and does not see HOLD, so FIRE follows the pins as usual, and the pulse starts only when HOLD releases.

## Fix

None in the circuit: programming is allowed only while READY is high, a rule of the datasheet. READY includes the clamp's release and rose 3.6 to 5.4 ns after HOLD fell through VPP/2 at every crossing. A pulse that starts at READY ramps as one long after power-up does (see the runs below), so it is whole, and a pulse started earlier loses about the time by which it was early.

## Runs

benches/blocks/power_up.sp steps VDD on at 15 us with VPP up, with the clamp, the supply monitor, the gate supply and the 16 row drivers of the macro. FIRE and row 5's select stand in for the decoder: FIRE rises 0.22 us after the pins, the earliest that the decoder raised it, and falls with STROBE after 11 us. A second copy of the VPP side takes FIRE only once its own READY is high. Each figure is one tools/crossings.py run of the schematic. Times are from VDD at half its level, and the gate line counts as at VPP within 50 mV (VWP got there within 0.1 ns of it). The loss is against a pulse that starts at READY, and the last column is that pulse's delay from FIRE to VPP.

| crossing | HOLD released | READY | gate line at VPP | after READY | at VPP of 11 us | lost | pulse at READY |
|---|---|---|---|---|---|---|---|
| typical | 1.112 us | 1.116 us | 1.201 us | 85 ns | 9.98 us | 0.79 us | 91 ns |
| ss_1v32_125c | 1.520 us | 1.526 us | 1.594 us | 68 ns | 9.58 us | 1.20 us | 75 ns |
| sf_1v32_125c | 1.436 us | 1.442 us | 1.519 us | 78 ns | 9.66 us | 1.12 us | 84 ns |
| ff_1v08_m40c | 0.873 us | 0.877 us | 0.980 us | 104 ns | 10.22 us | 0.55 us | 110 ns |
| fs_1v08_m40c | 0.922 us | 0.926 us | 1.019 us | 93 ns | 10.17 us | 0.60 us | 100 ns |
| vpp3v6_vdd1v08 | 0.987 us | 0.992 us | 1.087 us | 95 ns | 10.09 us | 0.67 us | 102 ns |
| ss_1v08_m40c_vpp3v6 | 0.794 us | 0.799 us | 0.991 us | 192 ns | 10.19 us | 0.49 us | 187 ns |
| sf_1v08_m40c_vpp3v6 | 0.771 us | 0.776 us | 1.280 us | 505 ns | 9.90 us | 0.51 us | 450 ns |

While HOLD was high, VWP was at VDD and the gate line within 0.3 uV of VSS, both when FIRE rose and when HOLD began to fall, at every crossing. The slow ramps at 1.08 V, 3.6 V and -40 C come from the gate supply's level shifter, which flipped about 0.4 us after FIRE at sf. They are not a power-up effect: the program_path bench's first pulse, measured the same way with an added measure, took 486 ns from FIRE to VPP at sf_1v08_m40c_vpp3v6 and 92 ns at typical.

With the row decoder in the bench in place of the stand-in, its interlock raised FIRE 0.22 to 0.32 us after the pins. That bench took 977 s at ss_1v08_m40c_vpp3v6, beyond the 15 minutes that tools/crossings.py allows a run. With 0.1 ns pin edges it also stopped with too small a time step at all three crossings with 1.08 V and 3.6 V, at the decoder's ARM crossing or at the pins' falling edges.
