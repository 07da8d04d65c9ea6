// Reset test: every output must be 0 or 1 from the moment reset is asserted.
`timescale 1ps / 1ps

module reset_tb;

  logic ref_clk, rst_n, div_clk, hop_req;
  logic [2:0] hop_point;
  logic [3:0] band;
  logic [2:0] m_sel;
  logic [3:0] icp;
  logic [5:0] vpre;
  logic en_bias, en_ring, en_loop, preset, div_rst, pfd_clr, locked, cal_fail;

  tileclk_ctrl dut (.*);

  wire [24:0] outputs = {band, m_sel, icp, vpre, en_bias, en_ring, en_loop, preset, div_rst, pfd_clr,
                         locked, cal_fail};

  integer div_seed = 1;
  integer hop_seed = 2;
  int unsigned unknown = 0;
  int unsigned checks = 0;
  bit checking = 0;
  bit random_inputs = 0;
  bit ref_running = 0;

  // sample every output bit four times a REF period
  always #1000 if (checking) begin
    checks++;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
  end

  always #2000 if (ref_running) ref_clk = (ref_clk === 1'b1) ? 1'b0 : 1'b1;

  // DIV toggles at random, from a fast overdriven divider to a slow one
  initial forever begin
    #($unsigned($random(div_seed)) % 3000 + 150);
    if (random_inputs) div_clk = (div_clk === 1'b1) ? 1'b0 : 1'b1;
  end

  always @(negedge ref_clk) if (random_inputs) begin
    hop_req = $random(hop_seed);
    hop_point = $random(hop_seed);
  end

  task automatic unknown_inputs();
    random_inputs = 0;
    ref_running = 0;
    ref_clk = 1'bx;
    div_clk = 1'bx;
    hop_req = 1'bx;
    hop_point = 3'bxxx;
  endtask

  initial begin
    unknown_inputs();
    rst_n = 1'bx;
    #1000 rst_n = 1'b0;
    #1 checking = 1;

    // reset held with unknown inputs, then with random ones and REF running
    #20000;
    random_inputs = 1;
    ref_running = 1;
    ref_clk = 1'b0;
    div_clk = 1'b0;
    #20333 rst_n = 1'b1;
    #(3000 * 4000);

    // a second reset in the middle of a run, again with unknown inputs
    unknown_inputs();
    rst_n = 1'b0;
    #20000;
    random_inputs = 1;
    ref_running = 1;
    ref_clk = 1'b0;
    div_clk = 1'b0;
    #17111 rst_n = 1'b1;
    #(3000 * 4000);

    $display("checks = %0d", checks);
    $display("unknown_bits = %0d", unknown);
    $display("reset test done");
    $finish;
  end

endmodule
