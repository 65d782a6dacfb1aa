// =====================================================================
// gotrim_fsm_tb.sv
// Self-checking search bench on a sensor table stub
// =====================================================================

`timescale 1ns / 1ps

module gotrim_fsm_tb;

  // =================================================================
  // Settings
  // =================================================================

  localparam int  CORNERS      = 5;
  localparam int  CODES        = 32;
  localparam int  TARGETS      = CODES + 1;
  localparam real PERIOD_NS    = 100.0;
  localparam real DECISION_NS  = 10.0;
  // The FSM waits SETTLE_COUNT rising edges after the one that raises en;
  // its first decision falls on FIRST_DECISION_EDGE, the last on DONE_EDGE.
  localparam int  SETTLE_COUNT = 8;
  localparam int  FIRST_DECISION_EDGE = SETTLE_COUNT + 3;
  localparam int  DONE_EDGE    = SETTLE_COUNT + 11;
  localparam int  HOLD_CYCLES  = 64;
  localparam real BEYOND_MV    = 1.0;
  localparam int  LIMIT_CYCLES = 200000;

  string corner_names [CORNERS] = '{"tt", "ss", "ff", "ff_low_vdd", "ff_high_rc"};

  // =================================================================
  // Device and clock
  // =================================================================

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'b0;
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

  always #(PERIOD_NS / 2) clk = ~clk;

  // =================================================================
  // Sensor table
  // =================================================================

  // SNS - TAP in mV, by corner and code
  real sensor [CORNERS][CODES];

  // tab, line feed, carriage return or space
  function automatic bit blank(input byte character);
    return character == 8'h09 || character == 8'h0a || character == 8'h0d || character == 8'h20;
  endfunction

  // The columns are taken in corner_names order, so the header line
  // "# code tt ss ff ff_low_vdd ff_high_rc" must name them in that order
  // ahead of the first row. A table whose columns were written in another
  // order is refused rather than read under the wrong corners.
  task automatic read_header(input string path, input string line);
    int    count;
    string word;

    // words after "# code", each checked against its corner as it ends
    count = 0;
    word  = "";
    for (int n = 0; n <= line.len(); n++) begin
      if (n == line.len() || blank(line[n])) begin
        if (word.len() > 0) begin
          if (count >= 2 && count < CORNERS + 2 && word != corner_names[count - 2]) begin
            $display("Error: sensor table %s header names column %0d %s, not %s",
                     path, count, word, corner_names[count - 2]);
            $finish;
          end
          count++;
        end
        word = "";
      end else begin
        word = {word, line.substr(n, n)};
      end
    end

    if (count != CORNERS + 2) begin
      $display("Error: sensor table %s header names %0d columns, not code and %0d corners",
               path, count - 1, CORNERS);
      $finish;
    end
  endtask

  task automatic read_table(input string path);
    int    file;
    int    row;
    int    fields;
    int    number;
    bit    header;
    real   values [CORNERS];
    string line;
    string extra;

    file = $fopen(path, "r");
    if (file == 0) begin
      $display("Error: cannot open the sensor table %s", path);
      $finish;
    end

    row    = 0;
    header = 1'b0;
    while ($fgets(line, file) != 0) begin
      if (line.len() >= 7 && line.substr(0, 6) == "# code ") begin
        if (header || row > 0) begin
          $display("Error: sensor table %s has a header line after its first header or row", path);
          $finish;
        end
        read_header(path, line);
        header = 1'b1;
        continue;
      end
      if (line.len() == 0 || line[0] == "#" || line == "\n")
        continue;
      if (!header) begin
        $display("Error: sensor table %s has no '# code' header line ahead of its rows", path);
        $finish;
      end
      fields = $sscanf(line, "%d %f %f %f %f %f %s", number,
                       values[0], values[1], values[2], values[3], values[4], extra);
      if (fields != 6 || number != row || row >= CODES) begin
        $display("Error: sensor table row %0d is not 'code tt ss ff ff_low_vdd ff_high_rc': %s",
                 row, line);
        $finish;
      end
      for (int c = 0; c < CORNERS; c++)
        sensor[c][row] = values[c];
      row++;
    end
    $fclose(file);

    if (row != CODES) begin
      $display("Error: sensor table holds %0d codes, not %0d", row, CODES);
      $finish;
    end
  endtask

  // =================================================================
  // Comparator stub
  // =================================================================

  // The stub decides on the rising edge and leaves cmp unknown for the
  // decision time, so a decision sampled too early turns the code to x.
  // While en is low the comparator is off, and the stub toggles cmp every
  // cycle to show that a settled code no longer follows it.
  int  corner;
  real target;
  real level;

  always @(posedge clk) begin
    if (en === 1'b1) begin
      level = sensor[corner][code] - target;
      cmp <= 1'bx;
      #(DECISION_NS) cmp <= (level > 0.0);
    end else begin
      cmp <= ~cmp;
    end
  end

  // =================================================================
  // Expected code
  // =================================================================

  // cmp high means SNS above TAP plus the target, that is, too little
  // current, so the search keeps that bit. Where the table falls with code,
  // the expected code is the highest one whose SNS - TAP lies above the
  // target, 0 where none does and 31 where every code does. Where the table
  // does not fall monotonically the target can be crossed more than once,
  // and the expected code is the crossing that a bisection of the table
  // reaches, as the SAR does. A tie decides low at both.
  function automatic int expected_code(int c, real offset);
    int low  = 0;
    int high = CODES;
    while (high - low > 1) begin
      int middle = (low + high) / 2;
      if (sensor[c][middle] - offset > 0.0)
        low = middle;
      else
        high = middle;
    end
    return low;
  endfunction

  function automatic bit falls_monotonically(int c);
    for (int n = 1; n < CODES; n++)
      if (!(sensor[c][n] < sensor[c][n - 1]))
        return 0;
    return 1;
  endfunction

  // =================================================================
  // Checks
  // =================================================================

  int checks   = 0;
  int failures = 0;
  int cases    = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s target %.3f mV at %0t: %s", corner_names[corner], target, $time, what);
    end
  endtask

  task automatic check_reset_outputs(input string when);
    check(code === 5'd16, $sformatf("code %b in reset %s, not 10000", code, when));
    check(en   === 1'b0,  $sformatf("en %b in reset %s, not 0", en, when));
    check(done === 1'b0,  $sformatf("done %b in reset %s, not 0", done, when));
  endtask

  // Both reset tasks start on a falling edge and move rst_n a quarter
  // period later, away from both clock edges.
  task automatic assert_reset(input int cycles, input string when);
    #(PERIOD_NS / 4) rst_n = 1'b0;
    #1 check_reset_outputs(when);
    repeat (cycles) begin
      @(negedge clk);
      check_reset_outputs(when);
    end
  endtask

  task automatic release_reset;
    #(PERIOD_NS / 4) rst_n = 1'b1;
  endtask

  // en and done are checked at every falling edge from release, counted in
  // rising edges since release, up to last_edge.
  task automatic follow_search(input int last_edge);
    int edges = 0;
    while (edges < last_edge) begin
      @(posedge clk);
      edges++;
      @(negedge clk);
      check(en   === (edges >= 1 && edges < DONE_EDGE),
            $sformatf("en %b after rising edge %0d", en, edges));
      check(done === (edges >= DONE_EDGE),
            $sformatf("done %b after rising edge %0d", done, edges));
      if (edges < FIRST_DECISION_EDGE)
        check(code === 5'd16, $sformatf("code %b after rising edge %0d, before the first decision", code, edges));
    end
  endtask

  task automatic full_search(input int expected, input string which);
    logic [4:0] settled;

    follow_search(DONE_EDGE);
    check(code === expected[4:0],
          $sformatf("%s search settled on code %0d, expected %0d", which, code, expected));

    settled = code;
    repeat (HOLD_CYCLES) begin
      @(negedge clk);
      check(code === settled && done === 1'b1 && en === 1'b0,
            $sformatf("after done code %b en %b done %b, held code %b", code, en, done, settled));
    end
  endtask

  // =================================================================
  // One case
  // =================================================================

  // The search is cut short by a reset after a number of edges that steps
  // through every point of the search from case to case.
  task automatic run_case(input int c, input real offset, input int expected);
    int cut_edge;

    corner   = c;
    target   = offset;
    cut_edge = 1 + cases % (DONE_EDGE - 1);

    assert_reset(2, "before the search");
    release_reset();
    full_search(expected, "first");

    assert_reset(1, "after done");
    release_reset();
    follow_search(cut_edge);
    assert_reset(2, $sformatf("after rising edge %0d of the search", cut_edge));
    release_reset();
    full_search(expected, "restarted");

    cases++;
  endtask

  // =================================================================
  // Sequence
  // =================================================================

  initial begin
    string path;
    real   lowest;
    real   highest;
    real   offset;
    int    expected;
    logic [CODES-1:0] reached;

    if (!$value$plusargs("table=%s", path)) begin
      $display("Error: no +table=PATH given");
      $finish;
    end
    read_table(path);

    // Watchdog
    fork
      begin
        repeat (LIMIT_CYCLES) @(posedge clk);
        $display("Error: the bench ran past %0d cycles", LIMIT_CYCLES);
        $finish;
      end
    join_none

    // The first case asserts reset from high, so the asynchronous reset
    // sees a falling edge rather than a level set at time zero.
    rst_n = 1'b1;
    @(negedge clk);

    for (int c = 0; c < CORNERS; c++) begin
      if (!falls_monotonically(c))
        $display("note: SNS - TAP at %s does not fall monotonically with code", corner_names[c]);

      // Targets between adjacent codes
      lowest  = sensor[c][0];
      highest = sensor[c][0];
      reached = '0;
      for (int n = 0; n < CODES - 1; n++) begin
        offset   = (sensor[c][n] + sensor[c][n + 1]) / 2.0;
        expected = expected_code(c, offset);
        reached[expected] = 1'b1;
        run_case(c, offset, expected);
        if (sensor[c][n + 1] < lowest)  lowest  = sensor[c][n + 1];
        if (sensor[c][n + 1] > highest) highest = sensor[c][n + 1];
      end

      // Targets beyond the span
      for (int k = 0; k < 2; k++) begin
        offset   = (k == 0) ? highest + BEYOND_MV : lowest - BEYOND_MV;
        expected = expected_code(c, offset);
        reached[expected] = 1'b1;
        run_case(c, offset, expected);
      end

      // A table that falls with code must give every code as a target
      if (falls_monotonically(c) && reached !== '1) begin
        $display("Error: the targets at %s reach codes %b, not all 32", corner_names[c], reached);
        $finish;
      end
    end

    $display("gotrim_fsm_tb: cases %0d checks %0d failures %0d", cases, checks, failures);
    $finish;
  end

endmodule
