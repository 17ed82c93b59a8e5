// Wenlock-trim channel, real-number model

`timescale 1ns / 1ps

module wenlock_channel (
  input  real        vdd,
  input  real        vss,
  input  real        vref,
  input  real        ibias,
  input  real        excb,
  input  logic       mod,
  input  logic       rst_n,
  input  real        sp,
  input  real        sn,
  output real        outp,
  output real        outn,
  output logic       cmp,
  input  logic [4:0] coarse,
  input  logic [4:0] fine,
  input  logic       half,
  input  logic       sel_cp,
  input  logic       sel_cn,
  input  logic       sel_fp,
  input  logic       sel_fn,
  input  logic       cds_rst,
  input  logic       amp_rst,
  input  logic       strobe,
  input  logic       cmp_en
);

  // Refresh the outputs this often, so that the droop shows between events (+tick_ns=0 for none)
  real tick_ns = 250.0;

  // Parameters from the block benches, in SI units
  real feedback_cap;
  real droop_rate;
  real output_cm;
  real input_offset;
  real cds_gain;
  real sampler_offset;
  real comparator_offset;
  real decision_noise;
  real coarse_trim [32];
  real fine_trim [32];
  real half_trim;

  int  seed = 1;
  bit  noiseless = 1'b0;

  // Charge amplifier state: outn - outp less its reset level
  real step = 0.0;
  real charge_last = 0.0;
  real updated_at = 0.0;

  // Sampler state
  real held = 0.0;
  real noise = 0.0;

  logic plate_cp, plate_cn, plate_fp, plate_fn;
  logic amp_reset;

  assign plate_cp  = sel_cp & mod;
  assign plate_cn  = sel_cn & mod;
  assign plate_fp  = sel_fp & mod;
  assign plate_fn  = sel_fn & mod;
  assign amp_reset = ~rst_n | amp_rst;

  // Read one parameter, or stop the run
  string param_path;
  string param_names[$];
  real   param_values[$];

  function automatic real lookup(string name);
    foreach (param_names[i])
      if (param_names[i] == name) return param_values[i];
    $fatal(1, "wenlock_channel: parameter %s is missing from %s", name, param_path);
    return 0.0;
  endfunction

  // Load the parameter file named by +params
  initial begin
    string line;
    string name;
    real   value;
    int    file;
    int    count;

    if (!$value$plusargs("params=%s", param_path))
      $fatal(1, "wenlock_channel: no +params=PATH given");
    file = $fopen(param_path, "r");
    if (file == 0)
      $fatal(1, "wenlock_channel: cannot open %s", param_path);
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2)
        $fatal(1, "wenlock_channel: unreadable line in %s: %s", param_path, line);
      param_names.push_back(name);
      param_values.push_back(value);
    end
    $fclose(file);

    feedback_cap      = lookup("feedback_cap");
    droop_rate        = lookup("droop_rate");
    output_cm         = lookup("output_cm");
    input_offset      = lookup("input_offset");
    cds_gain          = lookup("cds_gain");
    sampler_offset    = lookup("sampler_offset");
    comparator_offset = lookup("comparator_offset");
    half_trim         = lookup("half_trim");
    for (int code = 0; code < 32; code++) begin
      coarse_trim[code] = lookup($sformatf("coarse_trim_%0d", code));
      fine_trim[code]   = lookup($sformatf("fine_trim_%0d", code));
    end
    if (feedback_cap <= 0.0)
      $fatal(1, "wenlock_channel: feedback_cap must be positive in %s", param_path);

    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("tick_ns=%f", tick_ns));
    noiseless = $test$plusargs("noiseless");

    // A noiseless run needs no noise figure, which the noise bench cannot give at every corner
    decision_noise = noiseless ? 0.0 : lookup("decision_noise");
  end

  // Trim on sp less trim on sn, as plate charge over vref
  function automatic real trim_net();
    real fine_with_half;
    real trim_p;
    real trim_n;

    fine_with_half = fine_trim[fine] + (half ? half_trim : 0.0);
    trim_p = (plate_cp ? coarse_trim[coarse] : 0.0) + (plate_fp ? fine_with_half : 0.0);
    trim_n = (plate_cn ? coarse_trim[coarse] : 0.0) + (plate_fn ? fine_with_half : 0.0);
    return trim_p - trim_n;
  endfunction

  // Differential charge into sp less sn from the sensor, the channel's own offset and the trim plates
  // The trim tables hold plate charge over vref, so the trim charge scales with the reference.
  function automatic real charge();
    return (sp - sn + input_offset) * (vref - excb) + trim_net() * vref;
  endfunction

  // Bring the step up to now: droop through Rf Cf, new charge over Cf, or the Cf reset
  task automatic update();
    real now;
    real total;

    now = $realtime * 1.0e-9;
    total = charge();
    if (amp_reset)
      step = 0.0;
    else
      step = step * $exp(-(now - updated_at) * droop_rate) + (total - charge_last) / feedback_cap;
    charge_last = total;
    updated_at = now;

    outp = clip(output_cm - step / 2.0 - noise / 2.0);
    outn = clip(output_cm + step / 2.0 + noise / 2.0);
  endtask

  function automatic real clip(real level);
    if (level > vdd) return vdd;
    if (level < vss) return vss;
    return level;
  endfunction

  // Draw a fresh output noise sample, uncorrelated with the one before
  // Each decision takes two samples, so one sample carries the decision's rms over sqrt(2).
  task automatic draw_noise();
    real unit;

    if (noiseless) begin
      noise = 0.0;
    end else begin
      unit = $dist_normal(seed, 0, 1000000) / 1.0e6;
      noise = unit * decision_noise * vref / feedback_cap / $sqrt(2.0);
    end
  endtask

  // Sampler output: zero while its reset holds the comparator side at vcmc
  function automatic real sampled();
    if (cds_rst) return 0.0;
    return cds_gain * (held - (outn - outp)) + sampler_offset;
  endfunction

  // Follow every input that moves charge
  always @(vref, excb, sp, sn, mod, coarse, fine, half, sel_cp, sel_cn, sel_fp, sel_fn, amp_reset)
    update();

  initial begin
    #0;
    update();
    if (tick_ns > 0.0)
      forever #(tick_ns) update();
  end

  // High sample at the fall of cds_rst
  always @(negedge cds_rst) begin
    draw_noise();
    update();
    held = outn - outp;
  end

  // Low sample and decision at the strobe
  always @(posedge strobe) begin
    draw_noise();
    update();
    if (cmp_en)
      cmp <= (sampled() > comparator_offset);
  end

  // Comparator powered down
  always @(cmp_en)
    if (!cmp_en) cmp <= 1'b0;

  initial cmp = 1'b0;

endmodule
