// Search logic reset from power-on
`timescale 1ns / 1ps

module zq_search_reset_tb;

  logic       clk;
  logic       rst_n;
  logic       clk_lost;
  logic       cmp;
  logic       recal;
  logic       oe;
  logic [4:0] rpu_code, rpd_code, code_pu, code_pd;
  logic       en_rpu1, en_rpu2, en_rpd, en_div, en_bias, en_a, en_b, done, cal_err, busy;

  zq_search dut (.*);

  wire [29:0] outputs = {rpu_code, rpd_code, code_pu, code_pd, en_rpu1, en_rpu2, en_rpd,
                         en_div, en_bias, en_a, en_b, done, cal_err, busy};

  function automatic int unknown_bits();
    int count = 0;
    for (int i = 0; i < $bits(outputs); i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  // Assert reset with every other input, recal and oe included, still unknown
  initial begin
    $display("output_bits = %0d", $bits(outputs));
    #100 $display("unknown_at_power_on = %0d", unknown_bits());
    rst_n = 1'b0;
    #100 $display("unknown_outputs = %0d", unknown_bits());
  end

endmodule
