// Residual sweep of the channel model

`timescale 1ns / 1ps

module sweep_tb;

  localparam real CLOCK_NS   = 2500.0;
  localparam real VREF       = 0.5;
  localparam real C0         = 144.96e-15;
  localparam real SPAN       = 0.2;
  localparam int  LIMIT_NS   = 16 * 40000;

  real vdd = 1.2;
  real vss = 0.0;
  real vref = VREF;
  real ibias = 1e-6;
  real excb = VREF;
  real sp = C0;
  real sn = C0;
  real outp, outn;

  logic clk = 1'b1;
  logic mod = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic cmp;
  logic pol;
  logic [4:0] coarse, fine;
  logic half, sel_cp, sel_cn, sel_fp, sel_fn;
  logic cds_rst, amp_rst, strobe, cmp_en, done, fault;

  wenlock_channel channel (.*);
  trim_ctrl controller (.*);

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // Excitation from the first falling clock edge on
  initial begin
    #(CLOCK_NS / 2.0);
    forever begin
      mod = 1'b1;
      excb = 0.0;
      #(8 * CLOCK_NS);
      mod = 1'b0;
      excb = vref;
      #(8 * CLOCK_NS);
    end
  end

  // One calibration per case: imbalance, noise seed and comparator offset
  initial begin
    string out_path;
    int    out;
    int    cases;
    int    sweep_seed;
    int    offset_state;
    real   sigma_mv;
    real   imbalance;
    real   offset;
    real   residual;
    real   start;
    int    failures;
    int    noise_seed;

    if (!$value$plusargs("cases=%d", cases)) $fatal(1, "sweep_tb: no +cases=N given");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "sweep_tb: no +out=PATH given");
    if (!$value$plusargs("offset_sigma_mv=%f", sigma_mv)) $fatal(1, "sweep_tb: no +offset_sigma_mv=S given");
    if (!$value$plusargs("sweep_seed=%d", sweep_seed)) sweep_seed = 1;
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "sweep_tb: cannot write %s", out_path);
    $fdisplay(out, "case imbalance offset_mv noise_seed residual_af done_periods pol coarse fine");
    offset_state = sweep_seed + 7919;
    failures = 0;

    for (int index = 0; index < cases; index++) begin
      // Take the controller to idle with the codes cleared
      @(negedge clk);
      en = 1'b0;
      rst_n = 1'b0;
      imbalance = (cases > 1) ? SPAN * (2.0 * index / (cases - 1) - 1.0) : 0.0;
      offset = sigma_mv * 1e-3 * ($dist_normal(offset_state, 0, 1000000) / 1.0e6);
      sp = C0 * (1.0 + imbalance / 2.0);
      sn = C0 * (1.0 - imbalance / 2.0);
      channel.comparator_offset = offset;
      noise_seed = sweep_seed * 100003 + index;
      channel.seed = noise_seed;
      repeat (4) @(negedge clk);
      rst_n = 1'b1;
      repeat (2) @(negedge clk);

      // Enable at a phase that moves from case to case
      repeat (index % 16) @(negedge clk);
      en = 1'b1;
      start = $realtime;
      fork
        @(posedge done);
        #(LIMIT_NS);
      join_any
      disable fork;
      if (!done) begin
        failures++;
        $display("sweep_tb: case %0d at imbalance %0.5f never finished", index, imbalance);
        $fdisplay(out, "%0d %.6f %.4f %0d nan nan %0d %0d %0d", index, imbalance, offset * 1e3,
                  noise_seed, pol, coarse, fine);
        continue;
      end

      // Residual of the finished trim: net charge over vref with the plates up
      @(posedge mod);
      #1;
      residual = (sp - sn) + channel.trim_net();
      $fdisplay(out, "%0d %.6f %.4f %0d %.4f %.3f %0d %0d %0d", index, imbalance, offset * 1e3,
                noise_seed, residual * 1e18, ($realtime - start) / 40000.0, pol, coarse, fine);
      if (index % 1000 == 999) $display("sweep_tb: %0d cases done", index + 1);
    end
    $fclose(out);
    $display("sweep_tb: %0d cases, %0d unfinished", cases, failures);
    if (failures != 0) $fatal(1, "sweep_tb: %0d calibrations did not finish", failures);
    $finish;
  end

endmodule
