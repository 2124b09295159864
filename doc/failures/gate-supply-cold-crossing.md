# Gate supply late at sf, -40 C, 1.08 V with VPP 3.6 V

`make readback-cases` ran the main bench's eight writes at sf with VPP raised to 3.6 V (the corner's -40 C and 1.08 V kept). Every read-back was right, but the write of word 2 bit 2 held only 2.279 V across its antifuse 0.5 us after STROBE rose, against the 2.95 V that the selected antifuse must hold from then on. The other seven writes held 3.598 to 3.600 V over the same window.

A rerun of that write with VWP and FIRE saved shows FIRE rising 0.92 us into the run, 20 ns after STROBE, while VWP stays at VDD until about 1.33 us. It then dips to 0.69 V and ramps to VPP by 1.45 us, so the pulse starts about 0.43 us after FIRE instead of the 20 to 100 ns of the ramp. The block bench (benches/blocks/program_path.sp under `make crossings`) had shown the same late flip of the gate supply's level shifter at this crossing, 0.39 us later than at typical. The seven other writes flipped early enough to be at VPP by the window's start, so the margin is a few tens of nanoseconds.

The likely cause, not yet analysed device by device: at -40 C the sf corner's weak nMOS pull-down, driven from 1.08 V, must overpower the latch's strongest pMOS at VPP 3.6 V, so the latch flips slowly. The dip to 0.69 V looks like the switch to VDD opening before the pMOS to VPP conducts, which has not been checked. Nothing has been mended yet. The fix belongs in the level shifter's sizing (a stronger pull-down or a weaker cross-coupled pMOS), checked at this crossing and at fast, where the same latch must still hold its state; it stays open in signoff/pending (crossing_gate_supply_cold).
