# Supply monitor crowbar current

## Symptom

The first supply_monitor drew 5.0 uA at the typical corner with VPP at 3.3 V, against a budget of 5 uA. Most of it came from VDD, although the VDD divider takes only 0.8 uA.

## Cause

The comparator output drove a logic inverter directly. The low level of a mirror-loaded pair is the tail node, about 0.39 V at typical, so the inverter's nMOS stayed partly on while its pMOS held the output high. The tail device (0.15/4 um, gate on REF) also ran at about 0.7 uA, more than we intended.

## Fix

We added a second stage, a pMOS common source with a sink biased from REF, so the logic sees rail-to-rail levels. The tail and the sink are now 0.15/20 um. The block draws 3.4 uA at typical and 4.1 uA at the fast corner (125 C, 1.32 V, VPP 3.6 V), measured by benches/blocks/supply_monitor.sp.
