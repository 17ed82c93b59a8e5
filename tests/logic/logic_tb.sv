// Controller bench around the channel model

`timescale 1ns / 1ps

module logic_tb;

  localparam real CLOCK_NS      = 2500.0;
  localparam int  FRAME         = 16;
  localparam real PERIOD_NS     = FRAME * CLOCK_NS;
  localparam real DONE_LIMIT_NS = 16 * PERIOD_NS;
  localparam real VDD           = 1.2;
  localparam real VREF          = 0.5;
  localparam real C0            = 144.96e-15;
  localparam real RANGE         = 0.2;
  localparam int  GRID          = 200;
  localparam int  FRAME_LIMIT   = 15000;

  // Noise beyond 5 sigma has a chance of 6e-7 a decision, and one pass draws about 5000 decisions.
  localparam real NOISE_SIGMAS  = 5.0;

  // Points placed exactly on a threshold end exactly on the bound, so 0.01 aF covers the rounding.
  localparam real ROUNDING      = 1.0e-20;

  real vdd = VDD;
  real vss = 0.0;
  real vref = VREF;
  real ibias = 1.0e-6;
  real excb = VREF;
  real sp = C0;
  real sn = C0;
  real outp, outn;

  logic       clk = 1'b1;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       mod = 1'b0;
  logic       cmp;
  logic       pol;
  logic [4:0] coarse;
  logic [4:0] fine;
  logic       half;
  logic       sel_cp, sel_cn, sel_fp, sel_fn;
  logic       cds_rst, amp_rst, strobe, cmp_en;
  logic       done, fault;

  wenlock_channel channel (.*);
  trim_ctrl ctrl (.*);

  // Hold the model parameters and the allowance
  real coarse_table[32];
  real fine_table[32];
  real half_trim;
  real feedback_cap;
  real cds_gain;
  real comparator_offset;
  real sampler_offset;
  real input_offset;
  real decision_noise;
  bit  noiseless;
  real quantization;
  real offset_referred;
  real noise_allowance;
  real allowance;
  real fine_step;

  int    passed = 0;
  int    failed = 0;
  int    misses = 0;
  string known_misses[$];

  // Count per run
  int  strobes = 0;
  bit  fine_search = 1'b0;
  int  half_errors = 0;
  real done_at = -1.0;
  real last_periods = -1.0;

  // Set the sensor, C+ on sp and C- on sn
  real imbalance = 0.0;

  function automatic void set_imbalance(input real value);
    imbalance = value;
    sp = C0 * (1.0 + value / 2.0);
    sn = C0 * (1.0 - value / 2.0);
  endfunction

  // Drive the clock and the excitation on falling clock edges
  always #(CLOCK_NS / 2.0) clk = ~clk;

  bit mod_running = 1'b1;

  initial begin
    int count;
    count = FRAME - 1;
    forever begin
      @(negedge clk);
      if (mod_running) begin
        count = (count + 1) % FRAME;
        if (count == 0) begin
          mod = 1'b1;
          excb = 0.0;
        end
        if (count == FRAME / 2) begin
          mod = 1'b0;
          excb = vref;
        end
      end
    end
  end

  // Watch the half step from the R12 that starts the fine search until done
  always @(posedge strobe) begin
    strobes++;
    if (strobes >= 7 && half) half_errors++;
  end

  always @(posedge cds_rst) if (strobes == 6 && !done) fine_search = 1'b1;

  always @(posedge clk) begin
    #1;
    if (done || !en) fine_search = 1'b0;
    else if (fine_search && half) half_errors++;
  end

  always @(posedge done) done_at = $realtime;

  // Read the model's parameter file
  string parameter_names[$];
  real   parameter_values[$];
  string parameter_path;

  function automatic real lookup(input string name);
    foreach (parameter_names[i]) if (parameter_names[i] == name) return parameter_values[i];
    $fatal(1, "logic_tb: parameter %s is missing from %s", name, parameter_path);
    return 0.0;
  endfunction

  task automatic read_parameters();
    string path, line, name;
    real   value;
    int    handle;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "logic_tb: no +params=PATH given");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "logic_tb: cannot read %s", path);
    while ($fgets(line, handle)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "logic_tb: unreadable line in %s: %s", path, line);
      parameter_names.push_back(name);
      parameter_values.push_back(value);
    end
    $fclose(handle);
    parameter_path = path;

    for (int code = 0; code < 32; code++) begin
      coarse_table[code] = lookup($sformatf("coarse_trim_%0d", code));
      fine_table[code] = lookup($sformatf("fine_trim_%0d", code));
    end
    half_trim = lookup("half_trim");
    feedback_cap = lookup("feedback_cap");
    cds_gain = lookup("cds_gain");
    comparator_offset = lookup("comparator_offset");
    sampler_offset = lookup("sampler_offset");
    input_offset = lookup("input_offset");
    decision_noise = lookup("decision_noise");
    noiseless = $test$plusargs("noiseless");
    if (feedback_cap <= 0.0 || cds_gain <= 0.0) $fatal(1, "logic_tb: feedback_cap and cds_gain must be positive");
  endtask

  // Derive the residual allowance
  // A wrong decision taken in noise moves the result by no more than that decision's noise,
  // so the bound adds the offset and the noise allowance to the half-step centring.
  task automatic derive_allowance();
    quantization = half_trim;
    for (int code = 0; code < 31; code++) begin
      real step;
      step = fine_table[code + 1] - fine_table[code];
      if (step - half_trim > quantization) quantization = step - half_trim;
    end
    fine_step = fine_table[31] / 31.0;
    offset_referred = (comparator_offset - sampler_offset) * feedback_cap / (cds_gain * vref);
    noise_allowance = noiseless ? 0.0 : NOISE_SIGMAS * decision_noise;
    allowance = quantization + magnitude(offset_referred) + noise_allowance + ROUNDING;
    $display("input offset %0.2f aF, nulled with the sensor's imbalance", input_offset * 1e18);
    $display("residual allowance %0.2f aF: half-step centring %0.2f aF, offset %0.2f aF, noise %0.2f aF",
             allowance * 1e18, quantization * 1e18, offset_referred * 1e18, noise_allowance * 1e18);
    if (noiseless) $display("the model runs noiseless");
    else $display("the model's decision noise is %0.2f aF rms, allowed for at %0.1f sigma",
                  decision_noise * 1e18, NOISE_SIGMAS);
  endtask

  // Take C+ - C- net of the trim from the model's tables
  // The channel's own input offset adds to the sensor's, and the trim nulls both.
  function automatic real net_imbalance();
    real fine_total, trim_p, trim_n;
    fine_total = fine_table[fine] + (half ? half_trim : 0.0);
    trim_p = (sel_cp ? coarse_table[coarse] : 0.0) + (sel_fp ? fine_total : 0.0);
    trim_n = (sel_cn ? coarse_table[coarse] : 0.0) + (sel_fn ? fine_total : 0.0);
    return sp - sn + input_offset + trim_p - trim_n;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Count a check, or a listed miss
  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
    end else if (is_known(name)) begin
      misses++;
      $display("  miss  %s (listed): %s", name, detail);
    end else begin
      failed++;
      $display("  FAIL  %s: %s", name, detail);
    end
  endtask

  function automatic bit is_known(input string name);
    foreach (known_misses[i]) if (known_misses[i] == name) return 1'b1;
    return 1'b0;
  endfunction

  task automatic read_misses();
    string path, line;
    int    handle;
    if (!$value$plusargs("misses=%s", path)) $fatal(1, "logic_tb: no +misses=PATH given");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "logic_tb: cannot read %s", path);
    while ($fgets(line, handle)) begin
      while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == " "))
        line = line.substr(0, line.len() - 2);
      if (line.len() > 0 && line[0] != "#") known_misses.push_back(line);
    end
    $fclose(handle);
    $display("%0d listed misses in %s", known_misses.size(), path);
  endtask

  function automatic void clear_tallies();
    strobes = 0;
    fine_search = 1'b0;
    half_errors = 0;
    done_at = -1.0;
  endfunction

  function automatic bit plates_at_rest();
    return coarse == 5'd0 && fine == 5'd0 && !half && !pol && !(sel_cp | sel_cn | sel_fp | sel_fn);
  endfunction

  task automatic wait_clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Wait for the falling clock edge after R(phase)
  task automatic wait_phase(input int phase);
    @(posedge mod);
    @(posedge clk);
    repeat (phase) @(posedge clk);
    @(negedge clk);
  endtask

  // Wait for done or the limit
  task automatic wait_done(input real limit_ns);
    fork
      wait (done === 1'b1);
      #(limit_ns);
    join_any
    disable fork;
  endtask

  // Measure the output step from the end of a low phase to the next R4, referred to the sensor
  task automatic output_step(output real step);
    real low_level;
    @(negedge mod);
    repeat (7) @(negedge clk);
    #(CLOCK_NS / 4.0);
    low_level = outn - outp;
    @(posedge mod);
    repeat (5) @(posedge clk);
    step = (outn - outp - low_level) * feedback_cap / vref;
  endtask

  // Run and check one calibration
  task automatic run_search(input string name, input real value, input int phase, output real residual);
    real start, periods, step, difference;
    bit  half_at_done;

    set_imbalance(value);
    clear_tallies();
    wait_phase(phase);
    en = 1'b1;
    start = $realtime;
    wait_done(DONE_LIMIT_NS + PERIOD_NS);
    #1;
    half_at_done = half && (sel_fp || sel_fn);
    periods = ((done_at >= 0.0 ? done_at : $realtime) - start) / PERIOD_NS;
    last_periods = periods;
    residual = net_imbalance();

    check({name, " done"}, done === 1'b1 && !fault && done_at - start <= DONE_LIMIT_NS,
          $sformatf("done %b fault %b after %0.2f periods, phase %0d", done, fault, periods, phase));
    check({name, " residual"}, residual <= allowance && residual >= -allowance,
          $sformatf("%0.1f aF against %0.1f aF (pol %0b coarse %0d fine %0d half %0b, phase %0d)",
                    residual * 1e18, allowance * 1e18, pol, coarse, fine, half, phase));
    if (magnitude(sp - sn + input_offset) > magnitude(offset_referred) + noise_allowance)
      check({name, " pol"}, pol === (sp - sn + input_offset > 0.0),
            $sformatf("pol %b for C+ - C- = %0.1f aF and an input offset of %0.1f aF", pol, (sp - sn) * 1e18,
                      input_offset * 1e18));
    check({name, " half at done"}, half_at_done, $sformatf("half %b sel_fp %b sel_fn %b", half, sel_fp, sel_fn));
    check({name, " half off in fine search"}, half_errors == 0 && strobes == 11,
          $sformatf("%0d clocks with the half step on, %0d strobes", half_errors, strobes));

    // Compare the model's output step with the residual from its tables
    if (done === 1'b1) begin
      output_step(step);
      difference = step - residual;
      check({name, " output step"}, magnitude(difference) <= 1e-18 + 0.02 * magnitude(residual),
            $sformatf("step %0.1f aF, residual from the tables %0.1f aF", step * 1e18, residual * 1e18));
    end

    en = 1'b0;
    wait_clocks(4);
  endtask

  // Drop en mid-search
  task automatic drop_enable(input string name, input real value, input int clocks, input int phase);
    bit cleared, held;
    set_imbalance(value);
    clear_tallies();
    wait_phase(phase);
    en = 1'b1;
    wait_clocks(clocks);
    @(negedge clk);
    check({name, " running"}, cmp_en && !done && !fault && (coarse != 0 || clocks < 3 * FRAME),
          $sformatf("cmp_en %b done %b coarse %0d fine %0d", cmp_en, done, coarse, fine));
    $display("  en dropped at %0.2f us: pol %b coarse %0d fine %0d half %b, %0d strobes",
             $realtime / 1000.0, pol, coarse, fine, half, strobes);
    en = 1'b0;
    wait_clocks(3);
    #1;
    cleared = plates_at_rest();
    held = 1'b1;
    repeat (2 * FRAME) begin
      @(posedge clk);
      #1;
      if (!plates_at_rest()) held = 1'b0;
    end
    check({name, " cleared"}, cleared && held && !cmp_en && !amp_rst,
          $sformatf("pol %b coarse %0d fine %0d half %b plates %b%b%b%b cmp_en %b amp_rst %b",
                    pol, coarse, fine, half, sel_cp, sel_cn, sel_fp, sel_fn, cmp_en, amp_rst));
  endtask

  // Stop mod mid-search
  task automatic stop_excitation(input string name, input real value, input int clocks, input bit level);
    logic [11:0] at_fault;
    real stopped_at, fault_at;
    bit  moved;
    set_imbalance(value);
    clear_tallies();
    wait_phase(0);
    en = 1'b1;
    wait_clocks(clocks);
    if (level) @(posedge mod);
    else @(negedge mod);
    stopped_at = $realtime;
    #(0.75 * CLOCK_NS);
    mod_running = 1'b0;
    $display("  mod stopped %s at %0.2f us: pol %b coarse %0d fine %0d, %0d strobes",
             level ? "high" : "low", $realtime / 1000.0, pol, coarse, fine, strobes);
    fork
      wait (fault === 1'b1);
      wait_clocks(40);
    join_any
    disable fork;
    fault_at = $realtime;
    #1;
    at_fault = {pol, coarse, fine, half};
    $display("  fault %b %0.1f clocks after the last mod edge: pol %b coarse %0d fine %0d half %b",
             fault, (fault_at - stopped_at) / CLOCK_NS, pol, coarse, fine, half);
    check({name, " fault"}, fault === 1'b1 && !done && !cmp_en && fault_at - stopped_at >= 31 * CLOCK_NS
          && fault_at - stopped_at <= 34 * CLOCK_NS,
          $sformatf("fault %b done %b cmp_en %b %0.1f clocks after the last mod edge",
                    fault, done, cmp_en, (fault_at - stopped_at) / CLOCK_NS));
    check({name, " codes set"}, coarse != 0, $sformatf("coarse %0d", coarse));
    moved = 1'b0;
    repeat (3 * FRAME) begin
      @(posedge clk);
      #1;
      if ({pol, coarse, fine, half} !== at_fault || !fault) moved = 1'b1;
    end
    check({name, " codes held"}, !moved, $sformatf("codes %h at the fault, %h after three frames",
          at_fault, {pol, coarse, fine, half}));

    // Clear the fault and restart the excitation
    en = 1'b0;
    wait_clocks(3);
    #1;
    check({name, " cleared by en"}, !fault && plates_at_rest(), $sformatf("fault %b coarse %0d", fault, coarse));
    mod_running = 1'b1;
    wait_clocks(2 * FRAME);
  endtask

  // List the grid, then each coarse threshold of the net imbalance with a fine step either side
  real points[$];

  function automatic void sweep_points();
    for (int i = 0; i <= GRID; i++) points.push_back(RANGE * (2 * i - GRID) / GRID);
    for (int code = 1; code < 32; code++) begin
      real threshold;
      threshold = coarse_table[code] + fine_table[8] + half_trim;
      for (int halves = -2; halves <= 2; halves++) begin
        real above, below;
        above = (threshold + 0.5 * halves * fine_step - input_offset) / C0;
        below = (-threshold - 0.5 * halves * fine_step - input_offset) / C0;
        if (above <= RANGE) points.push_back(above);
        if (below >= -RANGE) points.push_back(below);
      end
    end
  endfunction

  // Stop a bench that hangs
  initial begin
    #(FRAME_LIMIT * PERIOD_NS);
    $fatal(1, "logic_tb: still running after %0d frames", FRAME_LIMIT);
  end

  initial begin
    real residual, low, high, longest;

    $display("logic bench: trim_ctrl around the channel model");
    read_parameters();
    read_misses();
    derive_allowance();

    // Release the reset
    wait_clocks(8);
    @(negedge clk);
    rst_n = 1'b1;
    wait_clocks(2 * FRAME);

    // Sweep the imbalance, with en at a new phase each run
    sweep_points();
    $display("sweep over %0d imbalances from %0.3f to %0.3f", points.size(), -RANGE, RANGE);
    low = 1.0;
    high = -1.0;
    longest = 0.0;
    foreach (points[i]) begin
      run_search($sformatf("imbalance %+0.6f", points[i]), points[i], i % FRAME, residual);
      if (residual < low) low = residual;
      if (residual > high) high = residual;
      if (last_periods > longest) longest = last_periods;
      if (i % 50 == 49)
        $display("  %0d runs, residual %0.1f to %0.1f aF, %0d failed so far", i + 1, low * 1e18, high * 1e18, failed);
    end
    $display("  sweep residual %0.1f to %0.1f aF over %0d runs, done after at most %0.2f periods",
             low * 1e18, high * 1e18, points.size(), longest);

    // Raise en at each phase
    $display("en at each of the 16 phases");
    for (int phase = 0; phase < FRAME; phase++) begin
      real value;
      value = -0.19 + 0.38 * phase / (FRAME - 1);
      run_search($sformatf("phase %0d", phase), value, phase, residual);
      $display("  phase %2d: imbalance %+0.4f, residual %0.1f aF, done after %0.2f periods",
               phase, value, residual * 1e18, last_periods);
    end

    // Drop en while arming, in the coarse search and in the fine search
    $display("en dropped mid-search");
    drop_enable("drop while arming", 0.15, 4, 5);
    drop_enable("drop in coarse search", 0.15, 4 * FRAME + 3, 2);
    drop_enable("drop in fine search", -0.15, 9 * FRAME + 7, 11);
    run_search("restart after drops", -0.15, 3, residual);

    // Stop mod high in the coarse search and low in the fine search
    $display("mod stopped mid-search");
    stop_excitation("stop high in coarse search", 0.12, 4 * FRAME, 1'b1);
    run_search("restart after high stop", 0.12, 7, residual);
    stop_excitation("stop low in fine search", -0.07, 9 * FRAME, 1'b0);
    run_search("restart after low stop", -0.07, 13, residual);

    $display("%0d checks passed, %0d failed, %0d listed misses", passed, failed, misses);
    $display("failures = %0d", failed);
    $finish;
  end

endmodule
