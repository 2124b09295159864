# Layout of the read column

The column otp_column is the one block of finbrak that is drawn. `make layout` runs layout/otp_column.py, which places the IHP kit's own PCells (nmos, nmosHV, pmos, ptap1, ntap1) with plain rectangles for the wires and writes build/layout/otp_column.gds. The GDS is built, never committed. `layout/otp_column.py --png doc/otp_column_layout.png` also drew the picture below, with the column turned on its side and the cells on the left.

![otp_column](otp_column_layout.png)

## Floor plan

The column is 5.3 um wide at its abutment pitch and 104.5 um tall. Its bounding box is 5.74 um wide, because the NWell and the ntap's buried layer reach 0.44 um past the left edge, where the next column's NWell abuts. Eight columns make an array of 42.4 um by 104.5 um. The 16 bit cells take the top 48 um and the sense amplifier the remaining 57 um, most of it the sink.

The bit cell is 5.3 um by 3.0 um, and the 16 cells are placed at that pitch in one orientation. From left to right it holds a substrate tap on the VSS rail, the antifuse AF, the blocking device BM and the access device AT, all with vertical gates:
- The BM gates of all 16 cells form one vertical poly line, VGBM, which leaves the column under row 0 through a contact.
- The thick-oxide layer over the BM devices is one stripe down the column.
- A metal-1 strap joins both diffusions of AF to the BM drain (CH), and another joins BM to AT (MID).
- WP and WL reach their gates through stacked contacts and vias from metal-3 lines across the full width.
- AT's other diffusion reaches the bitline through one via.

Below the cells every device is turned by 90 degrees, so its gates run across the column and its source and drain stripes are 2 um or less long. From top to bottom:

| block | devices | notes |
|---|---|---|
| VGBM contact | | poly line to metal 3 |
| sink | 7 fingers of 2 um by 3 um | one dummy finger (2 um by 3 um) at each end, taps on every VSS stripe |
| clamp | 4 fingers of 2 um by 1 um | one dummy finger (2 um by 1 um) at each end |
| output stage, nMOS | xn1, xn2 | taps on their VSS stripes |
| NWell | xp2, xp1, precharge, reference source | two 1 um ntaps on the VDD rail |

The dummy fingers are separate PCells 0.25 um from the real diffusion, with gate, source and drain on VSS, so they add no device capacitance to the bitline. LVS drops them as shorted devices. The sink and clamp fingers keep the 2 um finger width of their reference copies.

## Metal use

| layer | use |
|---|---|
| poly | gates, the VGBM line, gate straps of the sink and the clamp |
| metal 1 | source and drain stripes, the CH and MID straps, the VSS rail (cells, sink, clamp, output nMOS) and the VDD rail (NWell) at the left edge |
| metal 2 | vertical tracks: BL from the top cell to the clamp in one straight line, SN from the clamp to the reference source, SB and Q in the output stage |
| metal 3 | horizontal lines over the full width: WL and WP of each row, and VGBM, VNB, VCLAMP, PRE_N and VPB below the cells, so they join from column to column |

Every port is labelled in the top cell on the metal that carries it: WL0 to WL15, WP0 to WP15, VGBM, VNB, VCLAMP, PRE_N and VPB on metal 3, BL and Q on metal 2, CH0 to CH15, VDD and VSS on metal 1. CH0 to CH15 are ports because the antifuse oxide models (af_model) sit outside the column, between each WP and its CH.

## Sign-off

We ran `signoff run -j 2 signoff/finbrak_column.toml` on commit 151ec39, alone on the column's configuration, under /usr/bin/time. It ended SIGNOFF PASS in 93 s of wall time and 176 s of CPU time (174 s user, 3 s system), the ten column runs taking about 16 CPU seconds each. An earlier run of the same design (commit ab40994) took 107 s and 200 s on a busier machine.

The results below are from the CI run of 9ee5831, with the cell's 1 um blocking device.

| check | result |
|---|---|
| drc (kit KLayout deck, density and antenna rules not run) | no violation |
| lvs (Magic and netgen) | 56 devices and 57 ports match |
| pex (Magic, capacitance only) | 61.7 fF of wiring |
| spec, column_read | 0 bit errors in all ten runs, on the extracted column |
| faults | tests/faults/clamp_source_via.patch caught by LVS |

Extracted wiring capacitance of the sense nets:

| net | total | to VSS | largest couplings |
|---|---|---|---|
| BL | 14.7 fF | 8.1 fF | MID nodes 2.1 fF, word lines 1.6 fF, VNB 1.1 fF, gate lines 0.7 fF |
| SN | 4.0 fF | 1.0 fF | SB 1.1 fF, VDD 0.8 fF, VCLAMP 0.4 fF, BL 0.4 fF |

The schematic had estimated 14 fF on BL and 3 fF on SN. These loads were removed from cells/otp_column.spice, since the extracted netlist carries the real ones.

column_read, the checkerboard (pattern 0) and its inverse (pattern 1) at R_ON = 50 kOhm, from the same run:

| corner | pattern 0 | pattern 1 |
|---|---|---|
| typical (tt, 1.2 V, 27 C) | 0 bits | 0 bits |
| slow (ss, 1.08 V, -40 C) | 0 bits | 0 bits |
| fast (ff, 1.32 V, 125 C) | 0 bits | 0 bits |
| sf (1.08 V, -40 C) | 0 bits | 0 bits |
| fs (1.32 V, 125 C) | 0 bits | 0 bits |

At every latch Q was within 0.1% of its rail, high for a programmed bit and low for a blank one.

## The bench

benches/column.sp reads all 16 rows of the extracted column with the sequencer's word timing. SAEN rises at 100 ns, 320 ns ahead of word 0. Word r precharges from 420 + 100r ns for 20 ns, raises its word line (through a kit inverter) and its gate line (through 200 Ohm) at 440 + 100r ns for 40 ns, and has Q taken 40 ns after the word line rose. The reference block (schematic) feeds the column with IREF at 12 uA, and the blocking bias (schematic) makes VGBM from the corner's VPP. The bias lines, word lines and gate lines carry the gates of the seven other columns as loads. The drawn column stands at column 0 of the array, so pattern 0 programs the even rows and pattern 1 the odd rows. A bit error is a Q more than a quarter of VDD away from the level that its own antifuse resistance calls for. A run that stops early, or any row whose measure fails, prints no figure.

The reference block is not listed in the configuration's [library]. signoff holds a row to the schematic while any listed block has no layout, and the reference is not to be drawn, so the bench includes its schematic as the row's stimulus.

## In the whole circuit

signoff/finbrak.toml lists otp_column with its layout, so every whole-circuit bench simulates the extracted column in all eight places of the array, and the margin rows' mismatch samples (30 a corner and temperature) apply the kit's mismatch to the extracted column's devices. The other blocks stay schematics with estimated wire loads. The wire loads that the array's schematic had put on nets that now run inside the drawn column were cut to the part outside it.

## Not run

- Antenna and density rules.
- Wire resistance (parasitics "c" extracts capacitance only).
