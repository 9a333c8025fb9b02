// ZQ calibration search
`timescale 1ns / 1ps

module zq_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clk_lost,
    input  logic       cmp,
    output logic [4:0] rpu_code,
    output logic [4:0] rpd_code,
    output logic [4:0] code_pu,
    output logic [4:0] code_pd,
    output logic       en_rpu1,
    output logic       en_rpu2,
    output logic       en_rpd,
    output logic       en_div,
    output logic       en_bias,
    output logic       en_a,
    output logic       en_b,
    output logic       done,
    output logic       cal_err
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    SEARCH_PU,
    SWITCH,
    SEARCH_PD,
    FINISHED
  } state_t;

  localparam logic [4:0] TRIAL = 5'b10000;
  localparam logic [1:0] SETTLE_CYCLES = 2'd3;

  logic       reset_n;
  logic       release_first;
  logic       release_n;
  state_t     state;
  logic [1:0] settle_count;
  logic [4:0] trial_bit;
  logic       keep;
  logic [4:0] search_code;
  logic [4:0] next_code;

  // Pick the code under search and the keep sense
  // Pair A sees ZQ on its positive input and pair B the midpoint, so a weak
  // pull-up replica reads low and a weak pull-down replica reads high.
  assign search_code = (state == SEARCH_PD) ? rpd_code : rpu_code;
  assign keep        = (state == SEARCH_PD) ? cmp : !cmp;
  assign next_code   = (keep ? search_code : (search_code & ~trial_bit)) | (trial_bit >> 1);

  // Combine reset with the clock monitor
  assign reset_n = rst_n & !clk_lost;

  // Release reset on the second rising edge
  // Both inputs assert at any time and reset every register at once. Only the
  // release is synchronised, so every search register leaves reset on one edge.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      release_first <= 1'b0;
      release_n     <= 1'b0;
    end else begin
      release_first <= 1'b1;
      release_n     <= release_first;
    end
  end

  // Step the search on each rising edge
  always_ff @(posedge clk or negedge release_n) begin
    if (!release_n) begin
      state        <= IDLE;
      settle_count <= '0;
      trial_bit    <= '0;
      rpu_code     <= '0;
      rpd_code     <= '0;
      code_pu      <= '0;
      code_pd      <= '0;
      en_rpu1      <= 1'b0;
      en_rpu2      <= 1'b0;
      en_rpd       <= 1'b0;
      en_div       <= 1'b0;
      en_bias      <= 1'b0;
      en_a         <= 1'b0;
      en_b         <= 1'b0;
      done         <= 1'b0;
      cal_err      <= 1'b0;
    end else begin
      case (state)
        // Power the pull-up phase
        IDLE: begin
          state        <= SETTLE;
          settle_count <= SETTLE_CYCLES;
          trial_bit    <= TRIAL;
          rpu_code     <= TRIAL;
          en_div       <= 1'b1;
          en_bias      <= 1'b1;
          en_a         <= 1'b1;
          en_rpu1      <= 1'b1;
        end

        // Wait for divider and bias
        SETTLE: begin
          settle_count <= settle_count - 2'd1;
          if (settle_count == 2'd1) state <= SEARCH_PU;
        end

        // Decide one pull-up bit a cycle
        SEARCH_PU: begin
          rpu_code  <= next_code;
          trial_bit <= trial_bit >> 1;
          if (trial_bit == 5'b00001) state <= SWITCH;
        end

        // Hand the pull-up code to the second replica
        SWITCH: begin
          state     <= SEARCH_PD;
          trial_bit <= TRIAL;
          rpd_code  <= TRIAL;
          en_rpu1   <= 1'b0;
          en_a      <= 1'b0;
          en_rpu2   <= 1'b1;
          en_rpd    <= 1'b1;
          en_b      <= 1'b1;
        end

        // Decide one pull-down bit a cycle
        SEARCH_PD: begin
          rpd_code  <= next_code;
          trial_bit <= trial_bit >> 1;
          if (trial_bit == 5'b00001) state <= FINISHED;
        end

        // Power down and release the codes
        FINISHED: begin
          if (!done) begin
            en_rpu2 <= 1'b0;
            en_rpd  <= 1'b0;
            en_b    <= 1'b0;
            en_div  <= 1'b0;
            en_bias <= 1'b0;
            code_pu <= rpu_code;
            code_pd <= rpd_code;
            done    <= 1'b1;
            cal_err <= (rpu_code == 5'd0) || (rpu_code == 5'd31) ||
                       (rpd_code == 5'd0) || (rpd_code == 5'd31);
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
