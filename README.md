# Finbrak

Finbrak is a 16-word by 8-bit one-time-programmable trim ROM for IHP SG13G2. It holds the trim bits of a mixed-signal chip's op-amps and converters, and a power-up sequencer copies all 128 bits into shadow latches. Each bit is a three-transistor gate-oxide antifuse cell (sg13_lv antifuse, sg13_hv blocking device, sg13_lv access device), programmed once at test from the 3.3 V supply and read from the 1.2 V supply. Every block is hand-written SPICE on the kit's devices, and the sequencer is SystemVerilog.

```
            VPP (3.0-3.6 V)                                VDD (1.08-1.32 V)
              |                                               |
   +----------+-----------+       +-------------------------------------------------+
   | vpp_clamp   blocking | VGBM  |  16 x 8 array of otp_cell (AF, BM, AT)           |
   | HOLD        _bias    |------>|                                                  |
   |                      |       |  WP<r> gate lines       WL<r> word lines          |
   | gate_supply  VWP ----+------>|  gate_driver x16  <---- row_decoder <--- A, WLEN  |
   | (VDD, or VPP for a   |       |                         + program interlock       |
   |  pulse, slow edges)  |       |                           PGM, STROBE, D           |
   +----------------------+       |  BL<c> bitlines: column_driver x8 (program)       |
   supply_monitor -> READY        |                  clamp + sense amplifier x8 -> Q  |
   reference <- IREF (12 uA)      +-------------------------------------------------+
                                        Q[7:0] --> finbrak_seq (power-up reads, 128 latches)
```

A read puts VDD on the selected row's gate line and word line. A programmed cell drives about 10 uA into its bitline, which a cascode clamp holds near 0.2 V, and the column's current-mode sense amplifier compares the clamp current with a mirrored copy of IREF (trip at 3.6 uA). A program pulse raises one gate line to VPP with 50 ns edges while the selected bitline is pulled to VSS and the others are inhibited at VDD; the macro then discharges the row by itself. The design is described in `doc/architecture.md` and its review in `doc/design_review.rst`.

## Results

Only `SIGNOFF PASS` from `signoff run` is signed off, and the last run was `SIGNOFF OPEN`: the rows and parts in `signoff/pending` are open. The read column (otp_column) is drawn and extracted (doc/otp_column_layout.md). Every whole-circuit figure below comes from a run with the extracted column in all eight places of the array and every other block as a schematic with estimated wire loads, which signoff reports as "on the schematic" because the other blocks are not drawn; figures marked "schematic" come from runs with no extracted block. Corners are those of `signoff/finbrak.limits.toml`, and every limit is the specification's. "CI run" is `.ci/run` on a clean clone of commit 9ee5831, which ran `make test` and so `signoff run -j 8` on both configurations: SIGNOFF OPEN for finbrak and SIGNOFF PASS for finbrak_column. Every figure in the two tables below comes from that run unless its row names another.

| row | limit | figure | corners | source and run |
|---|---|---|---|---|
| main_typical | 0 bits | 0: word r bit r written for r = 0 to 7 and each read back after its pulse at the datasheet's recovery time, all 16 words read by the sequencer | typical | extracted column, CI run |
| main | 0 bits | 0 at every corner, read-backs included (sense's release 162 to 255 ns after STROBE) | all five | extracted column, CI run |
| read_pattern | 0 bits | 0 for both patterns | all five | extracted column, CI run |
| access | 25 ns | 4.28 ns at -40 C, 4.43 ns at 125 C, from the word line's rise in the array | slow, 1.08 V | extracted column, CI run (tools/access.py) |
| margin_programmed | 2 uA | 10.13 uA, least of 30 samples (slow, 125 C) | all five, -40 and 125 C, 1.08 V | extracted column, CI run |
| margin_blank | 2 uA | 3.38 uA, least of 30 samples (fs, -40 C) | all five, -40 and 125 C, 1.08 V | extracted column, CI run |
| supply_current | 500 uA | 204 uA with every bit programmed | typical | extracted column, CI run |
| stretch_ron_200k (stretch) | 0 bits | 0 for both patterns | slow | extracted column, CI run |
| program_selected | 2.95 V | 3.30 V at typical, 3.00 V at slow and sf, 3.60 V at fast and fs | all five | extracted column, CI run |
| program_row_unselected | 2.6 V | 1.70 to 1.85 V | all five | extracted column, CI run |
| program_thin_oxide | 1.32 V | 1.28 V at typical, 1.17 V at slow and sf; 1.39 V at fast and fs (unmet) | all five | extracted column, CI run |
| program_thick_oxide | 3.6 V | 3.41 V at typical, 3.25 V at slow, 3.27 V at sf; 3.72 V at fast and fs (unmet); 3.89 V at ss, -40 C, 1.08 V with VPP 3.6 V (unmet) | all five, and slow with VPP 3.6 V | extracted column, CI run (the last from the run of row_unselected_vpp_high) |
| gate_supply_stability | 10 % | 8.97 % at slow, 1.74 to 4.67 % elsewhere | all five | schematic, CI run (benches/stability.sp) |
| column_read (finbrak_column) | 0 bits | 0 for both patterns, judged by signoff on the layout (DRC clean, LVS matched) | all five | extracted column alone with the reference's schematic, CI run |
| logic_bench | 0 checks | not measured: the bench around the model is not built yet (pending) | none | none |
| flow_violations | 0 violations | not measured: the sequencer has not been through the OpenROAD flow (pending) | none | none |
| flow_slack_slow, flow_slack_fast | 0 ns | not measured: as flow_violations (pending) | slow and fast cell corners | none |
| model_access | 15 % | 0.2 % at typical, 0.2 % at slow, 3.9 % at fast, 1.1 % at sf, 2.8 % at fs (model against the transistors' read of words 0 to 2; 4.15 against 4.16 ns at typical, 4.49 against 4.32 ns at fast) | all five | model and extracted column, CI run |
| logic_reset | 0 outputs | 0 | Icarus | CI run (`make logic-reset`) |

Project rows, each for a finding of the design review (doc/design_review.rst):

| row | limit | figure | corners | source and run |
|---|---|---|---|---|
| sequence_row_unselected (S2) | 2.6 V | 1.70 to 1.85 V | all five | extracted column, CI run |
| row_unselected_vpp_high (C13) | 2.6 V | 2.37 V | slow with VPP 3.6 V | extracted column, CI run |
| late_vpp_read (R5) | 0 bits | 0 | typical | extracted column, CI run |
| late_vpp_done (R5) | 0.1 V | 0.06 uV | typical | extracted column, CI run |
| bias_settled (R16) | 1 % | 0.047 % at most (word 0 against word 14) | all five | extracted column, CI run |
| program_sense_on (R17) | 2.95 V | 3.00 V with SAEN high and PRE_N low through the pulse | slow | extracted column, CI run |
| repeat_row_unselected (R15) | 2.6 V | 1.88 V at slow, 1.79 V at fs | slow, fs | extracted column, CI run |
| review_programmed (R6, R8, C1, C11) | 0 cells | 0 in each of the four cases | fast | extracted column, CI run |
| review_row_unselected | 2.6 V | 1.39 (case 1), 1.70 (cases 2 and 3), 2.21 V (case 4) | fast | extracted column, CI run |
| review_thin_oxide | 1.32 V | 1.55, 1.51, 1.39, 1.64 V for cases 1 to 4 (unmet) | fast | extracted column, CI run |
| review_thick_oxide | 3.6 V | 3.82, 3.82, 3.82, 3.79 V for cases 1 to 4 (unmet) | fast | extracted column, CI run |
| power_up_programmed (R7) | 0 cells | 0 | sf -40 C, fs 125 C | extracted column, CI run |
| power_up_thin_oxide | 1.32 V | 1.08 V at sf, 1.32 V at fs | sf, fs | extracted column, CI run |
| power_up_row_unselected | 2.6 V | 0.24 V at sf, 0.03 V at fs | sf, fs | extracted column, CI run |
| power_up_thick_oxide | 3.6 V | 3.02 V at sf; 3.62 V at fs (unmet) | sf, fs | extracted column, CI run |
| power_up_ready | 1.08 V | READY at VDD 0.92 V (sf) and 0.76 V (fs) (unmet) | sf, fs | extracted column, CI run |
| read_low_vpp (C10) | 0 bits | 0 at the lowest VPP that asserts READY (2.33 V at -40 C, 2.35 V at 125 C) | slow, -40 and 125 C | extracted column, CI run |

The planted circuit fault (tests/faults/column_pulldown_enable.patch) and the planted layout fault (tests/faults/clamp_source_via.patch, a missing via on the clamp's source, caught by LVS) are both caught in the CI run. A second planted circuit fault, the reference's source mirror at twice its width, made the model bench's column deck fail at every corner in the CI run of 70d6aec, which signoff does not count as a catch, so it was taken out (signoff/pending, fault_model_circuit). The sense trip point is 3.68 uA at typical and 3.64 uA at slow -40 C (benches/blocks/read_column.sp). VWP ramps in 39 to 73 ns between VDD and VPP over the crossings below (benches/blocks/program_path.sp). The delay from WLEN and PGM to FIRE is 268 ns at typical and 217 to 485 ns over the corners (benches/blocks/decoder.sp and the prog_repeat bench), the discharge 54 ns at typical. The VPP clamp releases HOLD 1.01 us after VDD is good at typical (benches/blocks/power_up.sp).

## Corner crossings

`make crossings` runs every block testbench of `benches/blocks/` (schematics, the column without its wire loads) at the crossings of the specification's ranges, outside CI, and judges each run by the block's own needs: the decoder's and the sequencer's logic codes as at typical, the WLEN delay at least 100 ns and the discharge at least 20 ns, VWP's ramps within 100 ns and within 50 mV of VPP, no gate line lifted in the power-up and no gate line at VPP before the VPP clamp releases, read margins of 2 uA, READY asserted by 2.95 V and released above 2.2 V. Slow transistors meet fast passives and the reverse, and ss and sf also meet -40 C with VDD 1.08 V and VPP 3.6 V. The table is from runs of the block benches of commit a5fa0a4 on its circuits, which are those of commit 1a9873c, except the read_column row, which `python3 tools/crossings.py --bench read_column` made on the circuits of commit a96960f (the cell's 1 um blocking device).

| bench | typical | ss 1.32 V 125 C, VPP 3.6 V, fast passives | ff 1.08 V -40 C, VPP 3.0 V, slow passives | fs 1.08 V -40 C, VPP 3.0 V | sf 1.32 V 125 C, VPP 3.6 V | tt, VDD 1.08 V, VPP 3.6 V | ss 1.08 V -40 C, VPP 3.6 V | sf 1.08 V -40 C, VPP 3.6 V |
|---|---|---|---|---|---|---|---|---|
| decoder | works, WLEN to FIRE 268 ns, discharge 55 ns | works, 220 and 44 ns | works, 324 and 66 ns | works, 253 and 59 ns | works, 284 and 50 ns | works, 273 and 56 ns | works, 276 and 56 ns | works, 297 and 52 ns |
| power_up | works, HOLD released 1.11 us after the VDD step, gate line at VPP 1.20 us | works, 1.52 and 1.59 us | works, 0.87 and 0.98 us | works, 0.92 and 1.02 us | works, 1.44 and 1.52 us | works, 0.99 and 1.09 us | works, 0.79 and 0.99 us | works, 0.77 and 1.28 us |
| program_path | works, VWP rise 47 ns, fall 62 ns | works, 39 and 53 ns | works, 57 and 73 ns | works, 50 and 65 ns | works, 46 and 60 ns | works, 51 and 64 ns | works, 52 and 65 ns | works, 50 and 62 ns, but the ramp starts about 0.4 us late |
| read_column | works, margins 14.1 and 3.68 uA | works, 15.6 and 3.70 uA | works, 12.0 and 3.67 uA | works, 12.4 and 3.64 uA | works, 15.2 and 3.73 uA | works, 11.9 and 3.67 uA | works, 12.2 and 3.64 uA | works, 12.2 and 3.67 uA |
| sequencer | works | works | works | works | works | works | works | works |
| supply_monitor | works, READY at 2.60 V, released at 2.54 V | works, 2.87 and 2.80 V | works, 2.34 and 2.28 V | works, 2.34 and 2.28 V | works, 2.86 and 2.80 V | works, 2.34 and 2.21 V | works, 2.34 and 2.26 V | works, 2.33 and 2.28 V |

The power-up bench's second case applies the program pins 0.1 us after a VDD step with VPP already up. Until the VPP clamp releases, VWP stays at VDD and the selected gate line at VSS, so a pulse started before READY loses the time until the release (1.20 us at ss 1.32 V 125 C, where 9.58 us of an 11 us STROBE remain at VPP); READY follows the release by 3.6 to 5.4 ns at every crossing, so the datasheet allows programming only while READY is high (doc/failures/pulse-before-ready.md). At -40 C with VDD 1.08 V and VPP 3.6 V the gate supply's level shifter flips about 0.4 us after FIRE and VWP dips to about 0.8 V at the flip (sf), which no rule judges yet (signoff/pending, crossing_gate_supply_cold). The decoder's bench measures on events since its earlier misses, which came from its fixed times (doc/failures/decoder-bench-timing.md). The runs took 43.6 CPU minutes for the decoder (17.5 minutes of wall time on 3 workers), 8.9 minutes of wall time on 3 workers for the power-up bench, and 16.8 CPU minutes for the other four (5.9 minutes on 3 workers), on a machine shared with other runs.

## Use

The project needs the `signoff` command (the project's sign-off tool, installed on the development machines), ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog and Python 3 with numpy and pytest.

| command | does |
|---|---|
| `make sim` | draws the column, builds the sequencer and runs the main bench (write 8 bits through the pins and read each back, read all 16 words) at the typical corner and prints its rows; on a fresh clone of commit a5fa0a4 with an empty HOME it took 7.8 minutes and 16.3 CPU minutes |
| `make test` | unit tests of the measurement scripts, the sequencer's Icarus test, then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the column with layout/otp_column.py and the kit's PCells into build/layout/otp_column.gds; `make signoff` runs it first |
| `make crossings` | every block testbench at the crossings of the specification's ranges, outside CI (tools/crossings.py) |
| `make readback-cases` | the main bench's writes and read-backs with PGM held late, SAEN high through the pulse and an 11 us pulse at slow, and at sf with VPP 3.6 V, outside CI; results in doc/datasheet.md |
| `make block-NAME` | one block testbench from `benches/blocks/` at the typical corner |
| `signoff sim signoff/finbrak.toml BENCH --corner NAME` | one whole-circuit bench at one corner |
| `python3 tools/gen_netlists.py` | rewrites the generated netlists (the macro, the array and the bench includes) |

`.ci/run` installs what is missing and calls `make test`.

## Benches

| bench | what it does | rows |
|---|---|---|
| main | writes word r bit r for r = 0 to 7 through the program pins with 1.5 us pulses (STROBE 0.8 us after A, past the longest FIRE delay), each bit in a run of its own from the operating point with every antifuse at R_OFF, the eight runs side by side. The target's antifuse switches to R_ON 1 us into its pulse, and the run ends with a read-back of the word at the datasheet's shortest program-then-read timing (WLEN falls 100 ns after STROBE, PGM 1 ns later as SAEN rises, PRE_N falls 0.7 us after STROBE). A target is written when its antifuse held 2.95 V over its pulse until the rupture, any other antifuse that reached 2.95 V in any run counts as disturbed, and a read-back bit is wrong when Q is more than a quarter of VDD off the word. The written antifuses are set to R_ON, and the sequencer under d_cosim then leaves reset and reads all 16 words into its latches; errors = write errors + read-back errors + read errors + a missing DONE | main_typical, main |
| read | the sequencer's word timing from PWL sources through kit buffers, 16 words of a patterned array from the operating point; bit errors, access time (tools/access.py), mean supply current, and the bias lines at word 0's latch against word 14's. Patterns 0 and 1 read the array alone, its word lines and row selects from kit buffers, since the read rows hold from the word line's rise and the main bench reads through the decoder; every bit programmed (pattern 2, the supply current) reads through the macro's pins | read_pattern, access, supply_current, stretch_ron_200k, bias_settled |
| late | as the main bench's read run, with VDD on and VPP off at the operating point, VPP arriving 0.5 us after the sequencer leaves reset | late_vpp_read, late_vpp_done |
| margin | the array alone in DC with row 5 selected and its own test current on every bitline; one DC analysis, paused after each point, steps each column's current up until its output switches and then halves the bracket to 16 nA, for each side; a failed operating point is settled by a 1 us transient | margin_programmed, margin_blank |
| prog | one bit (row 5, column 2) programmed with a 10 us pulse in a checkerboard, from the operating point; tools/stress.py reads every device's terminals (with sense_on = 1, SAEN high and PRE_N low from before PGM) | program_selected, program_row_unselected, program_thin_oxide, program_thick_oxide, sequence_row_unselected, program_sense_on, row_unselected_vpp_high |
| model | short decks of the blocks at the corner (benches/model/) give the real-number model's parameters (tools/model_params.py, tools/model_program_params.py); the model reads words 0 to 2 of the checkerboard in Icarus (model/read_tb.sv), and the transistors read the same words on the array alone with the extracted column (benches/model/transistor_read.inc); access times, trip points, cell currents and the access time's error | model_access |
| logic | the sequencer's Icarus testbench, reset test only | logic_reset |
| stability | the gate supply with its 16 row drivers, a programmed row and the column drivers, three 0.6 us pulses: unloaded, and with a 100 uA load stepped on and off in mid-ramp; VWP's largest excursion past its settled level in percent of the ramp | gate_supply_stability |
| review | five cases on the program pins, judged by tools/stress.py and by a count of antifuses that reach 2.95 V: STROBE or PGM during a read and two D bits (1), A changing and PGM or WLEN falling mid-pulse (2), the selected antifuse ruptured to 5 kOhm mid-pulse (3), VDD lost before a 10 us pulse ends (4), and VPP first with VDD ramping over 100 us (5) | review_*, power_up_* |
| low_vpp | READY's thresholds from a DC sweep of VPP, then a read of words 5 and 6 at the lowest VPP that asserts READY | read_low_vpp |
| prog_repeat | a read with WLEN high followed by PGM and STROBE together, then a second STROBE 100 ns after the first; stress of both pulses | repeat_row_unselected |
| column (finbrak_column) | the drawn column alone, extracted, with the reference block's schematic: all 16 rows of pattern 0 and 1 | column_read |

Every whole-circuit run starts at the operating point, where the VPP clamp has released and READY is high (VPP off for the late bench), because the supply ramp both costs time and stops ngspice on its time step at the looser tolerances that the benches use (doc/failures/ci-time-on-two-cores.md, doc/failures/write-run-time-step.md); the macro's power-up from zero is simulated by the block bench benches/blocks/power_up.sp and, with VPP first and a 100 us VDD ramp, by case 5 of the review bench. The main bench's write runs take VDD and VPP from ideal sources, since behind the 0.5 and 2 Ohm of the other benches' sources they stopped on their time step wherever VWP fell back after a pulse. A read bench run from the operating point gives a shorter access time than one 2.1 us after power-up did (3.78 against 4.71 ns at slow, 125 C, both at a relative tolerance of 1e-4); which node was still settling at 2.1 us has not been found.

CPU time of each bench in the CI run of 9ee5831, sampled every 2 s from /proc for every process whose working folder is below the run's build/signoff (so each run's last 2 s may be missed), on an otherwise idle machine. The main bench runs its eight writes side by side at each of its five corners while signoff runs eight jobs.

| bench | runs | CPU minutes |
|---|---|---|
| main | 5 | 114.8 |
| margin | 300 | 40.3 |
| read | 17 | 37.0 |
| prog | 7 | 23.0 |
| review | 6 | 20.4 |
| prog_repeat | 2 | 8.9 |
| model | 5 | 8.7 |
| late | 1 | 7.8 |
| column (finbrak_column) | 10 | 4.0 |
| prog, planted fault | 1 | 3.7 |
| low_vpp | 2 | 3.0 |
| stability | 5 | 2.3 |
| everything else (unit tests, layout, DRC, LVS, extraction, kernel) | | 9.0 |

The whole `.ci/run` took 42.1 minutes of wall time and 282.9 CPU minutes (16853 s user and 123 s system time of all its processes), against a budget of 30 minutes and 180 CPU minutes: the budget is not met (signoff/pending, ci_budget). The CI run of 8329c97 before it took 30.8 minutes and 200.9 CPU minutes. Two causes were measured apart, each with the tree before and after the cell's 1 um blocking device run side by side with `signoff sim`. The main bench at slow took 35.9 CPU minutes against 22.4, because its eight writes stopped on their time step 12 times and ran again, against 4 times (doc/failures/write-run-time-step.md). The margin bench at typical took 6.9 CPU minutes against 8.0, so its rise in CI from 26.4 to 40.3 CPU minutes did not come from the design; the other benches were not run side by side. `make sim` on a fresh clone of a5fa0a4 with an empty HOME took 7.8 minutes and 16.3 CPU minutes.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `finbrak.spice` and `finbrak_array.spice` are generated |
| `rtl/` | the sequencer `finbrak_seq.sv` and its d_cosim wrapper |
| `model/` | the real-number model: `finbrak_model.sv` (read path, top), `finbrak_program.sv` (program path and READY), and their testbenches `read_tb.sv` and `program_tb.sv` |
| `benches/` | whole-circuit testbenches and, under `blocks/`, one testbench per block |
| `layout/` | the column's layout script |
| `tools/` | `stress.py` (oxide stress of every device in a program run), `access.py` (read access time), `main_bench.py` (the main bench), `crossings.py` (make crossings), `gen_netlists.py` |
| `tests/` | tests of the tools and the sequencer |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | architecture, review, datasheet and notes on design failures |
