// Break-before-make throw sequencer

module pt_sequencer #(
  parameter int GENTLE_DWELL = 128
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] sel,
  input  logic       gentle,
  output logic [3:0] ser_on,
  output logic [3:0] sh_on,
  output logic       fast
);

  localparam int COUNT_WIDTH = $clog2(GENTLE_DWELL);

  logic                   made;
  logic [1:0]             target;
  logic [COUNT_WIDTH-1:0] count;
  logic                   count_clk;

  logic [3:0] target_arm;
  logic       arm_on;
  logic       idle;
  logic       change;
  logic       bias_settling;
  logic       dwelling;
  logic       make_ready;
  logic       shunt_due;

  // Decode the phase from the arms
  assign target_arm    = 4'b0001 << target;
  assign arm_on        = |ser_on;
  assign idle          = ser_on[target];
  assign change        = idle && sel != target;
  assign bias_settling = arm_on && !ser_on[target];
  assign dwelling      = !arm_on && !fast;
  assign make_ready    = made && !arm_on && &sh_on;
  assign shunt_due     = dwelling && count == COUNT_WIDTH'(GENTLE_DWELL - 2);

  // Arms, range and target
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      made   <= 1'b0;
      target <= 2'd0;
      fast   <= 1'b1;
      ser_on <= 4'b0000;
      sh_on  <= 4'b1111;
    end else if (!made) begin
      // Make the first throw without a break
      made   <= 1'b1;
      target <= sel;
      fast   <= !gentle;
      ser_on <= 4'b0001 << sel;
      sh_on  <= ~(4'b0001 << sel);
    end else if (change) begin
      target <= sel;
      fast   <= !gentle;

      // Delay the break one edge on a gentle to fast change so the bias settles first
      if (gentle || fast) ser_on <= 4'b0000;
      if (!gentle && fast) sh_on <= 4'b1111;
    end else if (bias_settling) begin
      ser_on <= 4'b0000;
      sh_on  <= 4'b1111;
    end else if (make_ready) begin
      ser_on <= target_arm;
      sh_on  <= ~target_arm;
    end else if (shunt_due) begin
      sh_on <= 4'b1111;
    end
  end

  // Dwell counter
  pt_clock_gate count_gate (
    .clk      (clk),
    .enable   (dwelling),
    .gated_clk(count_clk)
  );

  always_ff @(posedge count_clk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else if (count == COUNT_WIDTH'(GENTLE_DWELL - 1)) count <= '0;
    else count <= count + 1'b1;
  end

endmodule
