// =====================================================================
// gotrim_fsm_cosim.sv
// Vector-port wrapper of gotrim_fsm for d_cosim
// =====================================================================

// Port vectors
// d_cosim connects the first node of each list to the most significant
// bit, and Verilator reorders scalar ports, so every signal goes through
// one vector a direction:
//
//   inputs[2]    clk      first input node
//   inputs[1]    rst_n
//   inputs[0]    cmp
//   outputs[6:2] code     code[4] on the first output node
//   outputs[1]   en
//   outputs[0]   done

module gotrim_fsm_cosim (
  input  logic [2:0] inputs,
  output logic [6:0] outputs
);

  logic [4:0] code;
  logic       en;
  logic       done;

  gotrim_fsm fsm (
    .clk   (inputs[2]),
    .rst_n (inputs[1]),
    .cmp   (inputs[0]),
    .code  (code),
    .en    (en),
    .done  (done)
  );

  assign outputs = {code, en, done};

endmodule
