# Slow bias lines after SAEN rises

## Symptom

The first blank read after SAEN rose took 13 ns at typical, against 3 ns once settled. VNB, VCLAMP and VPB were still moving 50 ns after SAEN, longer than the 20 ns the sequencer allows between SAEN and the first word line.

## Cause

SAEN switched the gates of the pMOS mirrors. With SAEN low their gate bus sat at VDD, and when SAEN rose it was pulled down to the IREF diode's level by IREF alone (12 uA into about 0.5 pF of gate). The mirrors stayed off for about 6 ns, and the bias lines then charged eight columns' sink and clamp gates (several pF) from currents of one column's size.

## Fix

- The mirror gates stay on the IREF diode, and SAEN switches the mirror drains with series pMOS. The IREF diode runs in every mode anyway, because IOK needs it.
- The reference branches run at several times the column currents at the column's current density: four sink copies at 4 x I_B, two clamp replicas at 2 x I_B (with half the rppd value) and four source diodes at 4 x I_P.

VNB now settles in about 10 ns and VCLAMP and VPB in about 30 ns after SAEN. Until VPB settles, I_P is low and reads lean towards blank. Because the sense amplifier is static, a programmed bit that read low early recovers before the sequencer latches Q, 60 ns after SAEN. The cost is about 50 uA more supply current while SAEN is high.
