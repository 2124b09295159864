Design review
=============

The plan was reviewed three times before design work, each time by reviewers who had taken no part in it and had only the specification and the plan. They worked concrete cases through the plan and reported faults with their failing cases. The fixes are folded into ``doc/architecture.md``. No limit of the specification was eased.

Findings are listed in six groups: the first review of the plan (R1 to R14), a second reading of that plan (S), the review of the changed plan that reads with VDD on the gate line (C), later findings on the plan (R15 to R18), the review of the first build (B1 to B8) and the review of the second build (R19, R20, C12, B9 to B14). A covering run named "pending" is listed in ``signoff/pending``.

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
     - review bench (benches/review.sp) case 1 at fast: rows review_programmed, review_row_unselected, review_thin_oxide, review_thick_oxide
   * - R7
     - serious
     - VPP first and a slow VDD ramp leave the level shifters in random states, and random rows rise to VPP.
     - vpp_clamp forces every level shifter's latch, with hysteresis, until VDD has been good for a delay.
     - benches/blocks/power_up.sp; review bench case 5 at sf -40 C and fs 125 C: rows power_up_programmed, power_up_row_unselected, power_up_thin_oxide, power_up_thick_oxide, power_up_ready
   * - R8
     - serious
     - With two D bits the first rupture sags the gate line and starves the second cell.
     - One bit per pulse by the interlock, and the current limit sits in the column pull-down.
     - review bench case 1 (two D bits) and case 3 (the selected cell ruptured to 5 kOhm halfway through its pulse) at fast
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
     - benches/blocks/decoder.sp (each case at typical); review bench case 2 at fast (A changing, PGM and WLEN falling mid-pulse)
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
     - A read at the lowest VPP at which READY asserts, found by a DC sweep of VPP at each run's corner.
     - low_vpp bench, row read_low_vpp (slow, -40 and 125 C)
   * - C11
     - minor
     - VDD lost during a pulse drops the gate line straight to VSS over charged channel nodes.
     - The datasheet requires VDD in range while PGM is high.
     - review bench case 4 at fast (VDD lost 0.5 us before a 10 us pulse ends)

Later findings on the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R15
     - serious
     - The precharge delay followed WLEN alone. A second pulse 100 ns after the first, or PGM and STROBE rising together while WLEN had long been high, started FIRE with the unselected channel nodes unprecharged (2.22 V on an unselected antifuse at fs in the first build, FIRE 0.14 ns after the pins).
     - The delay now follows ARM = WLEN and PGM and (FIRE or not (PA or DIS)), so the end of any pulse and its discharge reset it, and it recharges only once DIS has cleared, which also gives STROBE a minimum low time. FIRE now comes 217 to 485 ns after the pins over the corners.
     - prog_repeat bench (benches/prog_repeat.sp): a read with WLEN high followed by PGM and STROBE together, then a second STROBE 100 ns after the first; row repeat_row_unselected at slow and fs
   * - R16
     - serious
     - SAEN rose on the edge of word 0's precharge, and VPB and VCLAMP were still 1.8 % and 1.3 % away from their settled levels at word 0's latch (ss, 125 C, 1.08 V).
     - The sequencer raises SAEN 16 cycles (320 ns) ahead of word 0 (doc/failures/bias-settling-at-first-latch.md).
     - read bench, row bias_settled (word 0 against word 14, at most 1 %, every corner); tests/rtl/finbrak_seq_tb.sv
   * - R17
     - serious
     - PGM reached only the decoder, so SAEN high and PRE_N low during a pulse fed about 40 uA into the selected bitline against the pull-down (2.905 V on the selected antifuse at slow).
     - The decoder gates SAEN and PRE_N with not (PGM or DIS) before they reach the array.
     - prog bench with SAEN high and PRE_N low from before PGM rises, row program_sense_on at slow; benches/blocks/decoder.sp (sense_program_saen, sense_program_pre_n)
   * - R18
     - minor
     - The stress budget gave a 6 uA floor for the cell current; with the 3.6 uA trip, the 2 uA margin and the offset it is 6.4 uA.
     - Corrected in doc/architecture.md.
     - none needed

Review of the first build
-------------------------

Runs of the first build's netlists at the typical and fast corners and a reading of its decks found these faults, which are repairs of circuits and benches rather than changes of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - B1
     - serious
     - The falling FIRE edge drove the gate supply's level-shifter node fire_off to -0.48 V (typical), so xsupply.xlpb saw 3.78 V; 4.02 V at fast.
     - Each pull-down of the level shifter lets go only about 1.5 ns after the other side has taken hold (doc/failures/oxide-overshoot-at-fast.md, attempt 3). The row drivers' edge at WLEN is unchanged.
     - prog bench, program_thick_oxide: met at typical, slow and sf; still unmet at fast and fs (signoff/pending)
   * - B2
     - serious
     - The discharge step drove the programmed row's bitlines to -0.12 V, so the access devices saw 1.32 V (typical) and 1.39 V (fast), and the column drivers' pu_n nodes reached -0.50 V.
     - Cascode and pull-up gates driven through 100 kOhm, and a weak sink-gate clamp, so the sink gate decays over nanoseconds.
     - prog bench, program_thin_oxide: met at typical, slow and sf; still unmet at fast and fs (signoff/pending)
   * - B3
     - serious
     - Decoder stack nodes rose 0.14 to 0.18 V past VDD at pin edges, and xfiregate.xn3 held 1.40 V for 1 ns at fast.
     - STROBE drives the bottom device of the FIRE stack through 100 kOhm, and the program nets carry estimated wire loads.
     - prog bench and review bench at fast
   * - B4
     - serious
     - The read bench at slow -40 C with every bit programmed stopped at 51 ns in its supply ramp and still printed bit_errors = 0.
     - The read bench starts at the operating point, so it has no ramp to stop in, and it prints no figure when its run ends early.
     - `signoff sim signoff/finbrak.toml read --corner slow --at pattern=2`: four runs to their end, 0 bit errors
   * - B5
     - minor
     - The array's antifuse resistances selected a bench pattern.
     - The array carries r_R_C parameters only; benches/pattern.inc derives them from a bench's pattern and ron.
     - none needed
   * - B6
     - minor
     - Every run warned that 11 decoder subcircuits were defined twice.
     - The benches include only the blocks that signoff does not supply.
     - run logs of the read bench at slow: no redefinition warning
   * - B7
     - minor
     - tools/stress.py counted the bench's kit buffers with the macro's devices.
     - It judges the devices under the macro's instance and reports the bench's own apart; antifuses are found by their terminals, so an extracted column is judged the same way.
     - tests/test_stress.py
   * - B8
     - serious
     - CI took 63 minutes and 338 CPU minutes on 8 cores.
     - A budget of 30 minutes and 180 CPU minutes, with each bench's CPU time in the README.
     - CI wall and CPU time in the README

Review of the second build
--------------------------

A reviewer read the specification, the changed plan and the netlists of the second build, and its findings were then run on the landed netlists with the extracted column, with CI on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R19
     - serious
     - A read right after a pulse landed in the discharge. DIS cleared 164 ns (fast) to 258 ns (slow) after STROBE fell, and while PGM or DIS is high the macro holds the sense off and every bitline at VSS, so words 5 and 6 read all ones at slow when the read followed the datasheet's WLEN and PGM timing. The bias lines also restart from zero once the gating releases.
     - The datasheet gives a recovery time: the first PRE_N of a read falls at least 0.7 us after STROBE and at least 320 ns after PGM has fallen and SAEN has risen, and a sequencer pass after programming starts from a reset released at least 0.7 us after STROBE (doc/architecture.md gives the reasons for a datasheet time over a hold-off in the macro).
     - main bench: every write run switches its target to R_ON mid-pulse and ends with a read-back at those minimum times, counted in main.errors at every corner (readback_errors, sense_release_ns); ``make readback-cases``, outside CI: PGM held to 0.5 us after STROBE, SAEN high through the pulse and an 11 us pulse at slow, and sf at VPP 3.6 V, every read-back right (doc/datasheet.md; the sf run's write error is crossing_gate_supply_cold, pending)
   * - R20
     - minor
     - A pulse started before the VPP clamp has released is shortened (worked from the release delays, not run).
     - The review's reading was wrong in one point: while HOLD is high VWP stays at VDD and the gate line at VSS, so a pulse started early is shortened, not harmful. The datasheet allows programming only while READY is high, and READY follows the clamp's release by 3.6 to 5.4 ns (doc/failures/pulse-before-ready.md).
     - benches/blocks/power_up.sp, pins 0.1 us after a VDD step, at every crossing of ``make crossings``: 1.20 us lost at ss 1.32 V 125 C
   * - C12
     - none
     - ss and sf at -40 C with VDD 1.08 V and VPP 3.6 V had not been run.
     - None needed. The two crossings stay in ``make crossings``.
     - tools/crossings.py (ss_1v08_m40c_vpp3v6, sf_1v08_m40c_vpp3v6)
   * - C13
     - serious
     - The prog bench at ss, -40 C, 1.08 V with VPP 3.6 V: unselected antifuses on row 5 reached 2.610 V, because BM's channel took most of the boost.
     - BM narrowed from 2.5 to 1 um (doc/failures/unselected-antifuse-cold-vpp-high.md).
     - row_unselected_vpp_high
   * - B9
     - serious
     - CI took 44.6 minutes and 298 CPU minutes on 8 cores.
     - The read bench reads the array alone, the main bench's STROBE clears the FIRE delay, the write runs take 100 ns steps on the plateau, the prog and repeat benches 100 ns steps on theirs. The read-backs of R19 added about 23 CPU minutes, and the budget is unmet (signoff/pending, ci_budget).
     - CI of a5fa0a4: 42.9 minutes, 236.7 CPU minutes (README)
   * - B10
     - serious
     - Review case 4 (VDD lost in a pulse) holds 1.663 V on an unselected cell's access device: the word line falls with VDD while the blocking device holds MID at VGBM - Vt(hv) over a channel node still charged by the pulse.
     - Not mended. No VPP-domain node reaches MID, and lowering VGBM only turns the blocking device off and leaves MID charged, so a mend needs a discharge of the row that runs without VDD or a lower VGBM, both changes of the plan. Listed with its own analysis (signoff/pending, review_thin_oxide).
     - review bench case 4 at fast (pending)
   * - B11
     - minor
     - The decoder's block bench measured at fixed times with an ideal VWPHI, so some crossings missed.
     - The bench measures on events (FIRE, DIS, the word lines) and takes VWPHI from FIRE through two RC delays; its misses came from its fixed times, not from the block (doc/failures/decoder-bench-timing.md).
     - ``make crossings``: the decoder works at all eight crossings, WLEN to FIRE 220 to 324 ns
   * - B12
     - minor
     - The margin bench's operating point converged through ngspice's transient fallback in 3 of 300 samples.
     - Shown rather than mended. gmin stepping folds near 2.5 uS, where the stepped shunt pulls the gate supply's FIRE delay node low through its rppd and the FIRE latch has a second solution; at the final gmin the latch is reset. Re-run with a 5 us and a 10 us settling transient, the three samples printed the same figures to the last digit. A read-state nodeset made direct Newton converge but slowed the search fivefold at fast, so it was not kept (doc/failures/margin-operating-point.md).
     - margin bench, slow sample 24, typical sample 13 and fast sample 3 at -40 C, with 1, 5 and 10 us settling
   * - B13
     - minor
     - doc/otp_column_layout.md said that finbrak.toml did not use the layout.
     - Brought up to date.
     - none needed
   * - B14
     - serious
     - ``make sim`` stopped on a fresh clone because its target did not build the layout.
     - The sim target builds the layout first.
     - ``make sim`` on a fresh clone of 21a51f7 with an empty HOME: 8.0 minutes, 16.7 CPU minutes
