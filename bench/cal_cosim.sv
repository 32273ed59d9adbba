// Co-simulation wrapper of the calibration logic, with one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module cal_cosim (
  input  logic [3:0]  pins,   // CAL_CLK, CAL_RSTN, CAL_START, CMP
  output logic [11:0] outs    // CAL_CODE[6:0], CMP_EN, CMP_CK, SWAP, CAL_DONE, CAL_OOR
);

  cal_sar logic_core (
    .clk(pins[3]), .rst_n(pins[2]), .start(pins[1]), .cmp(pins[0]),
    .code(outs[11:5]), .cmp_en(outs[4]), .cmp_ck(outs[3]), .swap(outs[2]), .done(outs[1]), .oor(outs[0])
  );

endmodule
