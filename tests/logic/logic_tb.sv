// Self-checking bench of aub_correct around the real-number model
`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD_NS = 50.0;
  localparam int  LATENCY = 6;     // sample k's code is on the output at clock fall k+6
  localparam int  FILL_EDGES = 6;  // rising edges after reset with valid still low
  localparam int  STAGES = 6;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         vin = 0.0;
  logic [14:0] model_raw, forced_raw, raw;
  logic        forced = 1'b0;
  logic [7:0]  code;
  logic        valid;
  int          failures = 0;

  aub_model model (.clk(clk), .vin(vin), .vin_slope(0.0), .raw(model_raw));
  assign raw = forced ? forced_raw : model_raw;
  aub_correct correct (.clk(clk), .rst_n(rst_n), .raw(raw), .code(code), .valid(valid));

  always #(PERIOD_NS / 2) clk = ~clk;

  // ---- expected codes, by sample ----
  localparam int SAMPLES = 2048;
  int expected [0:SAMPLES-1];
  bit known [0:SAMPLES-1];
  int sample = 0;        // index of the sample taken at the latest clock fall
  int checked = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0t ns: %s", $time, what);
  endtask

  task automatic expect_code(input int k, input int value);
    expected[k] = value;
    known[k] = 1'b1;
  endtask

  function automatic int ideal_code(input real x);
    real scaled = $floor(256.0 * x + 128.0);
    if (scaled < 0.0) return 0;
    if (scaled > 255.0) return 255;
    return int'(scaled);
  endfunction

  // Every valid code is compared with its sample's expected code
  always @(negedge clk) begin
    if (rst_n && valid && sample + 1 >= LATENCY && known[sample + 1 - LATENCY]) begin
      checked++;
      if (code != expected[sample + 1 - LATENCY])
        fail($sformatf("sample %0d reads %0d, expected %0d", sample + 1 - LATENCY, code,
                       expected[sample + 1 - LATENCY]));
    end
  end

  always @(negedge clk) sample <= sample + 1;

  // ---- directly set decisions, on the pipe's own edges ----
  // Stage j of sample k decides just after the clock edge (j-1)/2 periods after its sample,
  // the flash 3 periods after it.
  int decisions [0:8*SAMPLES-1];   // by 8 * sample + stage
  int flash [0:SAMPLES-1];
  bit forced_known [0:SAMPLES-1];
  int pattern [1:STAGES];

  function automatic logic [1:0] thermometer(input int d);
    return (d > 0) ? 2'b11 : ((d == 0) ? 2'b01 : 2'b00);
  endfunction

  function automatic int code_of(input int k);
    int total = flash[k];
    for (int j = 1; j <= STAGES; j++) total += (decisions[8*k+j] + 1) << (7 - j);
    return total;
  endfunction

  // sample k takes the decisions in pattern
  task automatic set_decisions(input int k, input int flash_code);
    for (int j = 1; j <= STAGES; j++) decisions[8*k+j] = pattern[j];
    flash[k] = flash_code;
    forced_known[k] = 1'b1;
    expect_code(k, code_of(k));
  endtask

  always @(negedge clk) begin
    for (int j = 1; j <= 5; j += 2)
      if (sample + 1 - (j - 1) / 2 >= 0 && forced_known[sample + 1 - (j - 1) / 2])
        forced_raw[2*j-2 +: 2] <= #2 thermometer(decisions[8*(sample + 1 - (j - 1) / 2) + j]);
    if (sample + 1 - 3 >= 0 && forced_known[sample + 1 - 3])
      forced_raw[14:12] <= #2 (flash[sample + 1 - 3] == 0) ? 3'b000 :
                              (flash[sample + 1 - 3] == 1) ? 3'b001 :
                              (flash[sample + 1 - 3] == 2) ? 3'b011 : 3'b111;
  end

  always @(posedge clk) begin
    for (int j = 2; j <= 6; j += 2)
      if (sample - (j - 2) / 2 >= 0 && forced_known[sample - (j - 2) / 2])
        forced_raw[2*j-2 +: 2] <= #2 thermometer(decisions[8*(sample - (j - 2) / 2) + j]);
  end

  // ---- valid after a reset release: low for FILL_EDGES rising edges, then high ----
  task automatic check_fill();
    for (int edge_count = 1; edge_count <= FILL_EDGES + 3; edge_count++) begin
      @(posedge clk);
      #1;
      if (edge_count <= FILL_EDGES && valid)
        fail($sformatf("valid high at rising edge %0d after reset", edge_count));
      if (edge_count > FILL_EDGES && !valid)
        fail($sformatf("valid still low at rising edge %0d after reset", edge_count));
    end
  endtask

  // The input of sample k must be in place before its clock fall
  task automatic next_sample();
    @(negedge clk);
    #1;
  endtask

  int random_seed = 7;
  real level;

  initial begin
    forced_raw = '0;
    vin = 0.0;

    // reset at power-up, released just after a clock fall as in the converter benches
    repeat (2) next_sample();
    rst_n = 1'b1;
    fork check_fill(); join_none

    // 1: the ideal model on every code centre and beyond both ends
    for (int c = 0; c < 256; c++) begin
      expect_code(sample + 1, c);
      vin = (c - 127.5) / 256.0;
      next_sample();
    end
    for (level = 0.5 + 2.0 / 256; level < 0.7; level += 0.05) begin
      expect_code(sample + 1, 255);
      vin = level;
      next_sample();
      expect_code(sample + 1, 0);
      vin = -level;
      next_sample();
    end
    for (int c = 0; c < 256; c += 17) begin
      vin = (c - 127.5 + 0.3) / 256.0;
      expect_code(sample + 1, ideal_code(vin));
      next_sample();
    end
    repeat (LATENCY + 2) next_sample();
    for (int k = 0; k < SAMPLES; k++) known[k] = 1'b0;

    // 2: decisions set directly, all mid-scale but one stage at one sample, stage by stage
    // (the pipe's earlier samples are still in flight, so the first codes are left unchecked)
    forced = 1'b1;
    for (int j = 1; j <= STAGES; j++) pattern[j] = 0;
    for (int k = sample + 1; k < sample + 4; k++) set_decisions(k, 1);
    repeat (3) next_sample();
    for (int j = 1; j <= STAGES + 1; j++) begin
      for (int step = 0; step < 4; step++) begin
        for (int i = 1; i <= STAGES; i++) pattern[i] = 0;
        if (step == 1 && j <= STAGES) pattern[j] = 1;
        if (step == 2 && j <= STAGES) pattern[j] = -1;
        set_decisions(sample + 1, (j > STAGES && step == 1) ? 3 : ((j > STAGES && step == 2) ? 0 : 1));
        next_sample();
      end
    end

    // 3: random decisions, with a reset in the middle of the run
    for (int n = 0; n < 200; n++) begin
      for (int j = 1; j <= STAGES; j++) pattern[j] = $dist_uniform(random_seed, -1, 1);
      set_decisions(sample + 1, $dist_uniform(random_seed, 0, 3));
      if (n == 100) begin
        rst_n = 1'b0;
        #1;
        if (valid || code != 0) fail("code and valid must clear as reset is asserted");
      end
      if (n == 102) begin
        rst_n = 1'b1;
        fork check_fill(); join_none
      end
      next_sample();
    end
    repeat (LATENCY + 2) next_sample();

    if (checked < 450) fail($sformatf("only %0d codes were checked", checked));
    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
