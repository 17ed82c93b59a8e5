// Controller reset test

`timescale 1ns / 1ps

module trim_ctrl_reset_tb;

  localparam real CLOCK_NS = 2500.0;
  localparam int  FRAME    = 16;
  localparam int  OUTPUTS  = 14;

  logic       clk;
  logic       rst_n;
  logic       en;
  logic       mod;
  logic       cmp;
  logic       pol;
  logic [4:0] coarse;
  logic [4:0] fine;
  logic       half;
  logic       sel_cp, sel_cn, sel_fp, sel_fn;
  logic       cds_rst, amp_rst, strobe, cmp_en;
  logic       done, fault;

  trim_ctrl dut (.*);

  // Name the outputs in the order of outputs_now
  string names[OUTPUTS] = '{"pol", "coarse", "fine", "half", "sel_cp", "sel_cn", "sel_fp", "sel_fn",
                            "cds_rst", "amp_rst", "strobe", "cmp_en", "done", "fault"};
  int    widths[OUTPUTS] = '{1, 5, 5, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1};

  function automatic logic [21:0] outputs_now();
    return {pol, coarse, fine, half, sel_cp, sel_cn, sel_fp, sel_fn,
            cds_rst, amp_rst, strobe, cmp_en, done, fault};
  endfunction

  // Collect unknown bits over the test and the stage
  logic [21:0] unknown_ever = '0;
  logic [21:0] unknown_stage = '0;
  int          unknown_clocks = 0;
  int          stage_clocks = 0;
  bit          checking = 1'b0;

  // Drive a clock that the test can stop or make unknown
  logic clock_running = 1'b0;
  logic clock_value = 1'b0;

  initial begin
    forever begin
      #(CLOCK_NS / 2.0);
      if (clock_running) begin
        clock_value = ~clock_value;
        clk = clock_value;
      end
    end
  end

  // Drive mod on falling clock edges, 8 clocks high and 8 low
  bit mod_running = 1'b0;

  initial begin
    int count;
    count = 0;
    forever begin
      @(negedge clk);
      if (mod_running) begin
        count = (count + 1) % FRAME;
        if (count == 0) mod = 1'b1;
        if (count == FRAME / 2) mod = 1'b0;
      end
    end
  end

  // Answer each strobe from a 7-bit LFSR
  logic [6:0] lfsr = 7'h5b;
  bit         cmp_running = 1'b0;

  always @(posedge strobe) begin
    #(CLOCK_NS / 4.0);
    if (cmp_running) begin
      lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
      cmp = lfsr[0];
    end
  end

  // Sample the outputs twice a clock period, whatever the clock pin does
  initial begin
    #(CLOCK_NS / 8.0);
    forever begin
      #(CLOCK_NS / 2.0);
      if (checking) sample();
    end
  end

  function automatic void sample();
    logic [21:0] now;
    logic [21:0] unknown;
    now = outputs_now();
    foreach (now[i]) unknown[i] = $isunknown(now[i]);
    stage_clocks++;
    if (unknown != 0) begin
      unknown_clocks++;
      if (unknown_clocks <= 10)
        $display("  unknown outputs at %0.2f us: %b", $realtime / 1000.0, now);
    end
    unknown_stage |= unknown;
    unknown_ever |= unknown;
  endfunction

  function automatic string tally(input logic [21:0] mask);
    string line;
    int    position;
    line = "";
    position = 22;
    for (int i = 0; i < OUTPUTS; i++) begin
      int count;
      count = 0;
      position -= widths[i];
      for (int j = 0; j < widths[i]; j++) count += mask[position + j];
      line = {line, $sformatf(" %s %0d", names[i], count)};
    end
    return line;
  endfunction

  task automatic end_stage(input string name);
    $display("  %s: %0d samples, unknown bits:%s", name, stage_clocks, tally(unknown_stage));
    unknown_stage = '0;
    stage_clocks = 0;
  endtask

  task automatic clocks(input int count);
    repeat (count) #(CLOCK_NS);
  endtask

  // Sweep en, mod and cmp through 0, 1, x and z
  task automatic sweep_inputs();
    logic values[4] = '{1'b0, 1'b1, 1'bx, 1'bz};
    foreach (values[a])
      foreach (values[b])
        foreach (values[c]) begin
          en = values[a];
          mod = values[b];
          cmp = values[c];
          clocks(2);
        end
  endtask

  // Make the clock pin unknown, floating, then stopped
  task automatic sweep_clock();
    logic values[4] = '{1'bx, 1'bz, 1'b1, 1'b0};
    clock_running = 1'b0;
    foreach (values[i]) begin
      clk = values[i];
      en = 1'bx;
      mod = 1'bz;
      cmp = 1'bx;
      clocks(3);
      en = 1'b1;
      mod = 1'b1;
      cmp = 1'b1;
      clocks(1);
    end
    clk = clock_value;
    clock_running = 1'b1;
  endtask

  // Hold the reset through both sweeps
  task automatic reset_sweep(input string name);
    rst_n = 1'b0;
    #(CLOCK_NS);
    checking = 1'b1;
    mod_running = 1'b0;
    sweep_inputs();
    sweep_clock();
    end_stage(name);
  endtask

  // Release the reset with known inputs
  task automatic release_reset();
    mod_running = 1'b0;
    en = 1'b0;
    mod = 1'b0;
    cmp = 1'b0;
    @(negedge clk);
    #(CLOCK_NS / 4.0);
    rst_n = 1'b1;
    mod_running = 1'b1;
  endtask

  task automatic wait_done_or(input int limit);
    fork
      wait (done === 1'b1 || fault === 1'b1);
      clocks(limit);
    join_any
    disable fork;
  endtask

  initial begin
    $display("reset test of trim_ctrl");

    // Start with every input unknown, then floating, before the reset (not counted)
    $display("inputs unknown and floating before the reset");
    {clk, rst_n, en, mod, cmp} = 5'bxxxxx;
    #(CLOCK_NS);
    {clk, rst_n, en, mod, cmp} = 5'bzzzzz;
    #(CLOCK_NS);
    clk = clock_value;
    clock_running = 1'b1;

    // Sweep the inputs in the power-on reset
    $display("power-on reset with inputs swept through 0, 1, x and z");
    reset_sweep("power-on reset");

    // Run a search to done
    $display("search after the reset");
    release_reset();
    clocks(3 * FRAME);
    cmp_running = 1'b1;
    en = 1'b1;
    wait_done_or(20 * FRAME);
    if (done !== 1'b1) $display("  search did not reach done");
    clocks(2 * FRAME);
    end_stage("search to done");

    // Drop en after done and mid-search
    $display("enable dropped after done and mid-search");
    en = 1'b0;
    clocks(FRAME);
    en = 1'b1;
    clocks(6 * FRAME + 5);
    en = 1'b0;
    clocks(2 * FRAME);
    end_stage("enable dropped");

    // Stop mod mid-search
    $display("excitation stopped mid-search");
    en = 1'b1;
    clocks(5 * FRAME);
    mod_running = 1'b0;
    wait_done_or(3 * FRAME);
    if (fault !== 1'b1) $display("  search did not stop with fault");
    clocks(FRAME);
    en = 1'b0;
    clocks(4);
    end_stage("excitation stopped");

    // Reset mid-search and sweep the inputs again
    $display("reset mid-search with inputs swept through 0, 1, x and z");
    mod_running = 1'b1;
    en = 1'b1;
    clocks(7 * FRAME + 3);
    #(CLOCK_NS / 3.0);
    reset_sweep("reset mid-search");

    // Search again
    $display("search after the second reset");
    release_reset();
    clocks(2 * FRAME);
    en = 1'b1;
    wait_done_or(20 * FRAME);
    if (done !== 1'b1) $display("  search did not reach done");
    clocks(2 * FRAME);
    end_stage("search after the second reset");
    checking = 1'b0;

    // Report the unknown output bits
    $display("unknown output bits over the whole test:%s", tally(unknown_ever));
    $display("samples with an unknown output: %0d", unknown_clocks);
    $display("unknown_outputs = %0d", $countones(unknown_ever));
    $finish;
  end

endmodule
