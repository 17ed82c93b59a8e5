// Trim controller

module trim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       mod,
  input  logic       cmp,
  output logic       pol,
  output logic [4:0] coarse,
  output logic [4:0] fine,
  output logic       half,
  output logic       sel_cp,
  output logic       sel_cn,
  output logic       sel_fp,
  output logic       sel_fn,
  output logic       cds_rst,
  output logic       cds_trk,
  output logic       cds_x,
  output logic       strobe,
  output logic       cmp_en,
  output logic       done,
  output logic       fault
);

  typedef enum logic [2:0] {IDLE, ARM, RUN, DONE, FAULT} state_t;

  localparam logic [3:0] HIGH_SAMPLE = 4'd4;
  localparam logic [3:0] CROSS_OVER  = 4'd5;
  localparam logic [3:0] STROBE_ON   = 4'd11;
  localparam logic [3:0] DECIDE      = 4'd12;
  localparam logic [3:0] LOW_SAMPLE  = 4'd13;
  localparam logic [3:0] LAST_STEP   = 4'd11;
  localparam logic [4:0] FINE_MID    = 5'd8;
  localparam logic [4:0] MOD_TIMEOUT = 5'd31;

  state_t     state;
  logic [1:0] en_sync;
  logic       mod_q;
  logic [3:0] phase;
  logic [3:0] step;
  logic [4:0] quiet;

  logic       mod_rise;
  logic       mod_edge;
  logic [3:0] next_phase;
  logic       keep;
  logic [2:0] trial_bit;

  assign mod_rise   = mod & ~mod_q;
  assign mod_edge   = mod ^ mod_q;
  assign next_phase = mod_rise ? 4'd0 : phase + 4'd1;
  assign keep       = (cmp == pol);

  // Bit under trial: coarse bits for steps 2 to 6, fine bits for steps 7 to 11
  // Steps 7 to 11 give 11 - step, which is 3 - step modulo 8
  assign trial_bit  = (step <= 4'd6) ? 3'd6 - step[2:0] : 3'd3 - step[2:0];

  // Plate enables follow the codes; the half step counts as a fine code
  assign sel_cp = ~pol & (coarse != 5'd0);
  assign sel_cn =  pol & (coarse != 5'd0);
  assign sel_fp = ~pol & ((fine != 5'd0) | half);
  assign sel_fn =  pol & ((fine != 5'd0) | half);

  // Synchronise enable and sample mod
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync <= 2'b00;
      mod_q   <= 1'b0;
      phase   <= 4'd0;
    end else begin
      en_sync <= {en_sync[0], en};
      mod_q   <= mod;
      phase   <= next_phase;
    end
  end

  // Count clocks since the last mod edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      quiet <= 5'd0;
    else if (mod_edge || state == IDLE)
      quiet <= 5'd0;
    else if (quiet != MOD_TIMEOUT)
      quiet <= quiet + 5'd1;
  end

  // Put every search register at rest: idle, codes cleared, sampler in reset
  task automatic rest();
    state   <= IDLE;
    step    <= 4'd0;
    pol     <= 1'b0;
    coarse  <= 5'd0;
    fine    <= 5'd0;
    half    <= 1'b0;
    cds_rst <= 1'b1;
    cds_trk <= 1'b1;
    cds_x   <= 1'b0;
    strobe  <= 1'b0;
    cmp_en  <= 1'b0;
    done    <= 1'b0;
    fault   <= 1'b0;
  endtask

  // Search sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rest();
    end else if (!en_sync[1]) begin
      rest();
    end else if ((state == ARM || state == RUN) && quiet == MOD_TIMEOUT && !mod_edge) begin
      // Stop on a missing excitation: hold the codes and park the sampler
      state   <= FAULT;
      fault   <= 1'b1;
      cmp_en  <= 1'b0;
      strobe  <= 1'b0;
      cds_rst <= 1'b1;
      cds_trk <= 1'b1;
      cds_x   <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state  <= ARM;
          cmp_en <= 1'b1;
        end

        ARM: begin
          if (mod_rise) begin
            state <= RUN;
            step  <= 4'd0;
          end
        end

        RUN: begin
          case (next_phase)
            HIGH_SAMPLE: if (step != 4'd0) cds_trk <= 1'b0;
            CROSS_OVER:  if (step != 4'd0) cds_x   <= 1'b1;
            STROBE_ON:   if (step != 4'd0) strobe  <= 1'b1;
            LOW_SAMPLE: begin
              strobe  <= 1'b0;
              cds_rst <= 1'b0;
            end
            DECIDE: begin
              cds_x   <= 1'b0;
              cds_trk <= 1'b1;
              cds_rst <= 1'b1;
              step    <= step + 4'd1;

              // Polarity, then coarse bits 4 to 0, then fine bits 4 to 0
              if (step == 4'd1) begin
                pol       <= cmp;
                coarse[4] <= 1'b1;
                fine      <= FINE_MID;
                half      <= 1'b1;
              end else if (step >= 4'd2 && step <= 4'd6) begin
                if (!keep) coarse[trial_bit] <= 1'b0;
                if (step != 4'd6) begin
                  coarse[trial_bit - 3'd1] <= 1'b1;
                end else begin
                  fine <= 5'b10000;
                  half <= 1'b0;
                end
              end else if (step >= 4'd7) begin
                if (!keep) fine[trial_bit] <= 1'b0;
                if (step != LAST_STEP) fine[trial_bit - 3'd1] <= 1'b1;
              end

              // Finish: centre the result with the half step and power the comparator down
              if (step == LAST_STEP) begin
                state  <= DONE;
                half   <= 1'b1;
                done   <= 1'b1;
                cmp_en <= 1'b0;
              end
            end
            default: ;
          endcase
        end

        DONE: if (next_phase == LOW_SAMPLE) strobe <= 1'b0;

        FAULT: ;

        default: state <= IDLE;
      endcase
    end
  end

endmodule
