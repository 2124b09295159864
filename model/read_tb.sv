// Read testbench of the finbrak model: the sequencer's word timing on a patterned array.
`timescale 1ns / 1fs

module read_tb;

  localparam int ROWS = 16;
  localparam int COLUMNS = 8;
  localparam real BLANK = 1e9;           // antifuse of a blank cell (Ohm)
  localparam real IREF = 12e-6;          // reference current drawn from the IREF pin (A)
  localparam real LATCH = 40;            // latch after the word line rises (ns)

  logic [3:0] a = 0;
  logic wlen = 0, pre_n = 1, saen = 1, pgm = 0, strobe = 0;
  logic [7:0] d = 0;
  wire [7:0] q;
  wire ready;

  finbrak_model dut (.a(a), .wlen(wlen), .pre_n(pre_n), .saen(saen), .pgm(pgm), .strobe(strobe), .d(d), .q(q),
                     .ready(ready));

  string parameters;
  int pattern, words, errors, bit_errors;
  real ron;
  realtime edge_time [0:ROWS-1];        // the model's word-line rise of each word
  realtime last_change [0:ROWS-1][0:COLUMNS-1];
  real access_ns, cell_ua, supply_charge;
  bit word_seen [0:ROWS-1];
  int word;

  function automatic bit programmed(input int r, input int c);
    case (pattern)
      0: return (r + c) % 2 == 0;
      1: return (r + c) % 2 == 1;
      2: return 1;
      default: return 0;
    endcase
  endfunction

  // WORD LINE AND OUTPUTS
  // Access is measured as tools/access.py does: the last time within the latch window at which an
  // output changed, since it then held the other level before.
  always @(posedge dut.word_line) begin
    edge_time[word] = $realtime;
    word_seen[word] = 1;
  end

  logic [7:0] q_was = 'x;
  always @(q) begin
    for (int c = 0; c < COLUMNS; c++)
      if (q[c] !== q_was[c] && word_seen[word] && $realtime > edge_time[word]
          && $realtime <= edge_time[word] + LATCH)
        last_change[word][c] = $realtime;
    q_was = q;
  end

  always #0.1 if (saen && $realtime >= 100) supply_charge += dut.read_vdd_current * 0.1e-9;

  initial begin
    if (!$value$plusargs("params=%s", parameters)) begin
      $display("error: no +params=FILE");
      $finish;
    end
    if (!$value$plusargs("pattern=%d", pattern)) pattern = 0;
    if (!$value$plusargs("words=%d", words)) words = ROWS;
    if (!$value$plusargs("ron=%f", ron)) ron = 50e3;
    if (pattern < 0 || pattern > 3 || words < 1 || words > ROWS || ron <= 0) begin
      $display("error: pattern %0d, %0d words and R_ON %g Ohm are not a read", pattern, words, ron);
      $finish;
    end

    dut.load_parameters(parameters);
    dut.set_supplies(dut.parameter_value("vdd"), dut.parameter_value("vpp"), IREF);
    for (int r = 0; r < ROWS; r++)
      for (int c = 0; c < COLUMNS; c++) dut.set_resistance(r, c, programmed(r, c) ? ron : BLANK);
    supply_charge = 0;
    for (int w = 0; w < ROWS; w++) begin
      word_seen[w] = 0;
      for (int c = 0; c < COLUMNS; c++) last_change[w][c] = 0;
    end

    // WORDS
    // Address and precharge for 20 ns, the word line for 40 ns, Q taken as WLEN falls.
    bit_errors = 0;
    errors = 0;
    word = 0;
    #100;
    for (int w = 0; w < words; w++) begin
      word = w;
      a = w;
      pre_n = 0;
      #20 pre_n = 1;
      wlen = 1;
      #40;
      if ($isunknown(q)) begin
        $display("error: Q is unknown at the latch of word %0d", w);
        errors++;
      end
      for (int c = 0; c < COLUMNS; c++)
        if (q[c] !== programmed(w, c)) bit_errors++;
      if (w == 0) cell_ua = dut.cell_current[0] * 1e6;
      wlen = 0;
      #40;
    end

    // FIGURES
    access_ns = 0;
    for (int w = 0; w < words; w++) begin
      if (!word_seen[w]) begin
        $display("error: the word line of word %0d never rose", w);
        errors++;
      end
      for (int c = 0; c < COLUMNS; c++)
        if (last_change[w][c] > 0 && last_change[w][c] - edge_time[w] > access_ns)
          access_ns = last_change[w][c] - edge_time[w];
    end
    if (errors == 0) begin
      $display("model_access_ns = %.4f", access_ns);
      $display("model_trip_ua = %.4f", dut.trip_current(1) * 1e6);
      $display("model_cell_ua = %.4f", cell_ua);
      $display("model_bit_errors = %0d", bit_errors);
      $display("model_supply_ua = %.3f", supply_charge / (words * 100e-9) * 1e6);
    end
    $finish;
  end
endmodule
