# Mirror ratio set by width per finger

## Symptom

The first read column gave a trip current of 3.47 uA at typical, against 3.6 uA by design. The column source delivered 5.0 uA where 4.8 uA was intended, and the mirror that feeds the VPB diodes ran 5.8 % above its width ratio.

## Cause

The ratios were set by total width on single-finger devices (12 um against 13.7 um). In the kit's lv nMOS model the current per micron at a fixed bias depends on the width of one finger. At VGS = 0.29 V and VDS = 0.2 V (typical) we measured:

| finger width | current per micron |
|---|---|
| 1.5 um | 0.39 uA |
| 2 um | 0.40 uA |
| 3 um | 0.44 uA |
| 12 um | 0.70 uA |

Devices of equal finger width give equal current per micron however many fingers they have.

## Fix

Every mirror that sets I_B or I_P is built from one finger width (2 um nMOS, 2 um pMOS in the sources, 1.2 um pMOS in the IREF mirrors), and ratios are set by finger count. The sink is 7 fingers for 8.4 uA, so 1.2 uA per finger runs through the sink copies and the source mirror alike.
