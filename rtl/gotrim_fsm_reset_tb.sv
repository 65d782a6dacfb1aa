// =====================================================================
// gotrim_fsm_reset_tb.sv
// Known outputs from power-up through reset and search
// =====================================================================

`timescale 1ns / 1ps

module gotrim_fsm_reset_tb;

  // =================================================================
  // Settings
  // =================================================================

  localparam real PERIOD_NS     = 100.0;
  localparam int  RESET_CYCLES  = 3;
  localparam int  SETTLE_COUNT  = 8;
  localparam int  FIRST_DECISION_EDGE = SETTLE_COUNT + 3;
  localparam int  DONE_EDGE     = SETTLE_COUNT + 11;
  localparam int  AFTER_CYCLES  = 20;

  // Decisions from the first on, each setting its own bit
  localparam logic [4:0] PATTERN = 5'b10110;

  // =================================================================
  // Device and stimulus
  // =================================================================

  // rst_n and cmp start unknown. rst_n goes low at 1 ns, as a power-on
  // reset net does, so the asynchronous reset sees a falling edge before
  // the first clock edge at 100 ns. cmp stays unknown through reset.
  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  wire  [4:0] code;
  wire        en;
  wire        done;

  gotrim_fsm dut (
    .clk   (clk),
    .rst_n (rst_n),
    .cmp   (cmp),
    .code  (code),
    .en    (en),
    .done  (done)
  );

  initial begin
    #(PERIOD_NS / 2);
    forever #(PERIOD_NS / 2) clk = ~clk;
  end

  // =================================================================
  // Checks
  // =================================================================

  int checks          = 0;
  int failures        = 0;
  int unknown_outputs = 0;

  function automatic int unknown_bits(logic [6:0] outputs);
    int count = 0;
    for (int n = 0; n < 7; n++)
      if (outputs[n] !== 1'b0 && outputs[n] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic sample(input string when, input logic [4:0] want_code,
                        input logic want_en, input logic want_done);
    int unknown;

    checks++;
    unknown = unknown_bits({code, en, done});
    if (unknown > 0) begin
      unknown_outputs += unknown;
      $display("UNKNOWN at %0t %s: code %b en %b done %b", $time, when, code, en, done);
    end else if (code !== want_code || en !== want_en || done !== want_done) begin
      failures++;
      $display("FAIL at %0t %s: code %b en %b done %b, expected %b %b %b",
               $time, when, code, en, done, want_code, want_en, want_done);
    end
  endtask

  // =================================================================
  // Sequence
  // =================================================================

  initial begin
    int edges;
    int decisions;

    // Power-up, before the first clock edge
    #1 rst_n = 1'b0;
    #1  sample("at power-up", 5'd16, 1'b0, 1'b0);
    #48 sample("at power-up", 5'd16, 1'b0, 1'b0);
    #49 sample("at power-up", 5'd16, 1'b0, 1'b0);

    // Clocked in reset, sampled after both edges
    repeat (RESET_CYCLES) begin
      @(posedge clk) #1 sample("in reset", 5'd16, 1'b0, 1'b0);
      @(negedge clk) #1 sample("in reset", 5'd16, 1'b0, 1'b0);
    end

    // Release between edges with cmp known from here on
    #(PERIOD_NS / 4);
    cmp   = PATTERN[4];
    rst_n = 1'b1;
    #1 sample("at release", 5'd16, 1'b0, 1'b0);

    // Search, the pattern moved on after each decision
    edges     = 0;
    decisions = 0;
    while (edges < DONE_EDGE + AFTER_CYCLES) begin
      @(posedge clk);
      edges++;
      if (edges >= FIRST_DECISION_EDGE && (edges - FIRST_DECISION_EDGE) % 2 == 0 && decisions < 4) begin
        decisions++;
        cmp = PATTERN[4 - decisions];
      end
      #1 sample($sformatf("after rising edge %0d", edges), code,
                edges >= 1 && edges < DONE_EDGE, edges >= DONE_EDGE);
      @(negedge clk) #1;
      if (edges >= DONE_EDGE)
        sample($sformatf("after done, edge %0d", edges), PATTERN, 1'b0, 1'b1);
      else
        sample($sformatf("searching, edge %0d", edges), code, 1'b1, 1'b0);
    end

    // Reset after done
    #(PERIOD_NS / 4) rst_n = 1'b0;
    #1 sample("reset after done", 5'd16, 1'b0, 1'b0);
    @(posedge clk) #1 sample("reset after done", 5'd16, 1'b0, 1'b0);

    $display("gotrim_fsm_reset_tb: checks %0d failures %0d unknown_outputs %0d",
             checks, failures, unknown_outputs);
    $finish;
  end

endmodule
