// Sequencer testbench

`timescale 1ns / 1ps

module pt_sequencer_model #(
  parameter int GENTLE_DWELL = 128
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] sel,
  input  logic       gentle,
  output logic [3:0] ser_expected,
  output logic [3:0] sh_expected,
  output logic       fast_expected,
  output logic       busy,
  output logic       dwelling
);

  typedef enum {AWAIT_FIRST, HOLD, SETTLE_BIAS, AWAIT_MAKE, DWELL} phase_type;

  phase_type phase;
  int        current;
  int        next_throw;
  int        since_break;
  bit        last_gentle;

  int fast_breaks = 0;
  int gentle_breaks = 0;
  int bias_settles = 0;

  assign busy     = phase == SETTLE_BIAS || phase == AWAIT_MAKE || phase == DWELL;
  assign dwelling = phase == DWELL;

  task automatic make_next();
    current = next_throw;
    ser_expected = 4'b0000;
    ser_expected[current] = 1'b1;
    sh_expected = 4'b1111;
    sh_expected[current] = 1'b0;
    phase = HOLD;
  endtask

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase = AWAIT_FIRST;
      ser_expected = 4'b0000;
      sh_expected = 4'b1111;
      fast_expected = 1'b1;
    end else begin
      case (phase)
        AWAIT_FIRST: begin
          next_throw = sel;
          last_gentle = gentle;
          fast_expected = !gentle;
          make_next();
        end
        HOLD: begin
          if (sel != current) begin
            next_throw = sel;
            fast_expected = !gentle;
            if (gentle) begin
              ser_expected[current] = 1'b0;
              since_break = 0;
              gentle_breaks++;
              phase = DWELL;
            end else if (last_gentle) begin
              bias_settles++;
              phase = SETTLE_BIAS;
            end else begin
              ser_expected[current] = 1'b0;
              sh_expected[current] = 1'b1;
              fast_breaks++;
              phase = AWAIT_MAKE;
            end
            last_gentle = gentle;
          end
        end
        SETTLE_BIAS: begin
          ser_expected[current] = 1'b0;
          sh_expected[current] = 1'b1;
          phase = AWAIT_MAKE;
        end
        AWAIT_MAKE: make_next();
        DWELL: begin
          since_break++;
          if (since_break == GENTLE_DWELL - 1) sh_expected[current] = 1'b1;
          if (since_break == GENTLE_DWELL) make_next();
        end
      endcase
    end
  end

endmodule

module tb_pt_sequencer;

  localparam int SEED = 20240611;
  localparam int RANDOM_CYCLES = 60000;
  localparam int PROGRESS_INTERVAL = 10000;
  localparam int SHORT_DWELL = 5;
  localparam int REPORT_LIMIT = 10;

  typedef enum {HOLD_SELECT, EVERY_EDGE, DURING_DWELL, WAIT_IDLE, RESET_MID} style_type;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [1:0] sel;
  logic       gentle;

  logic [3:0] ser_on, sh_on, ser_expected, sh_expected;
  logic       fast, fast_expected, busy, dwelling;
  logic [3:0] short_ser_on, short_sh_on, short_ser_expected, short_sh_expected;
  logic       short_fast, short_fast_expected, short_busy, short_dwelling;

  int seed = SEED;
  int failures = 0;
  int checks = 0;
  int reset_unknowns = 0;
  int reports = 0;
  int resets = 0;
  int mid_resets = 0;
  int dwell_select_changes = 0;
  int every_edge_cycles = 0;

  style_type  style;
  int         style_left = 0;
  int         idle_cycles = 0;
  int         idle_wait = 0;
  logic [1:0] previous_sel;

  always #5 clk = !clk;

  // Devices and models
  pt_sequencer dut (
    .clk(clk), .rst_n(rst_n), .sel(sel), .gentle(gentle),
    .ser_on(ser_on), .sh_on(sh_on), .fast(fast)
  );

  pt_sequencer_model model (
    .clk(clk), .rst_n(rst_n), .sel(sel), .gentle(gentle),
    .ser_expected(ser_expected), .sh_expected(sh_expected), .fast_expected(fast_expected),
    .busy(busy), .dwelling(dwelling)
  );

  pt_sequencer #(.GENTLE_DWELL(SHORT_DWELL)) short_dut (
    .clk(clk), .rst_n(rst_n), .sel(sel), .gentle(gentle),
    .ser_on(short_ser_on), .sh_on(short_sh_on), .fast(short_fast)
  );

  pt_sequencer_model #(.GENTLE_DWELL(SHORT_DWELL)) short_model (
    .clk(clk), .rst_n(rst_n), .sel(sel), .gentle(gentle),
    .ser_expected(short_ser_expected), .sh_expected(short_sh_expected),
    .fast_expected(short_fast_expected), .busy(short_busy), .dwelling(short_dwelling)
  );

  function automatic int random_below(int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  task automatic report(string name, string what, logic [3:0] actual, logic [3:0] expected);
    failures++;
    if (reports < REPORT_LIMIT)
      $display("FAIL %0t ns %s %s: got %b, expected %b", $time, name, what, actual, expected);
    reports++;
  endtask

  task automatic compare(string name,
                         logic [3:0] actual_ser, logic [3:0] actual_sh, logic actual_fast,
                         logic [3:0] expected_ser, logic [3:0] expected_sh, logic expected_fast);
    checks += 5;
    if (actual_ser !== expected_ser) report(name, "ser_on", actual_ser, expected_ser);
    if (actual_sh !== expected_sh) report(name, "sh_on", actual_sh, expected_sh);
    if (actual_fast !== expected_fast) report(name, "fast", actual_fast, expected_fast);

    // Check break-before-make directly
    if ($countones(actual_ser) > 1) report(name, "two series arms on", actual_ser, 4'b0000);
    if ((actual_ser & actual_sh) !== 4'b0000)
      report(name, "series and own shunt on", actual_ser & actual_sh, 4'b0000);
  endtask

  task automatic compare_all();
    compare("dut", ser_on, sh_on, fast, ser_expected, sh_expected, fast_expected);
    compare("short_dut", short_ser_on, short_sh_on, short_fast,
            short_ser_expected, short_sh_expected, short_fast_expected);
  endtask

  task automatic count_unknowns();
    logic [17:0] outputs;
    outputs = {ser_on, sh_on, fast, short_ser_on, short_sh_on, short_fast};
    foreach (outputs[bit_index])
      if ($isunknown(outputs[bit_index])) reset_unknowns++;
  endtask

  task automatic pick_style();
    style = style_type'(random_below(5));
    style_left = 100 + random_below(900);
    idle_cycles = 0;
    idle_wait = random_below(4);
  endtask

  task automatic apply_reset();
    int hold;
    #2 rst_n = 1'b0;
    resets++;
    if (busy) mid_resets++;
    #2 compare_all();
    hold = 1 + random_below(3);
    repeat (hold) begin
      @(negedge clk);
      compare_all();
      sel = random_below(4);
      gentle = random_below(2);
    end
    #2 rst_n = 1'b1;
  endtask

  task automatic drive_inputs();
    case (style)
      HOLD_SELECT: begin
        if (random_below(150) == 0) sel = sel + 1 + random_below(3);
        gentle = random_below(2);
      end
      EVERY_EDGE: begin
        sel = sel + 1 + random_below(3);
        gentle = random_below(4) == 0;
        every_edge_cycles++;
      end
      DURING_DWELL: begin
        if (dwelling) begin
          if (random_below(8) == 0) sel = random_below(4);
          gentle = random_below(2);
        end else if (!busy) begin
          sel = sel + 1 + random_below(3);
          gentle = random_below(4) != 0;
        end
      end
      WAIT_IDLE, RESET_MID: begin
        idle_cycles = busy ? 0 : idle_cycles + 1;
        if (idle_cycles > idle_wait) begin
          sel = model.current + 1 + random_below(3);
          gentle = random_below(2);
          idle_cycles = 0;
          idle_wait = random_below(4);
        end
      end
    endcase
  endtask

  // Reset test
  initial begin
    $display("reset test: unknown select and range inputs under reset");
    #1;
    rst_n = 1'b0;
    sel = 2'bxx;
    gentle = 1'bx;
    #2 count_unknowns();
    repeat (8) begin
      @(negedge clk);
      compare_all();
      count_unknowns();
    end

    $display("reset test: release with known inputs");
    sel = 2'd2;
    gentle = 1'b0;
    #2 rst_n = 1'b1;
    repeat (40) begin
      @(negedge clk);
      compare_all();
      count_unknowns();
    end

    $display("reset test: gentle change and gentle to fast change");
    sel = 2'd1;
    gentle = 1'b1;
    repeat (140) begin
      @(negedge clk);
      compare_all();
      count_unknowns();
    end
    sel = 2'd3;
    gentle = 1'b0;
    repeat (10) begin
      @(negedge clk);
      compare_all();
      count_unknowns();
    end
    $display("reset test: done, %0d unknown output bits", reset_unknowns);

    // Random run
    $display("random run: %0d cycles from seed %0d", RANDOM_CYCLES, SEED);
    previous_sel = sel;
    for (int cycle = 1; cycle <= RANDOM_CYCLES; cycle++) begin
      @(negedge clk);
      compare_all();
      if (dwelling && sel != previous_sel) dwell_select_changes++;
      previous_sel = sel;

      if (style_left == 0) pick_style();
      style_left--;

      if (random_below(4000) == 0 || (style == RESET_MID && busy && random_below(10) == 0))
        apply_reset();
      drive_inputs();

      if (cycle % PROGRESS_INTERVAL == 0)
        $display("random run: cycle %0d, %0d checks, %0d failures", cycle, checks, failures);
    end

    // Summary
    $display("coverage: %0d fast breaks, %0d gentle breaks, %0d gentle to fast settles",
             model.fast_breaks, model.gentle_breaks, model.bias_settles);
    $display("coverage: %0d select changes during a dwell, %0d every-edge cycles",
             dwell_select_changes, every_edge_cycles);
    $display("coverage: %0d resets, %0d in mid-transition", resets, mid_resets);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
