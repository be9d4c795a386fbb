// Real-number model of the aubpipe analog pipe: sampler, six 1.5-bit stages and the 2-bit
// flash, producing the same 15 decision bits as the transistor converter on the same clock
// edges, so they can go through aub_correct unchanged. Each stage applies its measured
// residue transfer, then its amplifier's slewing and settling from where the previous
// conversion left its output halves; noise is an estimate from .noise, added as a seeded
// Gaussian sequence. Parameters come from a file of "name value" lines.
`timescale 1ns / 1ps

module aub_model #(
  parameter real DECIDE_NS = 2.0
) (
  input  logic        clk,
  input  real         vin,
  input  real         vin_slope,
  output logic [14:0] raw
);

  localparam int STAGES = 6;

  // ---- parameters, ideal until a file is loaded ----
  real reference;
  real sampler_offset, sampler_gain, sampler_square, sampler_cube;
  real skew_ns;
  real noise_input;
  real amplify_ns;
  real gain [1:STAGES];
  real dac_gain [1:STAGES];
  real offset [1:STAGES];
  real compression [1:STAGES];
  real slew [1:STAGES];
  real slew_gain [1:STAGES];
  real jump [1:STAGES];
  real delay [1:STAGES];
  real settle [1:STAGES];
  real threshold_high [1:STAGES];
  real threshold_low [1:STAGES];
  real noise [1:STAGES];
  real flash_threshold [0:2];
  int  seed;
  int  loaded = 0;
  real residues [1:STAGES];
  int  decisions [1:STAGES];

  task automatic set_ideal();
    reference = 0.5;
    sampler_offset = 0.0;
    sampler_gain = 1.0;
    sampler_square = 0.0;
    sampler_cube = 0.0;
    skew_ns = 0.0;
    noise_input = 0.0;
    amplify_ns = 24.5;
    for (int j = 1; j <= STAGES; j++) begin
      gain[j] = 2.0;
      dac_gain[j] = 1.0;
      offset[j] = 0.0;
      compression[j] = 0.0;
      slew[j] = 0.0;
      slew_gain[j] = 0.0;
      jump[j] = 0.0;
      delay[j] = 0.0;
      settle[j] = 0.0;
      threshold_high[j] = 0.125;
      threshold_low[j] = -0.125;
      noise[j] = 0.0;
    end
    flash_threshold[0] = -0.25;
    flash_threshold[1] = 0.0;
    flash_threshold[2] = 0.25;
    seed = 1;
  endtask

  initial set_ideal();

  // Stage parameters are named with the stage number last (gain_3); an unknown name or a
  // malformed line stops the run, so a garbled file can't pass as an ideal model.
  task automatic load(input string path);
    int    handle, count;
    string name;
    real   value;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "aub_model: cannot open %s", path);
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%s %f\n", name, value);
      if (count == -1) break;
      if (count != 2) $fatal(1, "aub_model: malformed line in %s", path);
      if (!set_parameter(name, value)) $fatal(1, "aub_model: unknown parameter %s in %s", name, path);
    end
    $fclose(handle);
  endtask

  function automatic bit set_parameter(input string name, input real value);
    string base;
    int    stage;
    int    split;
    if (name == "reference") reference = value;
    else if (name == "sampler_offset") sampler_offset = value;
    else if (name == "sampler_gain") sampler_gain = value;
    else if (name == "sampler_square") sampler_square = value;
    else if (name == "sampler_cube") sampler_cube = value;
    else if (name == "skew_ns") skew_ns = value;
    else if (name == "noise_input") noise_input = value;
    else if (name == "amplify_ns") amplify_ns = value;
    else if (name == "flash_threshold_0") flash_threshold[0] = value;
    else if (name == "flash_threshold_1") flash_threshold[1] = value;
    else if (name == "flash_threshold_2") flash_threshold[2] = value;
    else if (name == "seed") seed = int'(value);
    else begin
      split = name.len() - 1;
      if (split < 2 || name[split-1] != "_" || name[split] < "1" || name[split] > "6") return 0;
      stage = name[split] - "0";
      base = name.substr(0, split - 2);
      if (base == "gain") gain[stage] = value;
      else if (base == "dac_gain") dac_gain[stage] = value;
      else if (base == "offset") offset[stage] = value;
      else if (base == "compression") compression[stage] = value;
      else if (base == "slew") slew[stage] = value;
      else if (base == "slew_gain") slew_gain[stage] = value;
      else if (base == "jump") jump[stage] = value;
      else if (base == "delay") delay[stage] = value;
      else if (base == "settle") settle[stage] = value;
      else if (base == "threshold_high") threshold_high[stage] = value;
      else if (base == "threshold_low") threshold_low[stage] = value;
      else if (base == "noise") noise[stage] = value;
      else return 0;
    end
    loaded++;
    return 1;
  endfunction

  // ---- equations ----
  function automatic real gaussian(input real sigma);
    if (sigma == 0.0) return 0.0;
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real sampled(input real x);
    return sampler_offset + sampler_gain * x + sampler_square * x * x + sampler_cube * x * x * x
           + gaussian(noise_input);
  endfunction

  function automatic int decision(input int stage, input real x);
    return (x > threshold_high[stage]) ? 1 : ((x > threshold_low[stage]) ? 0 : -1);
  endfunction

  // Step response of a stage's amplifier, as aub::settled in meas/model.tcl. At turn-on,
  // delay ns into the phase, the output jumps a fraction jump of the way from start to target,
  // then slews at slew + slew_gain * error V/ns until the slope falls to error / settle, and
  // settles exponentially for the rest of the phase. A slew rate of 0 means an ideal amplifier.
  function automatic real settled(input int stage, input real start, input real target);
    real step, size, direction, time_left, linear, floor, slewing;
    if (slew[stage] <= 0.0 || settle[stage] <= 0.0) return target;
    time_left = amplify_ns - delay[stage];
    if (time_left <= 0.0) return start;
    start = start + jump[stage] * (target - start);
    step = target - start;
    size = (step < 0.0) ? -step : step;
    direction = (step < 0.0) ? -1.0 : 1.0;
    linear = slew[stage] / (1.0 / settle[stage] - slew_gain[stage]);
    if (size <= linear) return target - step * $exp(-time_left / settle[stage]);
    if (slew_gain[stage] > 0.0) begin
      floor = slew[stage] / slew_gain[stage];
      slewing = $ln((size + floor) / (linear + floor)) / slew_gain[stage];
      if (slewing >= time_left)
        return target - direction * ((size + floor) * $exp(-slew_gain[stage] * time_left) - floor);
    end else begin
      slewing = (size - linear) / slew[stage];
      if (slewing >= time_left) return start + direction * slew[stage] * time_left;
    end
    return target - direction * linear * $exp(-(time_left - slewing) / settle[stage]);
  endfunction

  // In its off phase a stage's S half holds the next stage's sub-DAC reference and its F half
  // the next amplifier's output, so the mean of the two, where the amplify phase starts, comes
  // from the previous conversion there. The flash after stage 6 holds the halves at +-Vref/2,
  // so that mean is 0.
  function automatic real residue(input int stage, input real x, input int d);
    real linear, target, start;
    linear = gain[stage] * x - d * dac_gain[stage] * reference + offset[stage];
    target = linear + compression[stage] * linear * linear * linear;
    start = (stage < STAGES) ? 0.5 * (decisions[stage+1] * reference + residues[stage+1]) : 0.0;
    return settled(stage, start, target) + gaussian(noise[stage]);
  endfunction

  function automatic logic [1:0] thermometer(input int d);
    return (d > 0) ? 2'b11 : ((d == 0) ? 2'b01 : 2'b00);
  endfunction

  // ---- pipe ----
  // Stage 1 and the odd stages sample at the clock's fall, the even stages at its rise. Each
  // stage's input is the previous stage's residue at the end of its amplify phase; stage 1's
  // comparators see the input as it was skew_ns earlier than the held sample.

  task automatic convert(input int stage, input real x, input real comparator_x);
    decisions[stage] = decision(stage, comparator_x);
    residues[stage] = residue(stage, x, decisions[stage]);
    raw[2*stage-2 +: 2] <= #(DECIDE_NS) thermometer(decisions[stage]);
  endtask

  initial raw = '0;

  always @(negedge clk) begin
    for (int bit_index = 0; bit_index < 3; bit_index++)
      raw[12 + bit_index] <= #(DECIDE_NS) (residues[6] > flash_threshold[bit_index]);
    convert(5, residues[4], residues[4]);
    convert(3, residues[2], residues[2]);
    convert(1, sampled(vin), vin - skew_ns * vin_slope);
  end

  always @(posedge clk) begin
    convert(6, residues[5], residues[5]);
    convert(4, residues[3], residues[3]);
    convert(2, residues[1], residues[1]);
  end

endmodule
