Design review
=============

The plan was reviewed three times before design work, each time by reviewers who had taken no part in it and had only the specification and the plan. They worked concrete cases through the plan and reported faults with their failing cases. The fixes are folded into ``doc/architecture.md``. No limit of the specification was eased.

Findings are listed in three groups: the first review of the plan (R), a second reading of that plan (S), and the review of the changed plan that reads with VDD on the gate line (C). A covering run named "pending" is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - serious
     - With the bitline at 0.30 V and 56 kOhm in the path, a programmed cell gives 5.4 uA. Less a 3.0 uA trip and offsets, the margin falls under 2 uA at slow 125 C.
     - Superseded by the read of S1: the cell now drives (VDD - V_BL) into a bitline held at 0.2 V, about 16 uA, against a 3.6 uA trip.
     - margin bench, margin_programmed and margin_blank rows, 30 samples at every corner and both temperatures
   * - R2
     - serious
     - A word with eight programmed bits returns its whole read current through one gate line, and a weak driver lowers every cell's current.
     - The gate line's path to VDD (rail switch, row pull-up and metal) is sized for eight cells. The margin bench carries the selected row's eight programmed cells and its real driver.
     - margin bench with every bit programmed; read bench, pattern 2
   * - R3
     - serious
     - R_OFF and tunnelling charge the unselected channel nodes towards VPP during the pulse. A gate line falling to VSS then leaves about 3 V on those antifuses.
     - The gate line falls only to VDD (the switched rail VWP), and the macro discharges every bitline of the row once VWP is low (see S2 and C1).
     - prog bench, whole-sequence figures
   * - R4
     - serious
     - A main bench that writes a checkerboard needs 64 pulses, over 90 minutes a run.
     - main writes word r bit r for r = 0 to 7, each bit in a short run of its own from the operating point with 1.5 us pulses, the eight runs side by side; the prog bench holds the 10 us pulse. Every bench sets its largest time step. Bench CPU times are in the README.
     - CI wall time in the README
   * - R5
     - serious
     - With VPP late or IREF missing, every bit reads blank and DONE rises on wrong trims.
     - supply_monitor gives READY. The sequencer holds DONE low until READY and reads again whenever READY rises.
     - late bench: project rows late_vpp_read and late_vpp_done
   * - R6
     - serious
     - STROBE during a read would raise a gate line to VPP with the bitlines near VSS and program the word.
     - The gate line rises only for PGM, WLEN, STROBE and exactly one D bit, with weak pull-downs on PGM and STROBE.
     - pending: a bench for each illegal pin combination
   * - R7
     - serious
     - VPP first and a slow VDD ramp leave the level shifters in random states, and random rows rise to VPP.
     - vpp_clamp forces every level shifter's latch, with hysteresis, until VDD has been good for a delay.
     - benches/blocks/power_up.sp; pending: a macro power-up bench at sf -40 C and fs 125 C
   * - R8
     - serious
     - With two D bits the first rupture sags the gate line and starves the second cell.
     - One bit per pulse by the interlock, and the current limit sits in the column pull-down.
     - pending: prog bench with a ruptured selected cell and with two D bits
   * - R9
     - minor
     - IREF is drawn from VDD and was missing from the supply budget.
     - Counted in the supply current.
     - read bench, supply_current row
   * - R10
     - minor
     - The selected antifuse had no slack above 2.95 V at VPP 3.0 V.
     - VWP within 10 mV of VPP, CH within 10 mV of VSS.
     - prog bench, program_selected at the slow corner
   * - R11
     - minor
     - AT was squeezed between R_path and the leakage of 15 cells at 125 C.
     - With the bitline at 0.2 V, the leakage is a few nA a cell and it adds to the clamp current, away from a programmed read.
     - margin_blank at fast and fs
   * - R12
     - minor
     - The latch time was given as 40 ns but the cycle plan latched later.
     - Q is latched 40 ns after the word line rises (see C8).
     - read bench, access against the latch time
   * - R13
     - minor
     - The claim that no thin oxide sees more than V_BL in a read was wrong, and a bitline precharge would leak at VDD.
     - The precharge acts on the sense node. In a read the selected row's antifuses see VDD - V_BL, at most 1.12 V.
     - none needed
   * - R14
     - minor
     - The stretch row could not pass with a fixed trip and the old read.
     - With the new read, R_ON 200 kOhm gives about 4.3 uA against 3.6 uA.
     - read bench, stretch_ron_200k (printed, gates nothing)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - S1
     - serious
     - Programming inverts the channel, so the oxide can rupture over the channel. A read with the gate line at VSS and CH at 0.45 V leaves no channel, the rupture joins the gate only to the p-well, and a programmed bit reads blank. The bench resistor conducts both ways and hides it.
     - Read with VDD on the selected gate line, as the published cell does, and sense the current that flows into the bitline (doc/architecture.md, Read).
     - read and margin benches, on the new read path
   * - S2
     - serious
     - Unselected channel nodes near 3 V when STROBE falls. With the gate line falling to VSS, each unselected antifuse sees about 3 V until D changes, and a D change with STROBE pulls the bitlines low while the gate line is still near VPP.
     - The gate line falls to VDD only, bitline pull-down is blocked while VWP is high, and the macro starts the discharge itself.
     - prog bench, whole-sequence figures

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - C1
     - serious
     - The after-pulse discharge was lost when a pulse ended by WLEN falling early, by A changing or by PGM falling. The unselected channel nodes, charged to about 3.6 V, were left under a gate line at VSS: 2.67 to 2.77 V on the antifuses at every corner, and 1.56 V on AT at ff 125 C.
     - A discharge latch DIS, set by FIRE and cleared a fixed delay after VWPHI falls. While PA or DIS is high the address and D latches stay closed, the latched row stays on, and the column drivers stay on whatever PGM does.
     - benches/blocks/decoder.sp (each case at typical); pending: prog bench variants for each early end
   * - C2
     - serious
     - The stress window skipped the peak of the unselected antifuse stress, which comes just after the rising ramp of VWP (2.64 V against 2.03 V inside the window in one worked case).
     - Every limit but the selected one is judged from STROBE rising until 0.5 us after it falls, so both ramps count.
     - tools/stress.py, tests/test_stress.py; prog bench
   * - C3
     - serious
     - AT and BM wide enough for the read budget load CH and MID, so the boost leaves more than 2.6 V on unselected antifuses.
     - The read no longer needs a low R_path: the cell drives about 10 uA against a 3.6 uA trip. The boost ratio is judged directly by program_row_unselected.
     - prog bench, program_row_unselected at every corner
   * - C4
     - serious
     - WLEN and STROBE rising together leave the channel nodes unprecharged, 2.67 V on unselected antifuses.
     - FIRE waits for WLEN delayed by at least 100 ns, and the datasheet asks for 100 ns from A, D and WLEN to STROBE.
     - benches/blocks/decoder.sp
   * - C5
     - minor
     - A pMOS pull-up with only VDD of gate drive needs some 150 um a row for the read current.
     - An sg13_hv nMOS with its gate at VPP joins the gate line to VWP beside the pMOS (92 Ohm from VDD at typical).
     - benches/blocks/program_path.sp; margin bench
   * - C6
     - minor
     - The plan claimed that the row's antifuses see at most VDD once the discharge starts; they see the VWPHI threshold, 1.75 V or more.
     - The claim is corrected. The threshold (1.85 to 1.92 V in the block bench) is well under the 2.6 V limit.
     - prog bench, whole-sequence figures
   * - C7
     - minor
     - The supply budget assumed the sense on 60 % of the time, but SAEN is high through the whole pass.
     - Budget recomputed at 100 %, about 230 uA.
     - read bench, supply_current
   * - C8
     - minor
     - The word phases added up to six cycles.
     - Five cycles, with Q latched on the edge that ends the word line, 40 ns after it rose.
     - benches/blocks/sequencer.sp, tests/rtl/finbrak_seq_tb.sv
   * - C9
     - minor
     - A sequencer held in reset still drives the read pins, which fight a program bench on the same pins.
     - The main bench writes each word in a run of its own and reads in another, each with its own pin drivers.
     - main bench
   * - C10
     - minor
     - READY can assert below VPP = 3.0 V, where reads are not verified.
     - Still open: a read bench at the lowest READY threshold of each corner.
     - pending
   * - C11
     - minor
     - VDD lost during a pulse drops the gate line straight to VSS over charged channel nodes.
     - The datasheet requires VDD in range while PGM is high.
     - pending: a power-fail bench
