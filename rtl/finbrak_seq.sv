// Power-up sequencer that reads every finbrak word into shadow latches.
`timescale 1ns / 1ps

module finbrak_seq (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         ready,
  input  logic [7:0]   q,
  output logic [3:0]   a,
  output logic         wlen,
  output logic         pre_n,
  output logic         saen,
  output logic         done,
  output logic [127:0] trim
);

  // WORD PHASES
  localparam logic [2:0] PRECHARGE = 3'd0;
  localparam logic [2:0] WORD_ON   = 3'd1;
  localparam logic [2:0] EVALUATE  = 3'd2;
  localparam logic [2:0] WORD_OFF  = 3'd3;
  localparam logic [2:0] RECOVER   = 3'd4;

  // SAEN leads the first word line by 16 cycles (320 ns at 50 MHz), so that VNB, VPB and VCLAMP are
  // within 1% of their settled levels when word 0 is latched. With no lead they were 1.8% off at ss 125 C.
  localparam int          SETTLE_CYCLES = 16;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // READY SYNCHRONISER
  logic [1:0] ready_sync;
  logic       ready_seen;  // ready_sync[1] one cycle late, for the rising edge
  logic       ready_good;
  logic       ready_rise;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      ready_sync <= 2'b00;
      ready_seen <= 1'b0;
    end else begin
      ready_sync <= {ready_sync[0], ready};
      ready_seen <= ready_sync[1];
    end

  assign ready_good = ready_sync[1];
  assign ready_rise = ready_sync[1] & ~ready_seen;

  // PASS STATE
  logic       running, running_next;
  logic [3:0] word, word_next;
  logic [2:0] phase, phase_next;
  logic [4:0] settle, settle_next;  // cycles left before word 0's precharge
  logic       done_next;
  logic       capture;

  always_comb begin
    running_next = running;
    word_next    = word;
    phase_next   = phase;
    settle_next  = settle;
    done_next    = done;
    capture      = running && settle == 0 && phase == EVALUATE;

    if (!ready_good) begin
      running_next = 1'b0;
      word_next    = '0;
      phase_next   = PRECHARGE;
      settle_next  = '0;
      done_next    = 1'b0;
    end else if (ready_rise) begin
      running_next = 1'b1;
      word_next    = '0;
      phase_next   = PRECHARGE;
      settle_next  = 5'(SETTLE_CYCLES);
      done_next    = 1'b0;
    end else if (running) begin
      if (settle != 0) begin
        settle_next = settle - 5'd1;
      end else if (phase != RECOVER) begin
        phase_next = phase + 3'd1;
      end else begin
        phase_next = PRECHARGE;
        word_next  = word + 4'd1;
        if (word == 4'd15) begin
          running_next = 1'b0;
          done_next    = 1'b1;
        end
      end
    end
  end

  // Outputs are registered from the next state so that the macro never sees a decode glitch.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      running <= 1'b0;
      word    <= '0;
      phase   <= PRECHARGE;
      settle  <= '0;
      a       <= '0;
      wlen    <= 1'b0;
      pre_n   <= 1'b1;
      saen    <= 1'b0;
      done    <= 1'b0;
    end else begin
      running <= running_next;
      word    <= word_next;
      phase   <= phase_next;
      settle  <= settle_next;
      a       <= word_next;
      wlen    <= running_next && settle_next == 0 && (phase_next == WORD_ON || phase_next == EVALUATE);
      pre_n   <= !(running_next && settle_next == 0 && phase_next == PRECHARGE);
      saen    <= running_next;
      done    <= done_next;
    end

  // SHADOW LATCHES
  // Q is taken on the edge that ends the second evaluation cycle, 40 ns after WLEN rose.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)     trim <= '0;
    else if (capture) trim[word*8 +: 8] <= q;

endmodule
