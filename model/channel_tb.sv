// Channel model calibration testbench

`timescale 1ns / 1ps

module channel_tb;

  // Schedule of the whole-channel calibration deck, in ns
  localparam real CLOCK_NS   = 2500.0;
  localparam real MOD_AT     = 21250.0;
  localparam real RESET_AT   = 18750.0;
  localparam real ENABLE_AT  = 58750.0;
  localparam real DONE_AT    = ENABLE_AT + 473750.0;
  localparam real ACCEL_AT   = DONE_AT + 157500.0;
  localparam real STOP_AT    = ACCEL_AT + 81000.0;
  localparam real ROW_NS     = 250.0;
  localparam real VDD        = 1.2;
  localparam real VREF       = 0.5;
  localparam real C0         = 144.96e-15;
  localparam real HALF_SENSE = 100e-18;

  real vdd = VDD;
  real vss = 0.0;
  real vref = VREF;
  real ibias = 1e-6;
  real excb = VREF;
  real sp, sn;
  real outp, outn;
  real imbalance = 0.0;
  real acceleration = 0.0;

  logic clk = 1'b1;
  logic mod = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic cmp;
  logic pol;
  logic [4:0] coarse, fine;
  logic half, sel_cp, sel_cn, sel_fp, sel_fn;
  logic cds_rst, amp_rst, strobe, cmp_en, done, fault;

  string record_path;
  int    record;
  real   done_at = -1.0;

  wenlock_channel channel (.*);
  trim_ctrl controller (.*);

  // Sensor: C+- = C0 (1 +- imbalance/2) +- S a/2
  always @(imbalance, acceleration) begin
    sp = C0 * (1.0 + imbalance / 2.0) + HALF_SENSE * acceleration;
    sn = C0 * (1.0 - imbalance / 2.0) - HALF_SENSE * acceleration;
  end

  // Clock with rising edges at multiples of the period
  always #(CLOCK_NS / 2.0) clk = ~clk;

  // Excitation: mod and excb change together on falling clock edges
  initial begin
    #(MOD_AT);
    forever begin
      mod = 1'b1;
      excb = 0.0;
      #(8 * CLOCK_NS);
      mod = 1'b0;
      excb = vref;
      #(8 * CLOCK_NS);
    end
  end

  always @(posedge done) done_at = $realtime;

  // Record the run as an ngspice wrdata record for the step measurement
  initial begin
    if (!$value$plusargs("imbalance=%f", imbalance))
      $fatal(1, "channel_tb: no +imbalance=VALUE given");
    if (!$value$plusargs("table=%s", record_path))
      $fatal(1, "channel_tb: no +table=PATH given");
    record = $fopen(record_path, "w");
    if (record == 0)
      $fatal(1, "channel_tb: cannot write %s", record_path);
    $fdisplay(record, "time v(outp) v(outn) v(mod) v(en) v(done) v(acc) v(vdd) v(vref) v(ibias) i(vdd) i(vref)");
    $display("channel_tb: imbalance %0.4f", imbalance);
    forever begin
      $fdisplay(record, "%.9e %.9e %.9e %.3f %.3f %.3f %.3f %.3f %.3f %.3f 0 0",
                $realtime * 1e-9, outp, outn, mod ? VDD : 0.0, en ? VDD : 0.0, done ? VDD : 0.0,
                acceleration, vdd, vref, VDD);
      #(ROW_NS);
    end
  end

  // Reset, enable, then 1 g once the residual has been read
  initial begin
    #(RESET_AT) rst_n = 1'b1;
    #(ENABLE_AT - RESET_AT) en = 1'b1;
    #(ACCEL_AT - ENABLE_AT) acceleration = 1.0;
    #(STOP_AT - ACCEL_AT);
    $fclose(record);
    if (done_at < 0.0)
      $fatal(1, "channel_tb: done never rose");
    if (fault)
      $fatal(1, "channel_tb: the controller raised fault");
    $display("channel_tb: done at %0.2f us, pol %0d, coarse %0d, fine %0d, half %0d",
             done_at * 1e-3, pol, coarse, fine, half);
    $finish;
  end

endmodule
