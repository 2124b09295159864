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

Only `SIGNOFF PASS` from `signoff run` is signed off. The table lists what the last full run measured; every figure comes from the schematic (no block is drawn yet), and the limits are the specification's.

The table of figures is filled in from the full run of `make test`.

Rows and parts that are not met or not built are listed in `signoff/pending`, which CI prints.

## Use

The project needs the `signoff` command (the project's sign-off tool, installed on the development machines), ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog and Python 3 with numpy and pytest.

| command | does |
|---|---|
| `make sim` | builds the sequencer and runs the main bench (write 8 bits through the pins, read all 16 words) at the typical corner |
| `make test` | unit tests of the measurement scripts, the sequencer's Icarus test, then `signoff run` on every configuration in `signoff/` |
| `make block-NAME` | one block testbench from `benches/blocks/` at the typical corner |
| `signoff sim signoff/finbrak.toml BENCH --corner NAME` | one whole-circuit bench at one corner |
| `python3 tools/gen_netlists.py` | rewrites the generated netlists (the macro, the array and the bench includes) |

`.ci/run` installs what is missing and calls `make test`.

## Benches

| bench | what it does | rows |
|---|---|---|
| main | writes word r bit r (r = 0 to 7) through the program pins in one run, gives R_ON to every antifuse that held 2.95 V over its pulse (or reached it anywhere else), then the sequencer under d_cosim reads all 16 words into its latches in a second run; errors = write errors + read errors | main_typical, main |
| read | the sequencer's word timing from PWL sources through kit buffers, 16 words of a patterned array; bit errors, access time (tools/access.py) and mean supply current | read_pattern, access, supply_current, stretch_ron_200k |
| late | as the main bench's read run, with VPP arriving 0.5 us after the sequencer leaves reset | late_vpp_read, late_vpp_done |
| margin | the array alone in DC with row 5 selected, a test current on every bitline, coarse then fine sweeps for each side | margin_programmed, margin_blank |
| prog | one bit (row 5, column 2) programmed in a checkerboard; tools/stress.py reads every device's terminals | program_selected, program_row_unselected, program_thin_oxide, program_thick_oxide, sequence_row_unselected |
| logic | the sequencer's Icarus testbench, reset test only | logic_reset |

Every whole-circuit bench ramps both supplies up in 100 ns and waits 2 us for the VPP clamp to release before the first pin moves.

BENCH_TIMES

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
