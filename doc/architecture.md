# Finbrak architecture

Finbrak is a 16-word by 8-bit antifuse trim ROM for IHP SG13G2. A power-up sequencer reads all 128 bits into shadow latches, and the chip's op-amps and converters take their trims from those latches. Programming happens once, at test, one bit per 10 us pulse from the 3.3 V supply VPP.

## Cell and array

Each bit is the three-transistor cell of Kim and Lee ("3-Transistor Cell OTP ROM Array Using Standard CMOS Gate-Oxide Antifuse", section III).

| device | kit device | gate | drain | source | body |
|---|---|---|---|---|---|
| antifuse AF | sg13_lv_nmos | WP\<r\> | CH | CH | VSS |
| blocking BM | sg13_hv_nmos | VGBM | CH | MID | VSS |
| access AT | sg13_lv_nmos | WL\<r\> | MID | BL\<c\> | VSS |

The array has 16 rows and 8 columns. A row has a word line WL (VDD domain, access gates) and a gate line WP (antifuse gates). ngspice has no oxide breakdown, so the antifuse oxide is a bench model (af_model): a resistor between WP and CH, 1 GOhm blank and R_ON programmed, beside the drawn device that gives the gate capacitance. The macro netlist places the 128 model resistors, each with its own parameter, so a bench can program a cell by alterparam. The kit's lv model has gate tunnelling on, so the drawn antifuse also conducts at program voltage.

## Read

A read applies VDD to the selected row's gate line, as the published cell does. Programming leaves the rupture over an inverted channel, and only a gate above the channel voltage inverts it again and joins the rupture to the channel node. A gate line at VSS during a read would leave a channel rupture joined to the p-well alone, and a programmed bit would read blank.

The selected row gets WL = VDD and WP = VDD. Every other gate line is held at VSS. Each column clamp holds its bitline near V_BL = 0.2 V. A programmed cell then drives (VDD - V_BL) / (R_ON + R_path) into the bitline, about 16 uA at VDD = 1.08 V and R_ON = 50 kOhm, and a blank cell drives only leakage. The low bitline keeps AT in strong inversion at 1.08 V and slow -40 C.

Current-mode sense amplifier, one per column:
- A bitline sink (nMOS mirror, I_B = 0.7 IREF = 8.4 uA) pulls from the bitline.
- An nMOS cascode clamp joins the sense node SN to the bitline. Its gate VCLAMP comes from a replica in the reference block (the same nMOS at the same current, with an rppd resistor under its source), so the bitline sits at I_B x R = 0.2 V while the clamp conducts.
- A pMOS reference source (mirror, I_P = 0.4 IREF = 4.8 uA) feeds SN, and a pMOS precharge sets SN to VDD while PRE_N is low.
- The clamp carries I_B less the cell current. A blank cell leaves 8.4 uA in the clamp, which beats I_P and pulls SN low. A programmed cell takes the clamp current to zero, and I_P holds SN at VDD (the bitline then rises until the cell current equals I_B).
- The trip point is a cell current of I_B - I_P = 3.6 uA. Q is SN through two inverters, so Q is high for a programmed bit.
- SAEN low turns the sinks, sources and clamp off in the reference block.

Unselected programmed cells on the bitline (WL and WP at VSS) leak from the bitline to their grounded gate line through an off AT at V_DS = V_BL, which adds to the clamp current, away from a programmed read.

The whole word's read current leaves one gate line, so the gate line's path to VDD (rail switch, row pull-up and metal) stays under 300 Ohm, a 50 mV drop for eight programmed cells.

## Gate-line supply VWP

The row drivers take their high level from one switched rail, VWP, in the gate_supply block:
- VWP = VDD through an sg13_hv nMOS switch whose gate is at VPP, in read and in program outside a pulse.
- VWP = VPP through an sg13_hv pMOS during a program pulse (FIRE high). The pMOS gate moves slowly, so VWP rises from VDD to VPP and falls back in 20 to 100 ns. This is the only slow edge in the macro.
- VWPHI (VDD domain) is high while VWP is above its threshold, about VDD + |Vt(hv pMOS)|: 1.77 V (sf) to 2.01 V (fs) over the five corners in a DC sweep of the gate supply (the model bench's program_path deck), well under the 2.6 V that an unselected antifuse may see.

Each switch gate is slewed by a limited current against a Miller capacitor to VWP, so the ramps hold their 40 to 70 ns over load and corner. That is a local feedback loop around each switch. Its stability is judged by the row gate_supply_stability on benches/stability.sp, which steps a 100 uA load on and off in each ramp with the 16 row drivers and a programmed row as load.

A row driver connects its gate line to VWP while ROWON\<r\> is high, otherwise to VSS. Because a row switches only while VWP = VDD (the interlock holds the row through a pulse and its discharge), no row driver needs a slow edge of its own. In a read the row's pMOS alone is too weak at VWP = 1.08 V, so an sg13_hv nMOS with its gate at VPP joins WP to VWP beside it.

## Program

Exactly one bit is programmed per pulse. The sequence at the pins, with the datasheet's minimum times:

1. A, D (one bit set) and PGM rise, with WLEN low. The sense amplifiers turn off. The selected column's bitline is pulled to VSS and the others are driven to VDD.
2. WLEN rises. The selected row gets WL = VDD and WP = VWP = VDD. The unselected channel nodes on the row charge to about VDD - Vt through AT and BM.
3. STROBE rises for 11 us. FIRE rises and VWP, with the row's gate line, ramps to VPP. The selected antifuse sees VPP. The unselected channel nodes on the row are boosted, and BM stops conducting once MID reaches VGBM - Vt(hv), so the boost never reaches the access device.
4. STROBE falls. VWP ramps back to VDD, so the gate line stops at VDD and never falls to VSS with a charged channel node under it.
5. Once VWPHI falls after a pulse, the macro pulls every bitline to VSS by itself, with WL still on. This empties the channel nodes that R_OFF and gate tunnelling charged towards VPP during the pulse. From then on each antifuse on the row sees at most the VWPHI threshold (at most 2.01 V), falling to VDD.
6. At least 100 ns after STROBE falls, WLEN falls, then PGM.

A verify read may follow at once, within a recovery time that the datasheet gives. While PGM or DIS is high the decoder gates SAEN and PRE_N off before they reach the array, so the reference's mirrors, sinks and clamp and the sense amplifiers are off (the IREF diode and IOK stay on, so READY does not move), and the column drivers hold the bitlines (driven for programming while PGM is high, all at VSS while DIS is high). The read must wait for the later of PGM falling and DIS clearing (the sense's release) and then for the bias lines to settle, the same 320 ns as SAEN's lead before a pass. The first PRE_N of the read falls at least 0.7 us after STROBE and at least 320 ns after PGM has fallen and SAEN has risen, and a sequencer pass after programming starts from a reset released at least 0.7 us after STROBE. We chose a datasheet time over a hold-off in the macro. The macro cannot stretch a read that the pins time, so a hold-off would need a new busy output, and a controller that counts the 11 us pulse can count 0.7 us as easily. The release came 255 ns after STROBE at slow in the main bench, and its figure at each corner is in the datasheet.

A, D and WLEN must be stable at least 100 ns before STROBE rises, and VDD must stay within its range while PGM is high.

The interlock, in the row_decoder block:
- FIRE = PGM and WLEN and STROBE and exactly one D bit and ARM delayed, where ARM = WLEN and PGM and (FIRE or not (PA or DIS)). The delay (at least 100 ns at every corner, on the rising edge of ARM only; 268 ns at typical) lets the unselected channel nodes of the row precharge before the gate line rises, whatever the order of the pins. The end of a pulse resets ARM, and it rises again only once the discharge is over, so a second STROBE soon after the first also waits (review R15).
- PA (pulse active) = FIRE or VWPHI.
- DIS (discharge) is set by FIRE and cleared a fixed delay after PA falls (at least 20 ns at every corner, long enough to empty the row; 54 ns at typical in the block bench, with a MIM capacitor timing the ramp). It powers up cleared. While PA or DIS is high, the address and D latches stay closed, and the latched row stays on (WL and gate line) whatever WLEN, PGM or A do.
- ROWON\<r\> = latched row select and (WLEN or PA or DIS). WL\<r\> follows ROWON\<r\>.
- Column control, while PGM or DIS is high: while PA is high, a bitline is pulled low only for the single latched D bit, and every other bitline is driven to VDD (several D bits inhibit every column). While PA is low and DIS is high, every bitline is pulled low. Otherwise a bitline is pulled low if its D bit is set, and driven to VDD if not.
- PGM and STROBE have weak pull-downs.
- With PGM and DIS low every column driver is off, and the row driver selects a row for reads only (ROWON = row select and WLEN).

After a rupture the column pull-down, a saturated nMOS of about 100 uA, limits the cell current, and VWP stays stiff.

## Power-up and supplies

VPP may come up before VDD. The vpp_clamp block detects an absent VDD in the VPP domain and forces every level shifter's latch (16 row drivers and the gate supply), not only its output, to the off state, with hysteresis, until VDD has been good for a delay. The supply_monitor gives READY in the VDD domain when VPP is above its threshold (asserted by 2.95 V, released above 2.2 V, at every corner), IREF is present and the VPP clamp has released the level shifters. The sequencer holds DONE low until READY, and reads every word again whenever READY rises, so a late VPP or a missing IREF never leaves wrong trims behind a high DONE. READY does not watch VDD, since the macro has no absolute voltage reference. In a 100 us VDD ramp with VPP already up, READY rose at VDD = 0.92 V at sf -40 C and 0.76 V at fs 125 C (review bench, case 5), so the chip's power-on reset must hold the sequencer's reset until VDD is in range.

## Changes from the published cell

| change | reason |
|---|---|
| AF and AT are sg13_lv, BM is sg13_hv | the process has two oxides, so only the blocking device must stand the program voltage |
| one gate line and one row driver a row, fed from one switched rail, where the paper ties every antifuse gate to one VPP node | only one row is stressed by a pulse, and unselected rows keep their gate lines at VSS in a read |
| reads with VDD on the selected gate line alone, as the paper does for all gates | the rupture over the channel conducts only with the channel inverted, and unselected rows see no oxide stress |
| VGBM from two rppd resistors and a diode-connected sg13_hv nMOS on VPP | VGBM follows VPP, and the diode cancels BM's threshold, so MID's ceiling holds over process |
| a current-limiting column pull-down in place of the series blocking resistor | the limit acts on the selected cell alone, and the gate line stays stiff |
| the gate line returns to VDD after a pulse, and the macro discharges the row | R_OFF and tunnelling charge the unselected channel nodes during a 10 us pulse |

## Blocks

One block a file, hand-written SPICE under `cells/`. Port orders below are binding between blocks.

| block | ports | contents |
|---|---|---|
| af_model | WP CH, param r | antifuse oxide resistor, bench model only |
| otp_cell | BL WL WP CH VGBM VSS | AF (xaf), BM (xbm), AT (xat) |
| otp_column | Q BL WL0..WL15 WP0..WP15 CH0..CH15 VGBM VCLAMP VNB VPB PRE_N VDD VSS | 16 cells (xcell0..xcell15), bitline wire load, bitline sink, clamp, reference source, precharge, output stage; the drawn block |
| reference | IREF VCLAMP VNB VPB IOK SAEN VDD VSS | IREF diode, mirrors to the 8 columns, clamp replica, IREF-present flag IOK |
| row_decoder | WL0..WL15 ROWON0..ROWON15 PD0..PD7 PU0..PU7 FIRE A0..A3 WLEN PGM STROBE D0..D7 VWPHI SAEN PRE_N SAEN_ON PRE_N_ON VDD VSS | static 4-to-16 decoder, word-line drivers, program interlock, column control, and the sense gating: SAEN_ON and PRE_N_ON are SAEN and PRE_N while PGM and DIS are low, and feed the array's SAEN and PRE_N |
| gate_driver | WP ROWON HOLD VWP VPP VDD VSS | one row: level shifter, output stage between VWP and VSS |
| gate_supply | VWP VWPHI FIRE HOLD VPP VDD VSS | the switched rail, its slow edges and VWPHI (high above VDD + 0.59 to 0.79 V) |
| column_driver | BL PD PU VDD VSS | one column: current-limited pull-down (PD high), pull-up to VDD (PU high), off in read |
| blocking_bias | VGBM VPP VSS | two rppd and a diode-connected sg13_hv nMOS on VPP |
| vpp_clamp | HOLD VDD VPP VSS | HOLD (VPP domain) high while VDD is absent or not yet good for a delay |
| supply_monitor | READY IOK HOLD VPP VDD VSS | READY from VPP good, IOK and HOLD low |
| finbrak_array | VDD VPP VSS WL0..WL15 ROWON0..ROWON15 PD0..PD7 PU0..PU7 FIRE HOLD PRE_N SAEN IREF Q0..Q7 IOK VWPHI | columns, gate drivers, column drivers, gate supply, biases and the 128 af_model resistors (parameters r_R_C); generated |
| finbrak | VDD VPP VSS A0..A3 WLEN PRE_N SAEN PGM STROBE D0..D7 IREF Q0..Q7 READY | the macro: decoder, monitor, VPP clamp and the array; generated |
| finbrak_seq | rtl/finbrak_seq.sv | power-up sequencer and 128 shadow latches |

Column c is instance xcol\<c\> of the array (xarray in the macro), and its row r cell is xcell\<r\> inside it.

There is no self-biased block: every bias comes from IREF, from VPP through rppd resistors, or from VDD. The only feedback is the Miller slew control of the gate supply's two switches, judged by gate_supply_stability.

## Macro ports

| port | dir | description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, read and logic |
| VPP | supply | 3.0 to 3.6 V, present in every mode: blocking bias, gate supply, program |
| VSS | ground | |
| A[3:0] | in | word address |
| WLEN | in | word-line enable |
| PRE_N | in | sense-node precharge, active low |
| SAEN | in | sense enable: reference, clamp and sense outputs on |
| Q[7:0] | out | read data, high for a programmed bit |
| READY | out | VPP good and IREF present |
| PGM | in | program mode: sense off, column drivers on |
| STROBE | in | program pulse |
| D[7:0] | in | bit to program, one set |
| IREF | in | 12 uA drawn from the pin by the chip (in benches, a source with its own impedance) |

## Sequencer

The sequencer runs from CLK at 50 MHz. A word takes five cycles (100 ns): cycle 0 sets the address and precharges (PRE_N low), cycles 1 and 2 have the word line on (WLEN high, PRE_N high), cycle 3 latches Q on its first edge, 40 ns after the word line rises, and turns the word line off, and cycle 4 is recovery. A pass raises SAEN 16 cycles (320 ns) before word 0's first cycle, so that the reference has brought VNB, VPB and VCLAMP within 1% of their settled levels when word 0 is latched (review R16), and SAEN stays high to the end of the pass. All 16 words take 1.6 us after that lead, and DONE rises 1.92 us after SAEN. Reset is asserted asynchronously and released synchronously, and every output is defined during and after reset. DONE stays low until READY, and a new pass starts whenever READY rises. In the main bench's read run and in the late-supply bench the RTL runs under ngspice's d_cosim (Icarus), and its outputs reach the macro through kit buffer cells, so the macro sees real edges. The main bench writes word r bit r for r = 0 to 7, each bit in a run of its own from the operating point, without the sequencer and with every antifuse at R_OFF; the eight runs go side by side, and the written antifuses are at R_ON for the read run. No main-bench run ramps the supplies from zero. Each write run raises A, D and PGM, then WLEN 0.2 us later, and STROBE 0.8 us after A for 1.5 us, so that STROBE is already high when the FIRE delay (at most 485 ns after WLEN) ends and starts the pulse. The target's antifuse is switched to R_ON 1 us into the pulse, as a rupture would, and the run ends with a read-back of the word at the datasheet's shortest program-then-read timing: WLEN falls 100 ns after STROBE, PGM and D 1 ns later as SAEN rises, PRE_N falls 0.7 us after STROBE for 20 ns, and Q is taken 40 ns after WLEN rises again. Each wrong bit of a read-back counts in main.errors. The read bench, which runs at every corner and pattern, drives the sequencer's exact word timing from PWL sources through the same buffers instead. Its runs of patterns 0 and 1 read the array alone (finbrak_array), with each word line and row select from a kit buffer as the margin bench drives them, because the read rows hold from the word line's rise and the main bench already reads through the decoder at every corner; the decoder's 516 MOS devices then stay out of each time point. The run with every bit programmed (pattern 2), which gives the supply current of the whole macro, reads through the macro's pins. Any XSPICE device makes ngspice lower its truncation-error tolerance to 1, which made one sequenced read from power-up take 21 minutes on a loaded machine. The default 7 (option xtrtol) stopped on the time step in the supply ramp, so the sequenced runs and the read bench start at the operating point, where the VPP clamp has released, and use the default with a relative tolerance of 1e-3. The late-supply run starts with VDD on and VPP off, so it still passes through the clamp's release.

## Model

model/finbrak_model.sv is a real-number SystemVerilog model of the macro with the macro's pins. Its supplies and IREF are set by a task (`set_supplies`), its antifuse resistances by another (`set_resistance`), so it reads any pattern and any R_ON, and its parameters come from a file (`load_parameters`, one `name value` line each, which stops on a missing or garbled line). The read path is in finbrak_model and the program path and READY in finbrak_program (model/finbrak_program.sv), which finbrak_model instantiates.

Read. The model integrates each column's sense node and bitline and the three shared bias lines in 10 ps steps. A selected programmed cell drives (VDD - V_BL) / (R_ON + R_path) into its bitline until the access device cuts off, a blank one its leakage, and the column's other cells add their leakage at V_BL. The clamp passes I_B less the cell current, the reference source feeds I_P, and the sense node moves with the difference over its capacitance, with the couplings into and from VCLAMP, VPB and VNB that a precharge and a word line kick. Q follows the sense node through the output inverter's threshold and delay. The word line follows WLEN after the decoder's delay, and the array's precharge follows PRE_N after its own. Q is X while SAEN is low or gated, for a word line that rises before the bias lines have settled after SAEN, and when VDD is more than 1% off the parameters' corner. The model also gives the read's supply current.

Program. FIRE, ARM and its delay, PA, DIS and the latches follow the interlock above. VWP ramps between VDD and VPP with the gate supply's delays and edge times, and VWPHI falls at its threshold. The selected antifuse sees VWP less the drops of the switch, the row driver and the column path for its resistance, with the column pull-down's current limit after a rupture, and the unselected antifuses on the row see VWP less the channel node's precharge and boost. `sense_off` holds the read off from PGM until the discharge clears, and the model keeps the time from STROBE falling to that release. READY follows VPP's assert and release levels and IOK's threshold on IREF, after the VPP clamp's delay once VDD is good.

Parameters. The model bench (tools/model_bench.py) runs short decks of the blocks at its corner through signoff's netlist and header: benches/model/read_column.inc (the drawn column, extracted, with the reference, the blocking bias, the gate supply, a gate driver and a column driver), read_reference.inc, read_decoder.inc, program_interlock.inc, program_path.inc, program_channel.inc and ready_supplies.inc. tools/model_params.py and tools/model_program_params.py turn what the decks print into the parameter file, and no parameter is taken from a whole-array read or fitted to the transistors' access time. The bench then reads words 0 to 2 of the checkerboard with the model (model/read_tb.sv in Icarus) and with the transistors (benches/model/transistor_read.inc, the array alone with the extracted column in all eight places, word lines from kit buffers, the same timing), and prints the access times, the trip points, the cell currents and their error for the row model_access.

The transistor read has no decoder, so its precharge and word line move together, while the model's array sees the decoder's PRE_N release 0.10 to 0.23 ns before the word line. With the model given the transistor read's simultaneous timing (a run outside CI), its access time came out 3.0 to 6.1% slower than the transistors' at the five corners, so part of the agreement in the row comes from that lead.

## Budgets

Read margin at 1.08 V, R_ON 50 kOhm, offsets added linearly:

| item | budget |
|---|---|
| V_BL | 0.2 V while the clamp conducts |
| R_path: AT, BM and the gate line's share of the VDD path | at most 7 kOhm (AT and BM 2.9 to 6.6 kOhm over the five corners at -40 and 125 C, with AT 1 um and BM 1 um, in a DC run of one schematic cell) |
| programmed cell current at the trip point | at least 14 uA |
| trip current | 3.6 uA |
| offsets, 3 sigma: sink 0.25, source 0.2 | 0.45 uA |
| 15 programmed unselected cells at 125 C, V_BL 0.2 V | at most 0.3 uA, away from the programmed side |
| margins | programmed 10 uA, blank 3.1 uA |

The stretch row (R_ON 200 kOhm) gives about 4.3 uA at 1.08 V against the 3.6 uA trip, so it is expected to pass with a small margin.

Access, slow 1.08 V at -40 and 125 C: word line at the far cell 2 ns, bitline and clamp settling 5 ns, sense node swing 4 ns, output stage 2 ns. That is 13 ns against the 25 ns limit, and the sequencer latches at 40 ns.

Supply current, typical, one word every 100 ns, every bit programmed, with SAEN high through the whole pass: cells and sinks 8 x 17 uA, sources 8 x 4.8 uA, IREF 12 uA (drawn from VDD), replica 8 uA, blocking bias 20 uA, monitors 7 uA, switching 10 uA: about 230 uA against 500 uA.

Program stress over the pulse. The selected antifuse is judged over the 10 us that begin 0.5 us after STROBE rises (VWP has settled at VPP by then), and every other limit from STROBE rising until 0.5 us after it falls, so both ramps count. The unselected antifuse stress peaks just after the rising ramp, before R_OFF and tunnelling lift the channel node.

| oxide | limit | how it is held |
|---|---|---|
| selected AF | at least 2.95 V | VWP within 10 mV of VPP and CH within 10 mV of VSS |
| unselected AF, programmed row | at most 2.6 V | CH at least 1.0 V at VPP 3.6 V, from precharge plus boost. At ss -40 C and VDD 1.08 V the precharge through AT is only 0.70 V. BM stays on through the boost, so its channel shares the boost charge, and BM is 1 um wide to keep that share small (CH peaks at 1.23 V there in the prog bench). The cell current needs only 6.4 uA (the 3.6 uA trip, the 2 uA margin and the sense offset), so R_path may grow further if the boost needs it |
| AT | at most 1.32 V | MID at most VGBM - Vt(hv) |
| logic, decoder, sense | at most 1.32 V | static during the pulse |
| BM, drivers, biases | at most 3.6 V | VPP = 3.6 V at fast leaves no room above the rail |

In the whole-circuit benches the sequencer and the program pins reach the macro's pins through kit multiplexer cells, selected by the bench, so neither fights the other.

The oxide voltage of a MOS is the larger of \|Vgs\| and \|Vgd\|, and \|Vgb\| while the channel is in accumulation. The stress measurement (tools/stress.py) reads every device's terminals from the program bench and prints the rows over the pulse, and whole-sequence maxima from WLEN rising to PGM falling, both raw and as the largest voltage held for 1 ns.
