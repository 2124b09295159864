# Sink offset from the bitline level at the trip point

## Symptom

With the finger widths fixed, the trip current rose to 3.85 uA at typical. The column sink carried 8.72 uA at the trip point, while its copies in the reference carried 8.54 uA.

## Cause

The cascode above the sink copies ran at the clamp's blank-read density (I_B through one clamp size), so it held the copies' drains at 0.19 V. At the trip point the clamp carries only I_P, its gate-source voltage is lower, and the bitline sits at 0.22 to 0.23 V. The sink is at the edge of saturation at 0.2 V, where its output resistance is only about 230 kOhm, so the 35 mV difference added 0.17 uA to I_B.

## Fix

The cascode in the reference is sized so that its current per finger equals the clamp's at the trip point (4 x I_B through 28 fingers, 1.2 uA per finger). The mirror that feeds the VPB diodes has a cascode of the same density. The sink copies and the bitline now sit within a few millivolts of each other at the trip point, and the trip current is 3.68 uA at typical. The remaining 2 % comes from the IREF mirrors, whose drains sit at other voltages than the IREF diode.
