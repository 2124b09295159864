# First drawn column: DRC, LVS and a schematic-only row

## Symptom

The first GDS from layout/otp_column.py failed `signoff run signoff/finbrak_column.toml --only drc,lvs,pex` on six KLayout rules (NBL.a, pSD.b, pSD.i, Cnt.f, Cnt.b, M1.b), and LVS refused the schematic because it held the ideal wire loads xcblfar, xcblnear and xcsn. Once DRC and LVS passed, the first whole run failed column_read with "reference has no layout yet; met on the schematic", although all ten runs read every bit correctly.

## Cause

- NBL.a: the deck generates a buried layer under every NWell wider than 3 um (the well shrunk by 1.5 um and grown by 0.5 um). The ntap1 PCell draws its own nBuLay 0.24 um outside its diffusion, and near the top of the well that piece stuck out of the generated layer by 0.64 um, a sliver under the 1 um minimum width.
- pSD.i and Cnt.f: the dummy fingers took their gate contact on the left through poly as tall as the whole gate (3 um on the sink's dummies). That poly ran over the p+ substrate taps beside it and formed a stray pFET gate next to the tap contacts.
- Cnt.b: each dummy had a tap on both of its stripes, and the inner one overlapped the tap on the next stripe of the sink.
- pSD.b: each pMOS PCell brings its own pSD, and the gaps between them in the stack were under 0.31 um.
- M1.b: the ntap's metal ended 0.11 um from a pMOS stripe, and the dummy gate strip was narrower than its contact pad.
- The schematic's cparasitic loads stood in for wiring that the extracted layout now carries, and they cannot be drawn.
- signoff holds a row to the schematic while any block listed in [library] has no layout, and the reference block was listed with `layout = ""`.

## Fix

- Both ntaps sit on pMOS VDD stripes well inside the generated buried layer, and the NWell reaches 1.7 um below the reference source.
- Dummy gates reach their contact through a 0.3 um poly strip at the middle of the gate, away from the taps.
- A dummy has a tap on its outer stripe only.
- One pSD rectangle covers the whole pMOS stack.
- The dummy gate strip has the pad's height.
- cells/otp_column.spice lost its three wire loads.
- The reference block, which the row's definition names as the column's stimulus, is no longer listed. benches/column.sp includes its schematic, as it does the blocking bias.

After the fix the same command gave zero DRC violations, 56 devices and 57 ports matched, and 63.8 fF of wiring. The whole run then signed the column off (doc/otp_column_layout.md).
