// Trim controller directed test

`timescale 1ns / 1ps

module trim_ctrl_tb;

  localparam real CLOCK_NS = 2500.0;
  localparam int  FRAME    = 16;
  localparam int  LIMIT_NS = 16 * 40000;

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
  logic       cds_rst, amp_rst, strobe, cmp_en;
  logic       done, fault;

  // Imbalance seen by the comparator, in fine steps (positive: C+ above C-)
  real imbalance = 0.0;

  int passed = 0;
  int failed = 0;
  int misses = 0;
  string known_misses = "";

  // Per-run tallies, cleared by clear_tallies
  int  edge_errors = 0;
  int  spacing_errors = 0;
  int  sequence_errors = 0;
  int  strobe_count = 0;
  int  reset_count = 0;
  real first_reset_at = -1.0;
  real first_strobe_at = -1.0;
  real done_at = -1.0;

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

  // Behavioural amplifier, sampler and comparator
  // The output difference (outn - outp, in fine steps) is the net imbalance while mod is high and the
  // reset level while mod is low. The sampler holds it when cds_rst opens, and the comparator takes
  // V_hi - V_lo 200 ns after the strobe rises and returns to 0 when the strobe falls.
  function automatic real applied_trim();
    real trim;
    trim = 16.0 * coarse * (sel_cp | sel_cn) + (fine + 0.5 * half) * (sel_fp | sel_fn);
    return pol ? trim : -trim;
  endfunction

  function automatic real output_level();
    return mod ? imbalance - applied_trim() : 0.0;
  endfunction

  real high_sample = 0.0;

  always @(negedge cds_rst) high_sample = output_level();

  always @(posedge strobe) begin
    real decision;
    if (cds_rst) rule_error("strobe while the sampler is in reset");
    decision = cds_rst ? 0.0 : high_sample - output_level();
    #200;
    if (strobe) cmp = decision > 0.0;
  end

  always @(negedge strobe) cmp = 1'b0;

  // Event spacing against the excitation edges
  always @(mod) begin
    last_mod_edge = $realtime;
    if (en && $realtime - last_control_event < CLOCK_NS - 1.0) spacing_errors++;
  end

  always @(cds_rst or amp_rst or strobe) begin
    last_control_event = $realtime;
    if (en && rst_n && !done && !fault && $realtime - last_mod_edge < CLOCK_NS - 1.0) spacing_errors++;
  end

  // Edge monitor
  // index counts rising clock edges from the one that first sees mod high (R0), as the controller does.
  // Each output may change only at its own edge, unless enable is gone or the fault stops the search.
  int         index = 99;
  logic       mod_at_edge = 1'b0;
  logic [1:0] en_pipe = 2'b00;
  logic       waiting_reset = 1'b0;
  logic [10:0] codes_before;
  logic [6:0]  controls_before;
  int          amp_rst_clocks = 0;

  function automatic logic [10:0] codes_now();
    return {pol, coarse, fine};
  endfunction

  function automatic logic [6:0] controls_now();
    return {half, cds_rst, amp_rst, strobe, cmp_en, done, fault};
  endfunction

  function automatic void edge_error(input string what);
    edge_errors++;
    if (edge_errors <= 5) $display("  edge error at %0.2f us, R%0d: %s", $realtime / 1000.0, index, what);
  endfunction

  function automatic void on_edge(input int at, input bit rose, input bit fell, input int rise_at,
                                  input int fall_at, input string name);
    if (rose && at != rise_at) edge_error({name, " rose off its edge"});
    if (fell && at != fall_at) edge_error({name, " fell off its edge"});
  endfunction

  always @(posedge clk) begin
    logic enabled;
    logic [10:0] codes;
    logic [6:0] controls;
    logic cds_rst_was, amp_rst_was, strobe_was, done_was, fault_was, cmp_en_was, half_was;

    // A reset loses the frame until the next mod rise
    index = !rst_n ? 99 : (mod && !mod_at_edge) ? 0 : index + 1;
    mod_at_edge = mod;
    enabled = en_pipe[1];
    en_pipe = rst_n ? {en_pipe[0], en} : 2'b00;
    codes_before = codes_now();
    controls_before = controls_now();
    #1;
    codes = codes_now();
    controls = controls_now();
    {half_was, cds_rst_was, amp_rst_was, strobe_was, cmp_en_was, done_was, fault_was} = controls_before;

    if (rst_n) begin
      if (!enabled) begin
        // Disabled: the controller rests at every edge
        if (codes != 0 || controls != 7'b0100000) edge_error("outputs not at rest while disabled");
      end else if (fault && !fault_was) begin
        // Fault stop: codes held, sampler parked, Cf reset open
        if (codes != codes_before || half != half_was) edge_error("codes moved at the fault");
        if (!cds_rst || amp_rst || strobe || cmp_en) edge_error("controls not parked at the fault");
        waiting_reset = 1'b0;
      end else begin
        on_edge(index, !cds_rst_was && cds_rst, cds_rst_was && !cds_rst, 12, 4, "cds_rst");
        on_edge(index, !strobe_was && strobe, strobe_was && !strobe, 11, 13, "strobe");
        on_edge(index, !amp_rst_was && amp_rst, amp_rst_was && !amp_rst, 12, 13, "amp_rst");
        on_edge(index, !done_was && done, 1'b0, 12, -1, "done");
        if (codes != codes_before && index != 12) edge_error("codes changed off R12");
        if (half != half_was && index != 12) edge_error("half step changed off R12");
        if (cmp_en_was && !cmp_en && !(done && !done_was)) edge_error("comparator powered down before done");
        if (fault_was && (codes != codes_before || controls != controls_before)) edge_error("outputs moved in the fault state");

        // The first Cf reset closes at the first R12 after the controller arms
        if (!cmp_en_was && cmp_en && !done) waiting_reset = 1'b1;
        else if (waiting_reset && index == 12) begin
          if (!amp_rst) edge_error("first Cf reset missed the first R12 after arming");
          waiting_reset = 1'b0;
        end
      end
    end

    // Level rules at every edge
    if (rst_n) begin
      if (done_was && done && index == 12 && !mod_at_edge && !amp_rst) edge_error("Cf reset missed a frame after done");
      if (amp_rst && !enabled) edge_error("Cf reset closed without enable");
      if (done && (strobe && index != 12 || !cds_rst)) edge_error("sampler not in reset after done");
      amp_rst_clocks = amp_rst ? amp_rst_clocks + 1 : 0;
      if (amp_rst_clocks > 1) edge_error("Cf reset closed for more than one clock");
    end

    // Tallies for the run
    if (amp_rst && !amp_rst_was) begin
      reset_count++;
      if (first_reset_at < 0.0) first_reset_at = $realtime;
    end
    if (strobe && !strobe_was && first_strobe_at < 0.0) first_strobe_at = $realtime;
    if (done && !done_was) done_at = $realtime;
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

  function automatic void clear_tallies();
    edge_errors = 0;
    spacing_errors = 0;
    sequence_errors = 0;
    strobe_count = 0;
    reset_count = 0;
    first_reset_at = -1.0;
    first_strobe_at = -1.0;
    done_at = -1.0;
    waiting_reset = 1'b0;
  endfunction

  function automatic bit at_rest();
    return coarse == 0 && fine == 0 && !half && !pol && !(sel_cp | sel_cn | sel_fp | sel_fn)
           && cds_rst && !amp_rst && !strobe && !cmp_en && !done && !fault;
  endfunction

  task automatic wait_clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic wait_phase(input int phase);
    // Wait for the rising clock edge that comes `phase` clocks after the one that first sees mod high
    // and a quarter clock more, so that no input changes on a clock edge
    @(posedge mod);
    @(posedge clk);
    repeat (phase) @(posedge clk);
    #(CLOCK_NS / 4.0);
  endtask

  // Wait for done, then check the result and every tally of the run
  task automatic finish_search(input string name, input real start);
    real finish, residual, periods;
    fork
      wait (done);
      #(LIMIT_NS);
    join_any
    disable fork;
    finish = $realtime;
    wait_clocks(2);
    residual = imbalance - applied_trim();
    periods = (finish - start) / 40000.0;
    check({name, " done"}, done && finish - start <= LIMIT_NS,
          $sformatf("done=%0b after %0.2f periods", done, periods));
    check({name, " residual"}, residual <= 0.5 && residual >= -0.5,
          $sformatf("target %0.2f, residual %0.3f fine steps (pol %0b coarse %0d fine %0d half %0b)",
                    imbalance, residual, pol, coarse, fine, half));
    check({name, " at rest after done"}, !cmp_en && cds_rst && !amp_rst && !strobe,
          $sformatf("cmp_en %0b cds_rst %0b amp_rst %0b strobe %0b", cmp_en, cds_rst, amp_rst, strobe));
    check({name, " sequence"}, sequence_errors == 0 && strobe_count == 11 && reset_count == 12,
          $sformatf("%0d rule errors, %0d strobes, %0d Cf resets", sequence_errors, strobe_count, reset_count));
    check({name, " frames"}, first_strobe_at - first_reset_at == 15 * CLOCK_NS
          && done_at - first_reset_at == 11 * FRAME * CLOCK_NS,
          $sformatf("first strobe %0.2f us and done %0.2f us after the first Cf reset",
                    (first_strobe_at - first_reset_at) / 1000.0, (done_at - first_reset_at) / 1000.0));
    check({name, " edges"}, edge_errors == 0, $sformatf("%0d events off their edges", edge_errors));
    check({name, " spacing"}, spacing_errors == 0,
          $sformatf("%0d control events within one clock of a mod edge", spacing_errors));
    $display("  %s: %0.2f periods, pol %0b coarse %0d fine %0d, residual %0.3f fine steps",
             name, periods, pol, coarse, fine, residual);

    // Hold done for two frames: only the Cf reset moves, once a frame
    begin
      logic [21:0] held;
      int resets_at_done;
      held = {codes_now(), controls_now(), sel_cp, sel_cn, sel_fp, sel_fn};
      resets_at_done = reset_count;
      wait_clocks(2 * FRAME);
      check({name, " held after done"}, {codes_now(), controls_now(), sel_cp, sel_cn, sel_fp, sel_fn} == held
            && edge_errors == 0, "outputs moved after done");
      check({name, " Cf reset after done"}, reset_count - resets_at_done == 2,
            $sformatf("%0d Cf resets in two frames after done", reset_count - resets_at_done));
    end
  endtask

  task automatic run_search(input string name, input real target, input int phase);
    real start;
    imbalance = target;
    clear_tallies();
    wait_phase(phase);
    en = 1'b1;
    start = $realtime;
    finish_search(name, start);
    en = 1'b0;
    wait_clocks(4);
  endtask

  // Drop enable after a number of clocks, then check that everything is cleared
  task automatic drop_enable(input string name, input int clocks, input int phase);
    imbalance = 300.0;
    clear_tallies();
    wait_phase(phase);
    en = 1'b1;
    wait_clocks(clocks);
    #(CLOCK_NS / 4.0);
    check({name, " running"}, cmp_en && !done, "search not under way");
    en = 1'b0;
    wait_clocks(3);
    #1;
    check({name, " cleared"}, at_rest(), $sformatf("coarse %0d fine %0d half %0b pol %0b cmp_en %0b amp_rst %0b",
          coarse, fine, half, pol, cmp_en, amp_rst));
    check({name, " edges"}, edge_errors == 0, $sformatf("%0d events off their edges", edge_errors));
  endtask

  initial begin
    int unknown;
    logic [21:0] outputs;
    int handle;
    string line;
    real targets[$];

    handle = $fopen("tests/cases/trim_ctrl_known_misses.txt", "r");
    if (handle == 0) $fatal(1, "cannot read tests/cases/trim_ctrl_known_misses.txt");
    while ($fgets(line, handle)) if (line.len() > 1 && line.substr(0, 0) != "#") known_misses = {known_misses, line};
    $fclose(handle);

    // Reset
    $display("reset");
    wait_clocks(3);
    unknown = 0;
    outputs = {pol, coarse, fine, half, sel_cp, sel_cn, sel_fp, sel_fn, cds_rst, amp_rst, strobe, cmp_en, done, fault};
    foreach (outputs[i]) if ($isunknown(outputs[i])) unknown++;
    check("reset known outputs", unknown == 0, $sformatf("%0d unknown outputs: %b", unknown, outputs));
    check("reset idle outputs", at_rest(), "codes or controls not at rest");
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

    // Drop enable twice: in the coarse search and in the fine search, then once in the arming wait
    $display("enable dropped");
    drop_enable("drop in coarse search", 5 * FRAME + 5, 2);
    check("drop in coarse search had codes", reset_count >= 4, $sformatf("%0d Cf resets", reset_count));
    wait_clocks(7);
    drop_enable("drop in fine search", 9 * FRAME + 3, 6);
    wait_clocks(10);
    drop_enable("drop while arming", 6, 0);
    check("drop while arming closed no reset", reset_count == 0, $sformatf("%0d Cf resets", reset_count));
    wait_clocks(10);
    run_search("restart after drops", 300.0, 5);

    // Reset in the middle of the search, with enable held high
    $display("reset mid-search");
    imbalance = -77.7;
    clear_tallies();
    wait_phase(7);
    en = 1'b1;
    wait_clocks(7 * FRAME);
    check("reset mid-search running", cmp_en && !done && fine != 0 && edge_errors == 0,
          $sformatf("fine %0d, %0d edge errors", fine, edge_errors));
    #(CLOCK_NS / 4.0);
    rst_n = 1'b0;
    #1;
    unknown = 0;
    outputs = {pol, coarse, fine, half, sel_cp, sel_cn, sel_fp, sel_fn, cds_rst, amp_rst, strobe, cmp_en, done, fault};
    foreach (outputs[i]) if ($isunknown(outputs[i])) unknown++;
    check("reset mid-search cleared", at_rest() && unknown == 0, $sformatf("outputs %b", outputs));
    wait_clocks(2);
    rst_n = 1'b1;
    clear_tallies();
    finish_search("reset mid-search restart", $realtime);
    en = 1'b0;
    wait_clocks(4);

    // Stop the excitation in the arming wait: no Cf reset, no strobe, fault after 32 quiet clocks
    $display("excitation stopped while arming");
    imbalance = 40.0;
    clear_tallies();
    wait_phase(9);
    mod_running = 1'b0;
    wait_clocks(2);
    #(CLOCK_NS / 4.0);
    en = 1'b1;
    wait_clocks(3);
    #1;
    check("arm stop armed", cmp_en && !fault, $sformatf("cmp_en %0b fault %0b", cmp_en, fault));
    wait_clocks(20);
    #1;
    check("arm stop no early fault", !fault, "fault before 32 quiet clocks");
    wait_clocks(13);
    #1;
    check("arm stop fault", fault && !done && !cmp_en && !strobe && cds_rst && !amp_rst,
          $sformatf("fault %0b done %0b cmp_en %0b strobe %0b amp_rst %0b", fault, done, cmp_en, strobe, amp_rst));
    check("arm stop no events", reset_count == 0 && strobe_count == 0 && edge_errors == 0,
          $sformatf("%0d Cf resets, %0d strobes, %0d edge errors", reset_count, strobe_count, edge_errors));
    en = 1'b0;
    wait_clocks(3);
    #1;
    check("arm stop cleared by enable", at_rest(), "fault or codes still set");
    mod_running = 1'b1;
    wait_clocks(2 * FRAME);
    run_search("restart after arm stop", 40.0, 1);

    // Stop the excitation during the search
    $display("excitation stopped while running");
    imbalance = -150.0;
    clear_tallies();
    wait_phase(1);
    en = 1'b1;
    wait_clocks(4 * FRAME + 2);
    @(mod);
    mod_running = 1'b0;
    wait_clocks(31);
    #1;
    check("run stop no early fault", !fault, "fault before 32 quiet clocks");
    wait_clocks(2);
    #1;
    check("run stop fault", fault && !done && !cmp_en && !strobe && cds_rst && !amp_rst,
          $sformatf("fault %0b done %0b cmp_en %0b strobe %0b amp_rst %0b", fault, done, cmp_en, strobe, amp_rst));
    begin
      logic [10:0] held;
      held = {coarse, fine, half};
      wait_clocks(3 * FRAME);
      check("run stop codes held", {coarse, fine, half} == held && fault, "codes moved after the fault");
    end
    check("run stop edges", edge_errors == 0, $sformatf("%0d events off their edges", edge_errors));
    en = 1'b0;
    wait_clocks(3);
    #1;
    check("run stop cleared by enable", at_rest(), "fault or codes still set");
    mod_running = 1'b1;
    wait_clocks(2 * FRAME);
    run_search("restart after run stop", -150.0, 9);

    $display("%0d passed, %0d failed", passed, failed);
    if (misses > 0) $display("%0d listed misses", misses);
    if (failed > 0) $fatal(1, "%0d checks failed", failed);
    $finish;
  end

endmodule
