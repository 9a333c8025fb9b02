// ZQ calibration search
`timescale 1ns / 1ps

module zq_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clk_lost,
    input  logic       cmp,
    input  logic       recal,
    input  logic       oe,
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
    output logic       cal_err,
    output logic       busy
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
  logic       held_first;
  logic       held_n;
  logic [1:0] recal_sync;
  logic       recal_last;
  logic [1:0] oe_sync;
  logic       request;
  logic       abort;
  logic       start;
  logic       edge_code;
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

  // Decide requests, aborts and the result
  // A request is a rising edge of recal seen with the port idle. The start-up
  // search runs whatever oe does, because the pad is off until done.
  assign request   = recal_sync[1] && !recal_last && !oe_sync[1];
  assign abort     = busy && oe_sync[1];
  assign start     = !done || request;
  assign edge_code = (rpu_code == 5'd0) || (rpu_code == 5'd31) ||
                     (rpd_code == 5'd0) || (rpd_code == 5'd31);

  // Combine reset with the clock monitor
  assign reset_n = rst_n & !clk_lost;

  // Release both reset domains on the second rising edge
  // Each input asserts at any time. Only the release is synchronised, so every
  // register of a domain leaves reset on one edge. A lost clock resets the search
  // and leaves done, the main codes and cal_err held.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held_first <= 1'b0;
      held_n     <= 1'b0;
    end else begin
      held_first <= 1'b1;
      held_n     <= held_first;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      release_first <= 1'b0;
      release_n     <= 1'b0;
    end else begin
      release_first <= 1'b1;
      release_n     <= release_first;
    end
  end

  // Synchronise the request and the output enable
  always_ff @(posedge clk or negedge held_n) begin
    if (!held_n) begin
      recal_sync <= '0;
      recal_last <= 1'b0;
      oe_sync    <= '0;
    end else begin
      recal_sync <= {recal_sync[0], recal};
      recal_last <= recal_sync[1];
      oe_sync    <= {oe_sync[0], oe};
    end
  end

  // Load the main codes after a search
  // A start-up search always loads its codes. A recalibration that ends at code 0
  // or 31 is discarded and only raises cal_err.
  always_ff @(posedge clk or negedge held_n) begin
    if (!held_n) begin
      code_pu <= '0;
      code_pd <= '0;
      done    <= 1'b0;
      cal_err <= 1'b0;
    end else if (state == FINISHED && !abort) begin
      if (!done || !edge_code) begin
        code_pu <= rpu_code;
        code_pd <= rpd_code;
      end
      done    <= 1'b1;
      cal_err <= edge_code;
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
      en_rpu1      <= 1'b0;
      en_rpu2      <= 1'b0;
      en_rpd       <= 1'b0;
      en_div       <= 1'b0;
      en_bias      <= 1'b0;
      en_a         <= 1'b0;
      en_b         <= 1'b0;
      busy         <= 1'b0;
    end else if (abort) begin
      state   <= IDLE;
      en_rpu1 <= 1'b0;
      en_rpu2 <= 1'b0;
      en_rpd  <= 1'b0;
      en_div  <= 1'b0;
      en_bias <= 1'b0;
      en_a    <= 1'b0;
      en_b    <= 1'b0;
      busy    <= 1'b0;
    end else begin
      case (state)
        // Power the pull-up phase at start-up or on a request
        IDLE: begin
          if (start) begin
            state        <= SETTLE;
            settle_count <= SETTLE_CYCLES;
            trial_bit    <= TRIAL;
            rpu_code     <= TRIAL;
            en_div       <= 1'b1;
            en_bias      <= 1'b1;
            en_a         <= 1'b1;
            en_rpu1      <= 1'b1;
            busy         <= done;
          end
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

        // Power down and wait for a request
        FINISHED: begin
          state   <= IDLE;
          en_rpu2 <= 1'b0;
          en_rpd  <= 1'b0;
          en_b    <= 1'b0;
          en_div  <= 1'b0;
          en_bias <= 1'b0;
          busy    <= 1'b0;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
