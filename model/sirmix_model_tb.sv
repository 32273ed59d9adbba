// Self-checking testbench of the Sirmix envelope model against hand-worked cases.
`timescale 1ns / 1ps

module sirmix_model_tb;

  localparam real PI = 3.141592653589793;
  localparam real STEP_S = 0.5e-9;
  localparam real ZIN_OHM = 1900.0;
  localparam real IF_OPEN_V = 89.4e-3;     // -20 dBm from 100 ohm

  // HAND-WORKED TWO-TONE CASES
  // Both instances have A1 = 4, Kmean = (0.9 + 1.1)/2 = 1, H_USB = 1.5 and K_USB = 0.9. The upper sideband is then
  // usb = 0.675*(E + 0.75*C3*E^3) with E = (4/pi)*u, which is 1.5*0.9*(2/pi) = 0.859437 times u on the linear part.
  // Each pin tone is a = 5 mV, with cosines at 10 and 12 MHz and lines at 8 and 14 MHz.
  //
  // IF stage cubic alone (A3 = -0.8, C3 = 0):
  //   u = 4*(x + c*x^3) with c = A3/A1 = -0.2 1/V^2
  //   fundamental in u = A1*a + (9/4)*A3*a^3 = 0.02 - 2.25e-7 = 0.019999775 V, or 0.01718854 V in usb
  //   third-order line in u = (3/4)*A3*a^3 = -7.5e-8 V, or -6.445775e-8 V in usb
  //   input intercept sqrt(4/(3*|c|)) = sqrt(6.6667) = 2.5820 V at the pins
  //
  // Output pair cubic alone (A3 = 0, C3 = -0.5):
  //   envelope per tone b = (4/pi)*Kmean*A1*a = 5.092958*a = 0.025464791 V
  //   the envelope sees the cubic as (3/4)*C3 = -0.375 1/V^2
  //   fundamental = 0.675*(b + (9/4)*(-0.375)*b^3) = 0.675*0.025450858 = 0.017179329 V
  //   third-order line = 0.675*(3/4)*(-0.375)*b^3 = 0.675*(-4.644221e-6) = -3.134849e-6 V
  //   envelope intercept sqrt(4/(3*0.375)) = 1.8856 V, which is 1.8856/5.092958 = 0.37024 V at the pins
  localparam real TONE_V = 5e-3;
  localparam real IF_CUBIC_FUND = 0.8594366927 * 0.019999775;
  localparam real IF_CUBIC_IM3 = 0.8594366927 * -7.5e-8;
  localparam real IF_CUBIC_INTERCEPT = 2.5819889;
  localparam real OUT_CUBIC_FUND = 0.675 * 0.025450858232;
  localparam real OUT_CUBIC_IM3 = 0.675 * -4.6442209584e-6;
  localparam real OUT_CUBIC_INTERCEPT = 0.37024024;

  // HAND-WORKED FEEDTHROUGH
  // H_LO = 1.65, Kmean = 0.94 and A1 = 4 give 1.65*(4/pi)*0.94*4*1e-3 = 7.899178e-3 V per mV of offset.
  // The offset at a code is VOS_MV + (code - 64)*LSB_MV. With VOS_MV = 1.0 and LSB_MV = +0.3 it is least at
  // 64 - 1/0.3 = 60.7, and code 61 leaves 0.1 mV. With LSB_MV = -0.3 it is least at 67.3, and code 67 leaves 0.1 mV as well.
  // Either way the LO line is sqrt((0.7899178e-3)^2 + (2e-4)^2) = 0.8148436e-3 V, and each code moves
  // the in-phase term by 7.899178e-3*0.3 = 2.369753e-3 V, up for +0.3 and down for -0.3.
  localparam real LO_PER_MV = 7.899178136e-3;
  localparam real LO_TRIMMED = 0.8148436366e-3;

  // HAND-WORKED GAIN
  // H_USB*(2/pi)*K_USB*A1 = 1.7*0.63662*0.93*4 = 4.026133, or 12.0974 dB
  // H_LSB*(2/pi)*K_LSB*A1 = 1.6*0.63662*0.95*4 = 3.870648, or 11.7557 dB
  localparam real GAIN_USB_DB = 12.0974397;
  localparam real GAIN_LSB_DB = 11.7556740;

  // MODELS
  real x = 0.0;
  logic [6:0] code = 7'd64;
  real if_cubic_usb, out_cubic_usb, linear_usb, linear_lsb;
  real trim_up_i, trim_up_q, trim_down_i, trim_down_q;
  real unused_lsb[4], unused_lo[6], unused_usb[2];

  sirmix_model #(.A1(4.0), .A3(-0.8), .K_USB(0.9), .K_LSB(1.1), .C3(0.0), .H_USB(1.5), .H_LSB(1.2),
                 .H_LO(1.0), .VOS_MV(0.0), .LSB_MV(0.3), .RESIDUAL_V(0.0))
    if_cubic (.x(x), .code(code), .usb(if_cubic_usb), .lsb(unused_lsb[0]),
              .lo_inphase(unused_lo[0]), .lo_quadrature(unused_lo[1]));

  sirmix_model #(.A1(4.0), .A3(0.0), .K_USB(0.9), .K_LSB(1.1), .C3(-0.5), .H_USB(1.5), .H_LSB(1.2),
                 .H_LO(1.0), .VOS_MV(0.0), .LSB_MV(0.3), .RESIDUAL_V(0.0))
    out_cubic (.x(x), .code(code), .usb(out_cubic_usb), .lsb(unused_lsb[1]),
               .lo_inphase(unused_lo[2]), .lo_quadrature(unused_lo[3]));

  sirmix_model #(.A1(4.0), .A3(0.0), .K_USB(0.93), .K_LSB(0.95), .C3(0.0), .H_USB(1.7), .H_LSB(1.6),
                 .H_LO(1.65), .VOS_MV(0.2), .LSB_MV(0.32), .RESIDUAL_V(1e-4))
    linear (.x(x), .code(code), .usb(linear_usb), .lsb(linear_lsb),
            .lo_inphase(unused_lo[4]), .lo_quadrature(unused_lo[5]));

  sirmix_model #(.A1(4.0), .A3(-3.0), .K_USB(0.93), .K_LSB(0.95), .C3(-0.3), .H_USB(1.7), .H_LSB(1.6),
                 .H_LO(1.65), .VOS_MV(1.0), .LSB_MV(0.3), .RESIDUAL_V(2e-4))
    trim_up (.x(x), .code(code), .usb(unused_usb[0]), .lsb(unused_lsb[2]),
             .lo_inphase(trim_up_i), .lo_quadrature(trim_up_q));

  sirmix_model #(.A1(4.0), .A3(-3.0), .K_USB(0.93), .K_LSB(0.95), .C3(-0.3), .H_USB(1.7), .H_LSB(1.6),
                 .H_LO(1.65), .VOS_MV(1.0), .LSB_MV(-0.3), .RESIDUAL_V(2e-4))
    trim_down (.x(x), .code(code), .usb(unused_usb[1]), .lsb(unused_lsb[3]),
               .lo_inphase(trim_down_i), .lo_quadrature(trim_down_q));

  // A model given a bad A1 must stop the run at time 0, before any check below.
`ifdef STOP_A1
  real stop_usb, stop_lsb, stop_i, stop_q;
  sirmix_model #(.A1(`STOP_A1), .A3(0.0), .K_USB(0.93), .K_LSB(0.95), .C3(0.0), .H_USB(1.7), .H_LSB(1.6),
                 .H_LO(1.65), .VOS_MV(0.2), .LSB_MV(0.32), .RESIDUAL_V(1e-4))
    stop (.x(x), .code(code), .usb(stop_usb), .lsb(stop_lsb), .lo_inphase(stop_i), .lo_quadrature(stop_q));
`endif

  // VERDICTS
  int failures = 0;

  task verdict(input string name, input bit ok, input string detail);
    if (ok)
      $display("PASS %s: %s", name, detail);
    else begin
      $display("FAIL %s: %s", name, detail);
      failures++;
    end
  endtask

  function automatic bit near(input real value, input real target, input real tolerance);
    return value - target <= tolerance && target - value <= tolerance;
  endfunction

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // PROJECTION
  // Signed cosine and sine coefficients, exact over whole cycles of every line.
  function automatic real cosine(input real record[], input real freq_hz);
    real sum = 0.0;
    foreach (record[n]) sum += record[n] * $cos(2.0 * PI * freq_hz * n * STEP_S);
    return 2.0 * sum / record.size();
  endfunction

  function automatic real sine(input real record[], input real freq_hz);
    real sum = 0.0;
    foreach (record[n]) sum += record[n] * $sin(2.0 * PI * freq_hz * n * STEP_S);
    return 2.0 * sum / record.size();
  endfunction

  function automatic real amplitude(input real record[], input real freq_hz);
    return $sqrt(cosine(record, freq_hz)**2 + sine(record, freq_hz)**2);
  endfunction

  // RECORDS
  real if_cubic_rec[], out_cubic_rec[], linear_usb_rec[], linear_lsb_rec[];

  task record(input real tone_v, input real tone_hz[], input int samples);
    if_cubic_rec = new[samples];
    out_cubic_rec = new[samples];
    linear_usb_rec = new[samples];
    linear_lsb_rec = new[samples];
    for (int n = 0; n < samples; n++) begin
      x = 0.0;
      foreach (tone_hz[i]) x += tone_v * $cos(2.0 * PI * tone_hz[i] * n * STEP_S);
      #(STEP_S * 1e9);
      if_cubic_rec[n] = if_cubic_usb;
      out_cubic_rec[n] = out_cubic_usb;
      linear_usb_rec[n] = linear_usb;
      linear_lsb_rec[n] = linear_lsb;
    end
    x = 0.0;
  endtask

  // FEEDTHROUGH SWEEP
  task check_trim(input string name, input int expected, input real lsb_mv, input real inphase[],
                  input real quadrature[]);
    int best;
    real step_error, magnitude;
    best = 0;
    for (int c = 1; c < 128; c++)
      if (inphase[c]**2 + quadrature[c]**2 < inphase[best]**2 + quadrature[best]**2)
        best = c;
    verdict({name, " least code"}, best == expected, $sformatf("code %0d, expected %0d", best, expected));

    step_error = 0.0;
    for (int c = 0; c < 127; c++)
      if ((inphase[c + 1] - inphase[c] - LO_PER_MV * lsb_mv) ** 2 > step_error ** 2)
        step_error = inphase[c + 1] - inphase[c] - LO_PER_MV * lsb_mv;
    verdict({name, " step"}, near(step_error, 0.0, 1e-9 * LO_PER_MV),
            $sformatf("in-phase step %.9g V per code, error %.3g V", LO_PER_MV * lsb_mv, step_error));
    verdict({name, " steps beside"}, near(inphase[expected + 1] - inphase[expected], LO_PER_MV * lsb_mv, 1e-12)
            && near(inphase[expected] - inphase[expected - 1], LO_PER_MV * lsb_mv, 1e-12),
            $sformatf("%.9g and %.9g V either side", inphase[expected - 1] - inphase[expected],
                      inphase[expected + 1] - inphase[expected]));

    magnitude = $sqrt(inphase[best]**2 + quadrature[best]**2);
    verdict({name, " trimmed line"}, near(magnitude, LO_TRIMMED, 1e-6 * LO_TRIMMED),
            $sformatf("%.9g V, expected %.9g V", magnitude, LO_TRIMMED));
  endtask

  real up_i[], up_q[], down_i[], down_q[];
  real pin_v, fund, im3, intercept, gain;

  initial begin
    // (a) IF STAGE CUBIC ALONE
    record(TONE_V, '{10e6, 12e6}, 1000);
    fund = cosine(if_cubic_rec, 10e6);
    im3 = cosine(if_cubic_rec, 8e6);
    verdict("a if_cubic fundamental", near(fund, IF_CUBIC_FUND, 1e-9 * IF_CUBIC_FUND),
            $sformatf("%.9g V, expected %.9g V", fund, IF_CUBIC_FUND));
    verdict("a if_cubic im3 8 MHz", near(im3, IF_CUBIC_IM3, -1e-6 * IF_CUBIC_IM3),
            $sformatf("%.9g V, expected %.9g V", im3, IF_CUBIC_IM3));
    im3 = cosine(if_cubic_rec, 14e6);
    verdict("a if_cubic im3 14 MHz", near(im3, IF_CUBIC_IM3, -1e-6 * IF_CUBIC_IM3),
            $sformatf("%.9g V, expected %.9g V", im3, IF_CUBIC_IM3));
    intercept = TONE_V * $sqrt(amplitude(if_cubic_rec, 10e6) / amplitude(if_cubic_rec, 8e6));
    verdict("a if_cubic intercept", near(db(intercept / IF_CUBIC_INTERCEPT), 0.0, 0.01),
            $sformatf("%.6f V at the pins, expected %.6f V", intercept, IF_CUBIC_INTERCEPT));

    // (a) OUTPUT PAIR CUBIC ALONE
    fund = cosine(out_cubic_rec, 12e6);
    im3 = cosine(out_cubic_rec, 14e6);
    verdict("a out_cubic fundamental", near(fund, OUT_CUBIC_FUND, 1e-9 * OUT_CUBIC_FUND),
            $sformatf("%.9g V, expected %.9g V", fund, OUT_CUBIC_FUND));
    verdict("a out_cubic im3 14 MHz", near(im3, OUT_CUBIC_IM3, -1e-6 * OUT_CUBIC_IM3),
            $sformatf("%.9g V, expected %.9g V", im3, OUT_CUBIC_IM3));
    im3 = cosine(out_cubic_rec, 8e6);
    verdict("a out_cubic im3 8 MHz", near(im3, OUT_CUBIC_IM3, -1e-6 * OUT_CUBIC_IM3),
            $sformatf("%.9g V, expected %.9g V", im3, OUT_CUBIC_IM3));
    intercept = TONE_V * $sqrt(amplitude(out_cubic_rec, 12e6) / amplitude(out_cubic_rec, 14e6));
    verdict("a out_cubic intercept", near(db(intercept / OUT_CUBIC_INTERCEPT), 0.0, 0.01),
            $sformatf("%.6f V at the pins, expected %.6f V", intercept, OUT_CUBIC_INTERCEPT));

    // (b) FEEDTHROUGH LAW
    up_i = new[128];
    up_q = new[128];
    down_i = new[128];
    down_q = new[128];
    for (int c = 0; c < 128; c++) begin
      code = c;
      #1;
      up_i[c] = trim_up_i;
      up_q[c] = trim_up_q;
      down_i[c] = trim_down_i;
      down_q[c] = trim_down_q;
    end
    code = 7'd64;
    check_trim("b trim_up", 61, 0.3, up_i, up_q);
    check_trim("b trim_down", 67, -0.3, down_i, down_q);

    // (c) SMALL-SIGNAL GAIN AT -20 dBm
    pin_v = IF_OPEN_V * ZIN_OHM / (ZIN_OHM + 100.0);
    record(pin_v, '{10e6}, 200);
    gain = db(amplitude(linear_usb_rec, 10e6) / pin_v);
    verdict("c gain usb", near(gain, GAIN_USB_DB, 0.01), $sformatf("%.4f dB, expected %.4f dB", gain, GAIN_USB_DB));
    gain = db(amplitude(linear_lsb_rec, 10e6) / pin_v);
    verdict("c gain lsb", near(gain, GAIN_LSB_DB, 0.01), $sformatf("%.4f dB, expected %.4f dB", gain, GAIN_LSB_DB));

`ifdef STOP_A1
    verdict("d stop", 1'b0, $sformatf("the model ran on with A1 = %g", `STOP_A1));
`endif

    if (failures > 0)
      $fatal(1, "sirmix_model_tb: %0d checks failed", failures);
    $display("PASS sirmix_model_tb: every check");
    $finish(0);
  end

endmodule
