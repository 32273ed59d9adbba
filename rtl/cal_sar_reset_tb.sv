// Reset test of cal_sar: unknown and floating inputs with CAL_RSTN asserted must leave no output unknown.
`timescale 1ns/1ps

module cal_sar_reset_tb;

  localparam int OUTPUTS = 12;

  // PINS
  logic clk, rst_n, start, cmp;
  wire [6:0] code;
  wire cmp_en, cmp_ck, swap, done, oor;

  cal_sar dut (.clk, .rst_n, .start, .cmp, .code, .cmp_en, .cmp_ck, .swap, .done, .oor);

  wire [OUTPUTS-1:0] outputs = {code, cmp_en, cmp_ck, swap, done, oor};

  // UNKNOWN TALLY
  logic [OUTPUTS-1:0] unknown = '0;
  int samples = 0;

  task automatic sample();
    #2;
    samples++;
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  // STIMULUS
  // Every input level, unknown and floating included, is applied against every clock level while the reset is held.
  logic levels [4] = '{1'bx, 1'bz, 1'b0, 1'b1};

  initial begin
    {clk, rst_n, start, cmp} = 4'bxxxx;
    #10;
    rst_n = 1'b0;
    sample();
    foreach (levels[c])
      foreach (levels[s])
        foreach (levels[d]) begin
          clk = levels[c];
          start = levels[s];
          cmp = levels[d];
          sample();
          clk = levels[(c + 1) % 4];
          sample();
        end
    {clk, start, cmp} = 3'bzzz;
    repeat (8) begin
      #5 clk = ~clk;
      sample();
    end

    $display("reset_samples = %0d", samples);
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i]) $display("UNKNOWN output bit %0d", i);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
