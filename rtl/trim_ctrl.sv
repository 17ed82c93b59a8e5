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
  output logic       amp_rst,
  output logic       strobe,
  output logic       cmp_en,
  output logic       done,
  output logic       fault
);

  typedef enum logic [2:0] {IDLE, ARM, RUN, DONE, FAULT} state_t;

  localparam logic [3:0] HIGH_SAMPLE = 4'd4;
  localparam logic [3:0] STROBE_ON   = 4'd11;
  localparam logic [3:0] DECIDE      = 4'd12;
  localparam logic [3:0] STROBE_OFF  = 4'd13;
  localparam logic [3:0] LAST_PHASE  = 4'd15;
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

  assign mod_rise = mod & ~mod_q;
  assign mod_edge = mod ^ mod_q;
  assign keep     = (cmp == pol);

  // The phase sticks at 15 until mod rises, so no event fires on a stopped or unseen excitation.
  assign next_phase = mod_rise ? 4'd0 : (phase == LAST_PHASE) ? LAST_PHASE : phase + 4'd1;

  // Bit under trial: coarse bits for steps 2 to 6, fine bits for steps 7 to 11
  // Steps 7 to 11 give 11 - step, which is 3 - step modulo 8
  assign trial_bit = (step <= 4'd6) ? 3'd6 - step[2:0] : 3'd3 - step[2:0];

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
      phase   <= LAST_PHASE;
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
    amp_rst <= 1'b0;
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
      // Stop on a missing excitation: hold the codes, park the sampler, open the Cf reset
      state   <= FAULT;
      fault   <= 1'b1;
      cmp_en  <= 1'b0;
      strobe  <= 1'b0;
      cds_rst <= 1'b1;
      amp_rst <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state  <= ARM;
          cmp_en <= 1'b1;
        end

        // First Cf reset at the next R12; decision 1 takes the frame after it
        ARM: begin
          if (next_phase == DECIDE) begin
            state   <= RUN;
            step    <= 4'd1;
            amp_rst <= 1'b1;
          end
        end

        RUN: begin
          case (next_phase)
            HIGH_SAMPLE: cds_rst <= 1'b0;
            STROBE_ON:   strobe  <= 1'b1;
            STROBE_OFF: begin
              strobe  <= 1'b0;
              amp_rst <= 1'b0;
            end
            // A frame in which mod never fell has no low sample, so it decides nothing
            DECIDE: if (!mod_q) begin
              cds_rst <= 1'b1;
              amp_rst <= 1'b1;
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

        // Keep the Cf reset of every frame, so that the channel stays in the state that was trimmed
        DONE: begin
          case (next_phase)
            STROBE_OFF: begin
              strobe  <= 1'b0;
              amp_rst <= 1'b0;
            end
            DECIDE: if (!mod_q) amp_rst <= 1'b1;
            default: ;
          endcase
        end

        FAULT: ;

        default: state <= IDLE;
      endcase
    end
  end

endmodule
