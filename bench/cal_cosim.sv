// Co-simulation wrapper of the calibration logic, with one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module cal_cosim (
  input  logic [3:0]  pins,   // CAL_CLK, CAL_RSTN, CAL_START, CMP
  output logic [11:0] outs    // inverted CAL_CODE[6:0], CMP_EN, CMP_CK, SWAP, CAL_DONE, CAL_OOR
);

  logic [11:0] levels;

  cal_sar logic_core (
    .clk(pins[3]), .rst_n(pins[2]), .start(pins[1]), .cmp(pins[0]),
    .code(levels[11:5]), .cmp_en(levels[4]), .cmp_ck(levels[3]), .swap(levels[2]), .done(levels[1]), .oor(levels[0])
  );

  // The bench's output cells are inverters on the IP's supply, so the bridges carry each output inverted.
  assign outs = ~levels;

endmodule
