# Sequencer outputs unknown before the first clock edge

## Symptom

Under d_cosim, with RST_N held low from time zero, the sequencer outputs stayed unknown until the first rising clock edge, about 15 ns into the run. The Icarus testbench showed the same with rst_n initialised low.

## Cause

The flops use `always_ff @(posedge clk or negedge rst_n)`. A reset that is low from the start never makes a falling edge, so the event simulator applies the reset only at the next clock edge. Silicon resets on the level, so the RTL itself is correct.

## Fix

Both benches now assert reset with a real falling edge (1 ns after the start in benches/blocks/sequencer.sp, 1 ns in tests/rtl/finbrak_seq_tb.sv). PRE_N is high and every other output is low from 4 ns on. A whole-circuit bench that drives the sequencer must do the same.
