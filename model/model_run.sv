// Model run: the model and aub_correct on a coherent sine or on a list of DC levels
`timescale 1ns / 1ps

module model_run;

  localparam real PERIOD_NS = 50.0;
  localparam int  FILL = 8;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         vin = 0.0;
  real         vin_slope = 0.0;
  logic [14:0] raw;
  logic [7:0]  code;
  logic        valid;

  aub_model model (.clk(clk), .vin(vin), .vin_slope(vin_slope), .raw(raw));
  aub_correct correct (.clk(clk), .rst_n(rst_n), .raw(raw), .code(code), .valid(valid));

  string params, codes, mode, levels_path;
  int    samples, cycles;
  real   amplitude;
  real   levels [$];
  int    output_handle;

  // Sample k is taken at the clock fall at k periods; the clock rises half a period before.
  always #(PERIOD_NS / 2) clk = ~clk;

  function automatic real input_at(input int k);
    real pi = 3.14159265358979;
    if (mode == "sine") return amplitude * $sin(2.0 * pi * cycles * k / samples);
    if (k < 0) return levels[0];
    return levels[k];
  endfunction

  function automatic real slope_at(input int k);
    real pi = 3.14159265358979;
    if (mode != "sine") return 0.0;
    return amplitude * 2.0 * pi * cycles / samples / PERIOD_NS * $cos(2.0 * pi * cycles * k / samples);
  endfunction

  initial begin
    int handle;
    real level;
    if (!$value$plusargs("codes=%s", codes)) $fatal(1, "model_run: +codes=FILE is required");
    if (!$value$plusargs("mode=%s", mode)) mode = "sine";
    if ($value$plusargs("params=%s", params)) model.load(params);
    if (mode == "sine") begin
      if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("cycles=%d", cycles)
          || !$value$plusargs("amplitude=%f", amplitude))
        $fatal(1, "model_run: a sine needs +samples, +cycles and +amplitude");
    end else if (mode == "levels") begin
      if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "model_run: +levels=FILE is required");
      handle = $fopen(levels_path, "r");
      if (handle == 0) $fatal(1, "model_run: cannot open %s", levels_path);
      while ($fscanf(handle, "%f\n", level) == 1) levels.push_back(level);
      $fclose(handle);
      samples = levels.size();
      if (samples == 0) $fatal(1, "model_run: no levels in %s", levels_path);
    end else
      $fatal(1, "model_run: unknown mode %s", mode);
    output_handle = $fopen(codes, "w");
    if (output_handle == 0) $fatal(1, "model_run: cannot write %s", codes);

    // reset released just after a clock fall, as in the converter benches
    #(PERIOD_NS + 1.0) rst_n = 1'b1;
  end

  // The input for sample k is set half a period ahead of its clock fall; codes leave the
  // logic 5.5 periods after their sample, so sample k is read at fall k+6.
  int sample = -FILL;
  always @(posedge clk) begin
    vin <= input_at(sample);
    vin_slope <= slope_at(sample);
  end

  always @(negedge clk) begin
    if (valid && sample - 6 >= 0 && sample - 6 < samples)
      $fdisplay(output_handle, "%0d %0d", sample - 6, code);
    if (sample - 6 >= samples - 1) begin
      $fclose(output_handle);
      $finish;
    end
    sample <= sample + 1;
  end

endmodule
