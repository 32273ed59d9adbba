// Real-number envelope model of the Sirmix up-conversion mixer.
`timescale 1ns / 1ps

module sirmix_model #(
  parameter real A1,          // IF stage gain (V/V)
  parameter real A3,          // IF stage cubic (V/V^3)
  parameter real K_USB,       // quad factor at 2.40 GHz
  parameter real K_LSB,       // quad factor at 2.38 GHz
  parameter real C3,          // output pair cubic over linear (1/V^2)
  parameter real H_USB,       // gate to RF at 2.40 GHz (V/V)
  parameter real H_LSB,       // gate to RF at 2.38 GHz (V/V)
  parameter real H_LO,        // gate to RF at 2.39 GHz (V/V)
  parameter real VOS_MV,      // input offset at code 64 (mV)
  parameter real LSB_MV,      // input offset step per code (mV)
  parameter real RESIDUAL_V   // LO line in quadrature (V)
) (
  input  real        x,              // IF pin differential (V)
  input  logic [6:0] code,           // trim word
  output real        usb,            // envelope at 2.39 GHz + f (V)
  output real        lsb,            // envelope at 2.39 GHz - f (V)
  output real        lo_inphase,     // LO line from the IF offset (V)
  output real        lo_quadrature   // LO line from other paths (V)
);

  localparam real PI = 3.141592653589793;
  localparam real NAN = 0.0 / 0.0;
  localparam real K_MEAN = (K_USB + K_LSB) / 2.0;

  // PARAMETER CHECKS
  task automatic check(input string name, input real value, input bit in_range);
    if (value - value != 0.0 || !in_range)
      $fatal(1, "sirmix_model: %s = %g is NaN, infinite or out of range", name, value);
  endtask

  initial begin
    check("A1", A1, A1 > 0.0);
    check("A3", A3, 1'b1);
    check("K_USB", K_USB, K_USB > 0.0);
    check("K_LSB", K_LSB, K_LSB > 0.0);
    check("C3", C3, 1'b1);
    check("H_USB", H_USB, H_USB > 0.0);
    check("H_LSB", H_LSB, H_LSB > 0.0);
    check("H_LO", H_LO, H_LO > 0.0);
    check("VOS_MV", VOS_MV, 1'b1);
    check("LSB_MV", LSB_MV, LSB_MV != 0.0);
    check("RESIDUAL_V", RESIDUAL_V, 1'b1);
  end

  // IF STAGE
  real u;
  assign u = A1 * x + A3 * x**3;

  // QUAD
  // The gates carry both sidebands at once, and their envelope is twice the (2/pi)*k of one sideband.
  real envelope;
  assign envelope = (4.0 / PI) * K_MEAN * u;

  // OUTPUT PAIR
  // Only the part of the cubic near the LO passes the tank, which is 3/4 of the envelope cubed.
  real drive;
  assign drive = envelope + 0.75 * C3 * envelope**3;

  // SIDEBANDS
  assign usb = 0.5 * H_USB * (K_USB / K_MEAN) * drive;
  assign lsb = 0.5 * H_LSB * (K_LSB / K_MEAN) * drive;

  // LO FEEDTHROUGH
  // An unknown trim word gives NaN, because a conversion to real would read its unknown bits as 0.
  real offset_mv;
  assign offset_mv = $isunknown(code) ? NAN : VOS_MV + (code - 64.0) * LSB_MV;
  assign lo_inphase = H_LO * (4.0 / PI) * K_MEAN * A1 * offset_mv * 1e-3;
  assign lo_quadrature = RESIDUAL_V;

endmodule
