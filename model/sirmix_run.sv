// Icarus run of the Sirmix envelope model on the parameters of the block runs.
`timescale 1ns / 1ps
`include "sirmix_params.svh"

package sirmix_figures;

  localparam real PI = 3.141592653589793;
  localparam real SOURCE_OHM = 100.0;    // differential IF source

  function automatic bit finite(input real value);
    return value - value == 0.0;
  endfunction

  function automatic bit near(input real value, input real target, input real tolerance);
    return value - target <= tolerance && target - value <= tolerance;
  endfunction

  // SOURCE LEVELS AND RATIOS
  function automatic real source_dbm(input real open_v);
    return 10.0 * $log10(open_v**2 / (8.0 * SOURCE_OHM) / 1e-3);
  endfunction

  function automatic real open_v(input real dbm);
    return $sqrt(8.0 * SOURCE_OHM * 1e-3 * 10.0**(dbm / 10.0));
  endfunction

  function automatic real db(input real ratio);
    if (!(ratio > 0.0) || !finite(ratio))
      $fatal(1, "sirmix_run: a line ratio of %g has no decibel value", ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // TONE PROJECTION
  // The projection is exact only over whole cycles of every line in the record. Any other window stops the run.
  function automatic real line(input real record[], input real step_s, input real freq_hz);
    real cycles, phase, in_phase, quadrature;
    int samples;
    samples = record.size();
    cycles = freq_hz * step_s * samples;
    if (samples < 4 || !(freq_hz > 0.0) || !(2.0 * freq_hz * step_s < 1.0))
      $fatal(1, "sirmix_run: no line at %g Hz in %0d samples of %g s", freq_hz, samples, step_s);
    if (cycles - $floor(cycles + 0.5) > 1e-9 || $floor(cycles + 0.5) - cycles > 1e-9)
      $fatal(1, "sirmix_run: %g cycles of %g Hz in the window, not a whole number", cycles, freq_hz);
    in_phase = 0.0;
    quadrature = 0.0;
    for (int n = 0; n < samples; n++) begin
      phase = 2.0 * PI * freq_hz * n * step_s;
      in_phase += record[n] * $cos(phase);
      quadrature += record[n] * $sin(phase);
    end
    return 2.0 * $sqrt(in_phase**2 + quadrature**2) / samples;
  endfunction

  // WORST CASES
  // Each third-order line is taken against the weaker fundamental.
  function automatic real iip3_dbm(input real tone_dbm, input real fund_low, input real fund_high,
                                   input real im3_low, input real im3_high);
    real fund, im3;
    fund = fund_low < fund_high ? fund_low : fund_high;
    im3 = im3_low > im3_high ? im3_low : im3_high;
    return tone_dbm + db(fund / im3) / 2.0;
  endfunction

  function automatic int quietest(input real leak_dbc[]);
    int best;
    best = 0;
    foreach (leak_dbc[c]) begin
      if (!finite(leak_dbc[c]))
        $fatal(1, "sirmix_run: feedthrough at code %0d is %g", c, leak_dbc[c]);
      if (leak_dbc[c] < leak_dbc[best])
        best = c;
    end
    return best;
  endfunction

endpackage

module sirmix_run;
  import sirmix_figures::*;

  // PARAMETER FILE
  // Icarus expands an undefined macro to nothing and only warns. The model's parameters have no defaults and ZIN is
  // assigned here, which still stops the compile on a define missing from the file.
  localparam real ZIN = `SIRMIX_ZIN;

  // RECORDS AND LEVELS
  localparam real STEP_S = 0.5e-9;
  localparam real IF_HZ = 10e6;
  localparam real IF_OPEN_V = 89.4e-3;     // -20 dBm, as in the mixer bench
  localparam real LOW_HZ = 10e6;
  localparam real HIGH_HZ = 12e6;
  localparam real TWO_TONE_S = 500e-9;     // whole cycles of 8, 10, 12 and 14 MHz
  localparam real ONE_TONE_S = 100e-9;

  // Fifth and higher orders are lost under the cubic term at this level, and the cubic-law check stops the run if not.
  localparam real TONE_DBM = -50.0;
  localparam real TONE_STEP_DB = 5.0;

  // MODEL
  real x = 0.0;
  logic [6:0] code = 7'd64;
  real usb, lsb, lo_inphase, lo_quadrature;

  sirmix_model #(
    .A1(`SIRMIX_A1),
    .A3(`SIRMIX_A3),
    .K_USB(`SIRMIX_K_USB),
    .K_LSB(`SIRMIX_K_LSB),
    .C3(`SIRMIX_C3),
    .H_USB(`SIRMIX_H_USB),
    .H_LSB(`SIRMIX_H_LSB),
    .H_LO(`SIRMIX_H_LO),
    .VOS_MV(`SIRMIX_VOS_MV),
    .LSB_MV(`SIRMIX_LSB_MV),
    .RESIDUAL_V(`SIRMIX_RESIDUAL_V)
  ) dut (
    .x(x),
    .code(code),
    .usb(usb),
    .lsb(lsb),
    .lo_inphase(lo_inphase),
    .lo_quadrature(lo_quadrature)
  );

  // PIN DRIVE
  real upper[];
  real lower[];

  task record(input real amplitude, input real tone_hz[], input real window_s);
    int samples;
    samples = $rtoi(window_s / STEP_S + 0.5);
    upper = new[samples];
    lower = new[samples];
    for (int n = 0; n < samples; n++) begin
      x = 0.0;
      foreach (tone_hz[i])
        x += amplitude * $cos(2.0 * PI * tone_hz[i] * n * STEP_S);
      #(STEP_S * 1e9);
      upper[n] = usb;
      lower[n] = lsb;
    end
    x = 0.0;
  endtask

  function automatic real pin_v(input real open_v);
    return open_v * ZIN / (ZIN + SOURCE_OHM);
  endfunction

  task report(input string name, input real value);
    if (!finite(value))
      $fatal(1, "sirmix_run: %s is %g", name, value);
    $display("%s = %.6f", name, value);
  endtask

  // FIGURES
  real wanted, gain_db, gain_lsb_db;
  real leak_dbc[];
  int trim_code;
  real fund_low[2], fund_high[2], im3_low[2], im3_high[2];
  real move_low, move_high, fund_move_low, fund_move_high, iip3;
  string csv_path;
  int csv;

  initial begin
    if (!finite(ZIN) || !(ZIN > 0.0))
      $fatal(1, "sirmix_run: ZIN = %g is NaN, infinite or out of range", ZIN);

    // GAIN AT -20 dBm
    record(pin_v(IF_OPEN_V), '{IF_HZ}, ONE_TONE_S);
    wanted = line(upper, STEP_S, IF_HZ);
    gain_db = db(wanted / pin_v(IF_OPEN_V));
    gain_lsb_db = db(line(lower, STEP_S, IF_HZ) / pin_v(IF_OPEN_V));

    // FEEDTHROUGH AGAINST TRIM CODE
    leak_dbc = new[128];
    for (int c = 0; c < 128; c++) begin
      code = c;
      #1;
      leak_dbc[c] = db($sqrt(lo_inphase**2 + lo_quadrature**2) / wanted);
    end
    code = 7'd64;
    trim_code = quietest(leak_dbc);

    // TWO TONES
    // Index 0 holds the record at TONE_DBM and index 1 the one TONE_STEP_DB above it.
    for (int level = 0; level < 2; level++) begin
      record(pin_v(open_v(TONE_DBM + level * TONE_STEP_DB)), '{LOW_HZ, HIGH_HZ}, TWO_TONE_S);
      fund_low[level] = line(upper, STEP_S, LOW_HZ);
      fund_high[level] = line(upper, STEP_S, HIGH_HZ);
      im3_low[level] = line(upper, STEP_S, 2.0 * LOW_HZ - HIGH_HZ);
      im3_high[level] = line(upper, STEP_S, 2.0 * HIGH_HZ - LOW_HZ);
      if (!(im3_low[level] > 1e-11 * fund_low[level] && im3_high[level] > 1e-11 * fund_high[level]))
        $fatal(1, "sirmix_run: no third-order line above rounding at %g dBm", TONE_DBM + level * TONE_STEP_DB);
    end
    iip3 = iip3_dbm(TONE_DBM, fund_low[0], fund_high[0], im3_low[0], im3_high[0]);

    // CUBIC LAW
    // A level high enough for fifth-order terms bends the third-order lines, and compression bends the fundamentals.
    move_low = db(im3_low[1] / im3_low[0]);
    move_high = db(im3_high[1] / im3_high[0]);
    if (!(near(move_low, 3.0 * TONE_STEP_DB, 0.1) && near(move_high, 3.0 * TONE_STEP_DB, 0.1)))
      $fatal(1, "sirmix_run: third-order lines moved %.4f and %.4f dB for %g dB of input, not %g within 0.1 dB",
             move_low, move_high, TONE_STEP_DB, 3.0 * TONE_STEP_DB);
    fund_move_low = db(fund_low[1] / fund_low[0]);
    fund_move_high = db(fund_high[1] / fund_high[0]);
    if (!(near(fund_move_low, TONE_STEP_DB, 0.1) && near(fund_move_high, TONE_STEP_DB, 0.1)))
      $fatal(1, "sirmix_run: fundamentals moved %.4f and %.4f dB for %g dB of input, not %g within 0.1 dB",
             fund_move_low, fund_move_high, TONE_STEP_DB, TONE_STEP_DB);

    // REPORT
    report("gain_db", gain_db);
    report("gain_lsb_db", gain_lsb_db);
    report("iip3_dbm", iip3);
    report("im3_slope_8mhz", move_low / TONE_STEP_DB);
    report("im3_slope_14mhz", move_high / TONE_STEP_DB);
    report("ft_code64_dbc", leak_dbc[64]);
    $display("trim_code = %0d", trim_code);
    report("ft_trimmed_dbc", leak_dbc[trim_code]);

    if ($value$plusargs("ft_csv=%s", csv_path)) begin
      csv = $fopen(csv_path, "w");
      if (csv == 0)
        $fatal(1, "sirmix_run: cannot write %s", csv_path);
      $fdisplay(csv, "code,ft_dbc");
      foreach (leak_dbc[c])
        $fdisplay(csv, "%0d,%.6f", c, leak_dbc[c]);
      $fclose(csv);
    end
    $finish(0);
  end

endmodule
