// Trim controller directed test

`timescale 1ns / 1ps

module trim_ctrl_tb;

  localparam real CLOCK_NS   = 2500.0;
  localparam int  FRAME      = 16;
  localparam int  LIMIT_NS   = 16 * 40000;

  logic       clk = 1'b1;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       mod = 1'b0;
  logic       mod_running = 1'b1;
  logic       cmp = 1'b0;
  logic       pol;
  logic [4:0] coarse;
  logic [4:0] fine;
  logic       half;
  logic       sel_cp, sel_cn, sel_fp, sel_fn;
  logic       cds_rst, cds_trk, cds_x, strobe, cmp_en;
  logic       done, fault;

  // Imbalance seen by the comparator, in fine steps (positive: C+ above C-)
  real imbalance = 0.0;

  int passed = 0;
  int failed = 0;
  int misses = 0;
  int spacing_errors = 0;
  int sequence_errors = 0;
  int strobe_count = 0;
  string known_misses = "";
  real last_mod_edge = -1.0e9;
  real last_control_event = -1.0e9;

  trim_ctrl dut (.*);

  // Clock and excitation phase: mod changes on falling clock edges, 8 high and 8 low
  always #(CLOCK_NS / 2.0) clk = ~clk;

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

  // Behavioural comparator: sign of the imbalance left after the trim, held from the strobe
  function automatic real applied_trim();
    real trim;
    trim = 16.0 * coarse * (sel_cp | sel_cn) + (fine + 0.5 * half) * (sel_fp | sel_fn);
    return pol ? trim : -trim;
  endfunction

  always @(posedge strobe) cmp = (imbalance - applied_trim()) > 0.0;
  always @(negedge strobe) cmp = 1'b0;

  // Event spacing against the excitation edges
  always @(mod) begin
    last_mod_edge = $realtime;
    if (en && $realtime - last_control_event < CLOCK_NS - 1.0) spacing_errors++;
  end

  always @(cds_rst or cds_trk or cds_x or strobe) begin
    last_control_event = $realtime;
    if (en && !done && !fault && $realtime - last_mod_edge < CLOCK_NS - 1.0) spacing_errors++;
  end

  // Sequence rules at each strobe: plates at vss for the polarity, fine at 8.5 in the coarse search,
  // no half step in the fine search
  always @(posedge strobe) begin
    strobe_count++;
    if (strobe_count == 1 && (sel_cp | sel_cn | sel_fp | sel_fn)) rule_error("plates moved for the polarity");
    if (strobe_count >= 2 && strobe_count <= 6 && !(fine == 5'd8 && half)) rule_error("fine range not at 8.5 in the coarse search");
    if (strobe_count >= 7 && half) rule_error("half step on in the fine search");
  end

  // A half step always needs its plate
  always @(half or sel_fp or sel_fn) begin
    #1;
    if (half && !(sel_fp | sel_fn)) rule_error("half step without its plate");
  end

  function automatic void rule_error(input string rule);
    sequence_errors++;
    $display("  rule broken at %0.2f us: %s", $realtime / 1000.0, rule);
  endfunction

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("  pass  %s", name);
    end else if (known_misses.len() > 0 && is_known(name)) begin
      misses++;
      $display("  miss  %s (listed): %s", name, detail);
    end else begin
      failed++;
      $display("  FAIL  %s: %s", name, detail);
    end
  endtask

  function automatic bit is_known(input string name);
    for (int i = 0; i + name.len() <= known_misses.len(); i++)
      if (known_misses.substr(i, i + name.len() - 1) == name) return 1'b1;
    return 1'b0;
  endfunction

  task automatic wait_clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic wait_phase(input int phase);
    // Wait for the rising clock edge that comes `phase` clocks after the one that first sees mod high
    @(posedge mod);
    @(posedge clk);
    repeat (phase) @(posedge clk);
  endtask

  task automatic run_search(input string name, input real target, input int phase);
    real start, finish, residual;
    imbalance = target;
    strobe_count = 0;
    sequence_errors = 0;
    spacing_errors = 0;
    wait_phase(phase);
    #(CLOCK_NS / 4.0);
    en = 1'b1;
    start = $realtime;
    fork
      wait (done);
      #(LIMIT_NS);
    join_any
    disable fork;
    finish = $realtime;
    wait_clocks(2);
    residual = imbalance - applied_trim();
    check({name, " done"}, done && finish - start <= LIMIT_NS,
          $sformatf("done=%0b after %0.2f periods", done, (finish - start) / 40000.0));
    check({name, " residual"}, residual <= 0.5 && residual >= -0.5,
          $sformatf("target %0.2f, residual %0.3f fine steps (pol %0b coarse %0d fine %0d half %0b)",
                    target, residual, pol, coarse, fine, half));
    check({name, " comparator off"}, !cmp_en && cds_rst && cds_trk && !cds_x && !strobe,
          $sformatf("cmp_en %0b cds_rst %0b cds_trk %0b cds_x %0b", cmp_en, cds_rst, cds_trk, cds_x));
    check({name, " sequence"}, sequence_errors == 0 && strobe_count == 11,
          $sformatf("%0d rule errors, %0d strobes", sequence_errors, strobe_count));
    check({name, " spacing"}, spacing_errors == 0,
          $sformatf("%0d control events within one clock of a mod edge", spacing_errors));
    $display("  %s: %0.2f periods, pol %0b coarse %0d fine %0d, residual %0.3f fine steps",
             name, (finish - start) / 40000.0, pol, coarse, fine, residual);
    en = 1'b0;
    wait_clocks(4);
  endtask

  initial begin
    int unknown;
    logic [22:0] outputs;
    int handle;
    string line;
    real targets[$];

    handle = $fopen("tests/cases/trim_ctrl_known_misses.txt", "r");
    if (handle == 0) begin
      $display("FAIL  cannot read tests/cases/trim_ctrl_known_misses.txt");
      $finish(1);
    end
    while ($fgets(line, handle)) if (line.len() > 1 && line.substr(0, 0) != "#") known_misses = {known_misses, line};
    $fclose(handle);

    // Reset
    $display("reset");
    wait_clocks(3);
    unknown = 0;
    outputs = {pol, coarse, fine, half, sel_cp, sel_cn, sel_fp, sel_fn, cds_rst, cds_trk, cds_x, strobe, cmp_en, done, fault};
    foreach (outputs[i]) if ($isunknown(outputs[i])) unknown++;
    check("reset known outputs", unknown == 0, $sformatf("%0d unknown outputs: %b", unknown, outputs));
    check("reset idle outputs", coarse == 0 && fine == 0 && !half && !cmp_en && cds_rst && cds_trk && !done && !fault,
          "codes or controls not at rest");
    rst_n = 1'b1;
    wait_clocks(4);

    // Search over the trim range, both polarities, thresholds and the ends
    $display("search over the range");
    targets = '{0.2, -0.2, 0.6, -0.6, 8.4, 8.6, 16.0, 24.4, 24.6, 100.3, -100.3, 255.7, -255.7,
                463.9, -463.9, 520.0, -520.0, 527.3, -527.3};
    foreach (targets[i]) run_search($sformatf("target %0.1f", targets[i]), targets[i], 3);

    // Enable at every phase of the frame
    $display("enable at each of the 16 phases");
    for (int phase = 0; phase < FRAME; phase++)
      run_search($sformatf("phase %0d", phase), 200.3 - 11.0 * phase, phase);

    // Drop enable in the middle of the search
    $display("enable dropped mid-search");
    imbalance = 300.0;
    strobe_count = 0;
    wait_phase(2);
    en = 1'b1;
    wait_clocks(6 * FRAME + 5);
    check("mid-search running", cmp_en && !done && coarse != 0, "search not under way");
    en = 1'b0;
    wait_clocks(3);
    check("mid-search cleared", coarse == 0 && fine == 0 && !half && !pol && !cmp_en && !done && !fault
          && !(sel_cp | sel_cn | sel_fp | sel_fn) && cds_rst && cds_trk && !cds_x && !strobe,
          $sformatf("coarse %0d fine %0d cmp_en %0b", coarse, fine, cmp_en));
    wait_clocks(10);
    run_search("restart after drop", 300.0, 5);

    // Stop the excitation during the search
    $display("excitation stopped");
    imbalance = -150.0;
    strobe_count = 0;
    wait_phase(1);
    en = 1'b1;
    wait_clocks(4 * FRAME + 2);
    @(mod);
    mod_running = 1'b0;
    wait_clocks(31);
    #1;
    check("mod stop no early fault", !fault, "fault before 32 quiet clocks");
    wait_clocks(2);
    #1;
    check("mod stop fault", fault && !done && !cmp_en && !strobe && cds_rst && cds_trk && !cds_x,
          $sformatf("fault %0b done %0b cmp_en %0b strobe %0b", fault, done, cmp_en, strobe));
    begin
      logic [10:0] held;
      held = {coarse, fine, half};
      wait_clocks(3 * FRAME);
      check("mod stop codes held", {coarse, fine, half} == held && fault, "codes moved after the fault");
    end
    en = 1'b0;
    wait_clocks(3);
    check("fault cleared by enable", !fault && coarse == 0 && fine == 0, "fault or codes still set");
    mod_running = 1'b1;
    wait_clocks(2 * FRAME);
    run_search("restart after fault", -150.0, 9);

    $display("%0d passed, %0d failed", passed, failed);
    if (misses > 0) $display("%0d listed misses", misses);
    $finish(failed == 0 ? 0 : 1);
  end

endmodule
