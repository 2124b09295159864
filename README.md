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

Only `SIGNOFF PASS` from `signoff run` is signed off, and the last run was `SIGNOFF OPEN`: the rows and parts in `signoff/pending` are open. Every figure below comes from the schematic with estimated wire loads (no block is drawn yet), at the corners of `signoff/finbrak.limits.toml`, and every limit is the specification's. "CI run" is `.ci/run` on a clean clone of commit 3218fe1, which ran `make test` and so `signoff run -j 8` on the whole configuration.

| row | limit | figure | corners | run |
|---|---|---|---|---|
| main_typical | 0 bits | 0: word r bit r written for r = 0 to 7 (selected antifuse at least 3.30 V over its pulse, every other antifuse at most 2.05 V), all 16 words read | typical | CI run |
| main | 0 bits | 0 at every corner: the 8 targets held at least 3.00 V (slow, sf), no other antifuse reached 2.06 V | all five | CI run |
| read_pattern | 0 bits | 0 for both patterns | all five | CI run |
| access | 25 ns | 3.69 ns at -40 C, 3.92 ns at 125 C, read from the operating point | slow, 1.08 V | CI run (tools/access.py) |
| margin_programmed | 2 uA | 10.90 uA, least of 30 samples (slow, 125 C) | all five, -40 and 125 C, 1.08 V | CI run |
| margin_blank | 2 uA | 3.38 uA, least of 30 samples (fs, -40 C) | all five, -40 and 125 C, 1.08 V | CI run |
| supply_current | 500 uA | 204 uA with every bit programmed | typical | CI run |
| stretch_ron_200k (stretch) | 0 bits | 0 for both patterns | slow | CI run |
| program_selected | 2.95 V | 3.30 V at typical, 3.00 V at slow and sf, 3.60 V at fast and fs | all five | CI run |
| program_row_unselected | 2.6 V | 2.03 V at typical and slow, 1.96 to 2.00 V elsewhere | all five | CI run |
| program_thin_oxide | 1.32 V | 1.32 V at typical, 1.20 V at slow and sf, 1.41 V at fast and 1.42 V at fs (unmet) | all five | CI run |
| program_thick_oxide | 3.6 V | 3.45 V at slow, 3.44 V at sf; 3.78 V at typical, 4.02 V at fast and 4.03 V at fs (unmet) | all five | CI run |
| gate_supply_stability | 10 % | not measured: no bench yet (pending) | all five | none |
| model_access | 15 % | not measured: the real-number model is not built yet (pending) | all five | none |
| logic_bench | 0 checks | not measured: the bench around the model is not built yet (pending) | none | none |
| flow_violations | 0 violations | not measured: the sequencer has not been through the OpenROAD flow (pending) | none | none |
| flow_slack_slow, flow_slack_fast | 0 ns | not measured: as flow_violations (pending) | slow and fast cell corners | none |
| sequence_row_unselected (project) | 2.6 V | 2.03 V at typical and slow, 1.96 to 2.00 V elsewhere | all five | CI run |
| late_vpp_read (project) | 0 bits | 0: the pass that waits for READY reads the checkerboard | typical | CI run |
| late_vpp_done (project) | 0.1 V | 0.06 uV: DONE stays low while VPP is absent | typical | CI run |
| logic_reset | 0 outputs | 0 | Icarus | CI run (`make logic-reset`) |

The planted fault (tests/faults/column_pulldown_enable.patch) took program_selected down to 2.26 V at sf in the same run. The sense trip point is 3.68 uA at typical and 3.64 uA at slow -40 C, and a blank read settles in 3.2 ns (benches/blocks/read_column.sp, one column with the reference). VWP ramps in 47 to 61 ns between VDD and VPP over the corners (benches/blocks/program_path.sp). The WLEN delay is 206 ns at typical and 272 ns at ss -40 C, the discharge 54 ns at typical with its MIM capacitor (benches/blocks/decoder.sp, `make block-decoder`; the other corners not run). The VPP clamp releases HOLD 1.01 us after VDD is good at typical (benches/blocks/power_up.sp).

## Use

The project needs the `signoff` command (the project's sign-off tool, installed on the development machines), ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog and Python 3 with numpy and pytest.

| command | does |
|---|---|
| `make sim` | builds the sequencer and runs the main bench (write 8 bits through the pins, read all 16 words) at the typical corner and prints its rows; its run took 6.6 minutes (13.0 CPU minutes) alone on 8 cores |
| `make test` | unit tests of the measurement scripts, the sequencer's Icarus test, then `signoff run` on every configuration in `signoff/` |
| `make block-NAME` | one block testbench from `benches/blocks/` at the typical corner |
| `signoff sim signoff/finbrak.toml BENCH --corner NAME` | one whole-circuit bench at one corner |
| `python3 tools/gen_netlists.py` | rewrites the generated netlists (the macro, the array and the bench includes) |

`.ci/run` installs what is missing and calls `make test`.

## Benches

| bench | what it does | rows |
|---|---|---|
| main | writes word r bit r for r = 0 to 7 through the program pins with 1.5 us pulses, each bit in a run of its own from the operating point with every antifuse at R_OFF, the eight runs side by side. A target is written when its antifuse held 2.95 V over its pulse, and any other antifuse that reached 2.95 V in any run counts as disturbed. The written antifuses are set to R_ON, and the sequencer under d_cosim then leaves reset and reads all 16 words into its latches; errors = write errors + read errors + a missing DONE | main_typical, main |
| read | the sequencer's word timing from PWL sources through kit buffers, 16 words of a patterned array from the operating point; bit errors, access time (tools/access.py) and mean supply current | read_pattern, access, supply_current, stretch_ron_200k |
| late | as the main bench's read run, with VDD on and VPP off at the operating point, VPP arriving 0.5 us after the sequencer leaves reset | late_vpp_read, late_vpp_done |
| margin | the array alone in DC with row 5 selected and its own test current on every bitline; one DC analysis, paused after each point, steps each column's current up until its output switches and then halves the bracket to 16 nA, for each side | margin_programmed, margin_blank |
| prog | one bit (row 5, column 2) programmed with a 10 us pulse in a checkerboard, from the operating point; tools/stress.py reads every device's terminals | program_selected, program_row_unselected, program_thin_oxide, program_thick_oxide, sequence_row_unselected |
| logic | the sequencer's Icarus testbench, reset test only | logic_reset |

Every whole-circuit run starts at the operating point, where the VPP clamp has released and READY is high (VPP off for the late bench), because the supply ramp both costs time and stops ngspice on its time step at the looser tolerances that the benches use (doc/failures/ci-time-on-two-cores.md, doc/failures/write-run-time-step.md); the macro's power-up from zero is simulated only by the block bench benches/blocks/power_up.sp. The main bench's write runs take VDD and VPP from ideal sources, since behind the 0.5 and 2 Ohm of the other benches' sources they stopped on their time step wherever VWP fell back after a pulse. A read bench run from the operating point gives a shorter access time than one 2.1 us after power-up did (3.78 against 4.71 ns at slow, 125 C, both at a relative tolerance of 1e-4); which node was still settling at 2.1 us has not been found.

Times in the CI run (3218fe1), wall time of one run with the others beside it on 8 cores. Each ngspice run has one thread, but the main bench runs its eight writes side by side, so for part of the CI run more runs than cores competed and these wall times are longer than the CPU times. main 8.9 to 11.7 minutes a corner (its write runs 3.9 to 7.4 minutes, with 0 write runs stopped and run again at fast and fs, 2 at typical, 3 at slow and 4 at sf, then the sequenced read 4.3 to 5.1 minutes); read 2.3 to 6.7 minutes a run (17 runs); late 6.0 minutes; margin 3.6 to 8.9 seconds a sample (300 samples); prog 2.2 to 2.4 minutes (5 runs, and 5 more for the planted fault, 157 s of wall time). The main bench alone at typical (`make sim`'s run) took 6.6 minutes of wall time and 13.0 CPU minutes, with 2 of its 8 write runs run again. The whole `.ci/run` took 26.6 minutes and 162 CPU minutes (9644 s user and 69 s system time of all its processes). A second CI run, of 13b747e (comments and docs changed only), gave the same figures and the same stopped write runs in 29.1 minutes and 176 CPU minutes (10458 s user, 72 s system), so the CI run sits close to its 30-minute and 180-CPU-minute budget. On two cores this is about 85 to 90 minutes, an estimate that has not been run.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `finbrak.spice` and `finbrak_array.spice` are generated |
| `rtl/` | the sequencer `finbrak_seq.sv` and its d_cosim wrapper |
| `benches/` | whole-circuit testbenches (main, read, margin, prog) and, under `blocks/`, one testbench per block |
| `tools/` | `stress.py` (oxide stress of every device in a program run), `access.py` (read access time), `main_bench.py` (the main bench), `gen_netlists.py` |
| `tests/` | tests of the tools and the sequencer |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | architecture, review, datasheet and notes on design failures |
