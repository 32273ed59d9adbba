// Known signals for the figure functions of the model run.
`timescale 1ns / 1ps

module figures_check;
  import sirmix_figures::*;

  localparam real STEP_S = 0.5e-9;

  real record[];
  real leak[];
  string which;

  initial begin
    if (!$value$plusargs("case=%s", which))
      which = "known";

    // 0.3 V at 10 MHz, 0.1 V at 14 MHz in sine phase, 50 mV of DC, over 500 ns
    record = new[1000];
    foreach (record[n])
      record[n] = 0.3 * $cos(2.0 * PI * 10e6 * n * STEP_S + 1.0) + 0.1 * $sin(2.0 * PI * 14e6 * n * STEP_S) + 0.05;

    // leakage with its least at code 90, then at code 20
    leak = new[128];
    foreach (leak[c])
      leak[c] = -30.0;
    leak[20] = -40.0;
    leak[90] = -45.0;

    if (which == "known") begin
      $display("line_10mhz = %.12f", line(record, STEP_S, 10e6));
      $display("line_14mhz = %.12f", line(record, STEP_S, 14e6));
      $display("line_12mhz = %.12f", line(record, STEP_S, 12e6));
      $display("iip3_fund_low_weak = %.9f", iip3_dbm(-50.0, 0.5, 1.0, 2e-4, 1e-4));
      $display("iip3_fund_high_weak = %.9f", iip3_dbm(-50.0, 1.0, 0.5, 1e-4, 2e-4));
      $display("quietest_late = %0d", quietest(leak));
      leak[20] = -50.0;
      $display("quietest_early = %0d", quietest(leak));
      $display("open_v_minus20 = %.9f", open_v(-20.0));
      $display("source_dbm_back = %.9f", source_dbm(open_v(-37.5)));
      $display("db_half = %.9f", db(0.5));
    end
    else if (which == "partial_window")
      $display("line_3mhz = %.12f", line(record, STEP_S, 3e6));
    else if (which == "above_nyquist")
      $display("line_1500mhz = %.12f", line(record, STEP_S, 1.5e9));
    else if (which == "zero_ratio")
      $display("db_zero = %.9f", db(0.0));
    else if (which == "nan_leak") begin
      leak[5] = 0.0 / 0.0;
      $display("quietest_nan = %0d", quietest(leak));
    end
    else
      $fatal(1, "figures_check: no case %s", which);
    $finish(0);
  end

endmodule
