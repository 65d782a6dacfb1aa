// =====================================================================
// gotrim_fsm.sv
// Five-bit SAR calibration of the bias current
// =====================================================================

module gotrim_fsm #(
  // Clocks from reset release to the first trial, for the bias to start up
  // and the sensor to settle: at least twice the slowest start-up at any
  // corner (0.32 us at ss, 1.62 V, -40 C), at most 12 so that the search
  // ends early in the calibration transient.
  parameter int SETTLE_COUNT = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       en,
  output logic       done
);

  typedef enum logic [2:0] {
    IDLE,
    START,
    SETTLE,
    DECIDE,
    FINISHED
  } state_t;

  state_t     state;
  logic [4:0] trial;
  logic       decision;
  logic [3:0] wait_count;

  // Decision capture
  // The comparator evaluates on the rising edge that enters DECIDE. Its
  // output is sampled on the falling edge half a period later, so the
  // next evaluation can never race the sample.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      decision <= 1'b0;
    else if (state == DECIDE)
      decision <= cmp;
  end

  // Search sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      trial      <= 5'b10000;
      code       <= 5'b10000;
      en         <= 1'b0;
      done       <= 1'b0;
      wait_count <= 4'd0;
    end else begin
      case (state)
        IDLE: begin
          en         <= 1'b1;
          wait_count <= 4'(SETTLE_COUNT - 1);
          state      <= START;
        end

        // SETTLE_COUNT rising edges with the sensor on and the mid-scale
        // code applied, before the first trial's settling clock
        START:
          if (wait_count == 4'd0)
            state <= SETTLE;
          else
            wait_count <= wait_count - 4'd1;

        SETTLE:
          state <= DECIDE;

        DECIDE: begin
          code  <= (decision ? code : code & ~trial) | (trial >> 1);
          trial <= trial >> 1;
          if (trial[0]) begin
            en    <= 1'b0;
            done  <= 1'b1;
            state <= FINISHED;
          end else begin
            state <= SETTLE;
          end
        end

        default:
          state <= FINISHED;
      endcase
    end
  end

endmodule
