// Reset testbench of aub_correct: counts code and valid bits that are X or Z after reset
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real PERIOD = 50.0;
  localparam int  CYCLES_AFTER = 16;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic [14:0] raw = 'x;
  logic [7:0]  code;
  logic        valid;

  aub_correct dut (.clk(clk), .rst_n(rst_n), .raw(raw), .code(code), .valid(valid));

  always #(PERIOD / 2) clk = ~clk;

  // decisions
  // A 1.5-bit stage gives 00, 01 or 11 and the flash 000, 001, 011 or 111. Odd stages and
  // the flash change 2 ns after CLK falls and even stages 2 ns after it rises, as the
  // comparators do; while unknown is set, every decision is X.
  logic unknown = 1'b1;
  int   seed = 7;

  function automatic logic [1:0] stage_decision();
    case ($urandom(seed) % 3)
      0:       return 2'b00;
      1:       return 2'b01;
      default: return 2'b11;
    endcase
  endfunction

  task automatic decide_odd();
    raw[1:0]   = stage_decision();
    raw[5:4]   = stage_decision();
    raw[9:8]   = stage_decision();
    raw[14:12] = 3'b111 >> ($urandom(seed) % 4);
  endtask

  task automatic decide_even();
    raw[3:2]   = stage_decision();
    raw[7:6]   = stage_decision();
    raw[11:10] = stage_decision();
  endtask

  always @(negedge clk) begin
    #2;
    if (unknown) raw = 'x;
    else decide_odd();
  end

  always @(posedge clk) begin
    #2;
    if (unknown) raw = 'x;
    else decide_even();
  end

  // output check
  // Outputs are sampled 1 ns after every edge, once the edge's registers have settled.
  logic checking = 1'b0;
  int   x_outputs = 0;
  int   edges = 0;

  logic [8:0] outputs;
  assign outputs = {valid, code};

  always @(clk) if (checking) begin
    #1;
    edges++;
    for (int bit_index = 0; bit_index < 9; bit_index++)
      if ($isunknown(outputs[bit_index])) x_outputs++;
    if ($isunknown(outputs))
      $display("unknown output at %0t ns: code %b valid %b", $time, code, valid);
  end

  // The first reset is a pulse in the low phase with no edge inside, so a register that
  // lacks its reset cannot be flushed by clocking. The second one is held over three cycles
  // of unknown decisions and released in the high phase. Known decisions are on raw from
  // each release on, as the stages have them by then.
  task automatic apply_reset(input int cycles, input real release_offset);
    checking = 1'b0;
    unknown = 1'b1;
    @(negedge clk) #5 rst_n = 1'b0;
    checking = 1'b1;
    repeat (cycles) @(posedge clk);
    if (cycles == 0) #(release_offset);
    else @(posedge clk) #(release_offset);
    rst_n = 1'b1;
    unknown = 1'b0;
    decide_odd();
    decide_even();
    repeat (CYCLES_AFTER) @(posedge clk);
    #1;
    if (valid === 1'b0) $fatal(1, "valid still low %0d cycles after the release", CYCLES_AFTER);
  endtask

  initial begin
    apply_reset(0, 10);
    apply_reset(3, 12);
    if (edges == 0) $fatal(1, "no edge was checked");
    $display("checked %0d edges", edges);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

endmodule
