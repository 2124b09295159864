// Pin wrapper that lets ngspice run the sequencer through d_cosim.
`timescale 1ns / 1ps

// The Icarus shim moves at most 32 bits a port, so the trims leave in four words.
module finbrak_seq_cosim (
  input  logic [10:0] pins,     // clk, rst_n, ready, q[7:0]
  output logic [7:0]  control,  // a[3:0], wlen, pre_n, saen, done
  output logic [31:0] trim3,    // trim[127:96]
  output logic [31:0] trim2,
  output logic [31:0] trim1,
  output logic [31:0] trim0
);

  logic [127:0] trim;

  finbrak_seq sequencer (
    .clk   (pins[10]),
    .rst_n (pins[9]),
    .ready (pins[8]),
    .q     (pins[7:0]),
    .a     (control[7:4]),
    .wlen  (control[3]),
    .pre_n (control[2]),
    .saen  (control[1]),
    .done  (control[0]),
    .trim  (trim)
  );

  assign {trim3, trim2, trim1, trim0} = trim;

endmodule
