// Search logic testbench
`timescale 1ns / 1ps

module zq_search_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       clk_lost = 1'b0;
  logic       cmp;
  logic       recal = 1'b0;
  logic       oe = 1'b0;
  logic [4:0] rpu_code, rpd_code, code_pu, code_pd;
  logic       en_rpu1, en_rpu2, en_rpd, en_div, en_bias, en_a, en_b, done, cal_err, busy;
  logic       clock_on = 1'b0;
  int         target_pu, target_pd, edges, passed, failed;
  bit         open_zq, short_zq;

  zq_search dut (.*);

  // Run the clock only when asked
  always #50 if (clock_on) clk = !clk;

  // Model the comparator
  // A replica at or above its target code is strong: ZQ above the upper tap in
  // the pull-up phase, the midpoint below the lower tap in the pull-down phase.
  always_comb begin
    if (en_a) cmp = open_zq ? 1'b1 : short_zq ? 1'b0 : (rpu_code >= target_pu);
    else if (en_b) cmp = (rpd_code < target_pd);
    else cmp = 1'b0;
  end

  // Count rising edges after release
  always @(posedge clk) if (rst_n && !clk_lost) edges++;

  task automatic check(string name, bit condition);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic calibrate(int pull_up, int pull_down, bit open_pin, bit short_pin);
    target_pu = pull_up;
    target_pd = pull_down;
    open_zq = open_pin;
    short_zq = short_pin;
    clock_on = 1'b0;
    clk = 1'b0;
    rst_n = 1'b0;
    #175;
    edges = 0;
    rst_n = 1'b1;
    clock_on = 1'b1;
    wait (done);
    #20;
  endtask

  initial begin
    passed = 0;
    failed = 0;

    // Release reset with no clock
    $display("reset released with no clock");
    #10 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #1000;
    check("no enable without a clock", {en_rpu1, en_rpu2, en_rpd, en_div, en_bias, en_a, en_b, done} == '0);

    // Calibrate to codes 20 and 11
    $display("calibration to codes 20 and 11");
    calibrate(21, 12, 1'b0, 1'b0);
    check("done on the 18th edge", edges == 18);
    check("pull-up code", code_pu == 5'd20);
    check("pull-down code", code_pd == 5'd11);
    check("no error", !cal_err);
    check("analog off after done", {en_rpu1, en_rpu2, en_rpd, en_div, en_bias, en_a, en_b} == '0);

    // Check the phase enables
    $display("phase enables");
    calibrate(8, 25, 1'b0, 1'b0);
    check("codes 7 and 24", code_pu == 5'd7 && code_pd == 5'd24);

    // Reset asserts without a clock edge
    $display("asynchronous reset");
    rst_n = 1'b0;
    #10 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1 check("enables off for two edges after release", {en_rpu1, en_div, en_bias, en_a} == '0);
    @(posedge clk);
    #1 check("enables on in the pull-up phase", en_div && en_bias && en_a && en_rpu1 && !en_b);
    #10 rst_n = 1'b0;
    #1 check("enables drop with reset", {en_rpu1, en_div, en_bias, en_a} == '0);

    // Release one picosecond before a rising edge
    $display("release just before an edge");
    @(posedge clk);
    #99.999 edges = 0;
    rst_n = 1'b1;
    wait (done);
    #20 check("done on the 18th edge after a late release", edges == 18 && code_pu == 5'd7 && code_pd == 5'd24);

    // Drop every output when the clock monitor fires with the clock stopped
    $display("clock lost");
    calibrate(21, 12, 1'b0, 1'b0);
    rst_n = 1'b0;
    #10 rst_n = 1'b1;
    repeat (12) @(posedge clk);
    clock_on = 1'b0;
    #70 check("pull-down phase running", en_b && en_rpd && en_rpu2 && en_div && en_bias);
    clk_lost = 1'b1;
    #0.001 check("every output low 1 ps after clk_lost", {rpu_code, rpd_code, code_pu, code_pd, en_rpu1, en_rpu2, en_rpd,
                                                           en_div, en_bias, en_a, en_b, done, cal_err} == '0);
    #1000 check("done low with clk_lost high", !done);
    clk_lost = 1'b0;
    edges = 0;
    clock_on = 1'b1;
    wait (done);
    #20 check("search restarts after clk_lost", edges == 18 && code_pu == 5'd20 && code_pd == 5'd11 && !cal_err);

    // Flag a ZQ pin open or shorted
    $display("ZQ open and shorted");
    calibrate(16, 16, 1'b1, 1'b0);
    check("open ZQ gives code 0 and cal_err", code_pu == 5'd0 && cal_err && edges == 18);
    calibrate(16, 16, 1'b0, 1'b1);
    check("shorted ZQ gives code 31 and cal_err", code_pu == 5'd31 && cal_err && edges == 18);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
