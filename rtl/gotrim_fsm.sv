// =====================================================================
// gotrim_fsm.sv
// Five-bit SAR calibration of the bias current
// =====================================================================

module gotrim_fsm (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       en,
  output logic       done
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    DECIDE,
    FINISHED
  } state_t;

  state_t     state;
  logic [4:0] trial;
  logic       decision;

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
      state <= IDLE;
      trial <= 5'b10000;
      code  <= 5'b10000;
      en    <= 1'b0;
      done  <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          en    <= 1'b1;
          state <= SETTLE;
        end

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
