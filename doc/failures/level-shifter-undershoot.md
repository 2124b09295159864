# Level shifter node below VSS

## Symptom

In the first whole-circuit program run at typical (benches/prog.sp, VPP 3.3 V), tools/stress.py found 3.78 V across the gate oxide of the gate supply's level-shifter pMOS (xlpb), against the 3.6 V limit for thick oxide. The peak lasted under 1 ns, at the edge where FIRE falls.

## Cause

When FIRE falls, the input nMOS on one side turns off before the cross-coupled pMOS on that side turns on, so that node floats at VSS for a moment. The other node falls by 3.3 V at the same time and couples the floating node 0.48 V below VSS through the pMOS gate-drain capacitance. The pMOS whose gate is that node then sees VPP plus the undershoot. The row gate drivers use the same level shifter.

## Fix

A weak cross-coupled sg13_hv nMOS pair (0.3 um by 1 um) now holds the low node at VSS while the other node falls, in both gate_supply and gate_driver. It is on only while the opposite node is high, so it does not slow the flip. The thick-oxide figure of the same run fell to 3.47 V.

The keepers were later taken out of gate_supply, because they stopped its level shifter from flipping at ss -40 C, 1.08 V and VPP 3.0 V; they stay in gate_driver. gate_supply now hands over between its two pull-downs with a 1.5 ns overlap instead (doc/failures/oxide-overshoot-at-fast.md, attempts 1 and 3).
