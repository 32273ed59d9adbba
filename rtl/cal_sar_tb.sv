// Self-checking testbench of cal_sar around the offset law of the Sirmix model.
`timescale 1ns/1ps

module cal_sar_tb;

  localparam real PERIOD_32MHZ_NS = 31.25;
  localparam real PERIOD_8MHZ_NS = 125.0;
  localparam int HOLD_OFF = 64;
  localparam real DONE_LIMIT_NS = 5000.0;
  localparam real RESOLVE_NS = 4.0;      // comparator decision after the strobe edge
  localparam int TIMEOUT_CLOCKS = 400;
  localparam int QUIET_CLOCKS = 20;      // checked after done

  // CASE TABLES
  // Gain and input LSB pairs give LSB_out of 0.77, 1.12, 1.44 and 1.95 mV.
  real gains [4] = '{-2.85, -3.5, -3.2, -4.6};
  real lsbs_mv [4] = '{0.27, 0.32, 0.45, 0.424};
  real centres [22] = '{0.6, 1.51, 3.3, 9.49, 17.8, 26.51, 31.49, 32.51, 47.2, 55.49, 63.51, 64.02, 64.49, 70.7,
                        81.51, 95.49, 96.51, 104.3, 112.49, 120.8, 125.51, 126.7};
  real input_offsets_mv [4] = '{-15.0, -5.0, 5.0, 15.0};
  real offset_centres [7] = '{4.3, 20.49, 45.51, 64.3, 88.49, 107.7, 122.6};
  real comparator_offsets_mv [6] = '{-8.0, -5.0, -2.0, 2.0, 5.0, 8.0};
  real range_centres [4] = '{-40.0, -12.0, 139.0, 170.0};
  real range_offsets_mv [3] = '{-8.0, 0.0, 8.0};
  real transistor_offsets [3] = '{0.0, -8.0, 8.0};
  real noise_levels_mv [2] = '{0.19, 0.37};
  integer noise_seeds [4] = '{11, 23, 37, 41};

  // PINS
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic cmp = 1'b0;
  wire [6:0] code;
  wire cmp_en, cmp_ck, swap, done, oor;

  cal_sar dut (.clk, .rst_n, .start, .cmp, .code, .cmp_en, .cmp_ck, .swap, .done, .oor);

  // CLOCK
  real period_ns = PERIOD_32MHZ_NS;
  bit clock_on = 1'b1;

  always begin
    #(period_ns / 2.0);
    if (clock_on) clk = ~clk;
  end

  // OFFSET LAW
  // IF_OUTP - IF_OUTN = G * (VOS + (code - 64) * LSB), kept here as the value at code 64 and the step per code.
  real out_at_64 = 0.0;       // G * VOS, V
  real out_per_code = -1e-3;  // G * LSB, V
  real comparator_offset = 0.0;
  real noise_rms = 0.0;
  integer noise_seed = 1;

  function automatic real difference(input logic [6:0] value);
    return out_at_64 + out_per_code * (real'(value) - 64.0);
  endfunction

  function automatic real gaussian();
    return real'($dist_normal(noise_seed, 0, 1000000)) / 1.0e6;
  endfunction

  // COMPARATOR MODEL
  // Decides on +diff with the inputs straight and -diff with them swapped, and holds until the next strobe.
  int strobes_straight, strobes_swapped, strobes_disabled;

  always @(posedge cmp_ck) begin
    real seen;
    if (!cmp_en) strobes_disabled++;
    if (swap) strobes_swapped++;
    else strobes_straight++;
    seen = (swap ? -difference(code) : difference(code)) + comparator_offset;
    if (noise_rms > 0.0) seen += noise_rms * gaussian();
    cmp <= #(RESOLVE_NS) (seen > 0.0);
  end

  // HOLD-OFF MONITOR
  int clocks_since_release;
  int early_activity;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) clocks_since_release <= 0;
    else clocks_since_release <= clocks_since_release + 1;

  always @(posedge clk or posedge cmp_ck or posedge cmp_en or posedge swap or posedge done or code)
    if (rst_n === 1'b1 && clocks_since_release < HOLD_OFF
        && (cmp_en !== 1'b0 || cmp_ck !== 1'b0 || swap !== 1'b0 || done !== 1'b0 || code !== 7'd64))
      early_activity++;

  // TALLIES
  int failures = 0;
  real done_ns_max = 0.0;
  int cases_plain = 0, cases_offset = 0, cases_range = 0, cases_sequence = 0, cases_transistor = 0;
  int noise_runs [2];
  int noise_hits [2];

  task automatic fail(input string text);
    failures++;
    $display("FAIL %s", text);
  endtask

  // IDEAL RESULTS
  function automatic int clip(input int value);
    return value < 0 ? 0 : (value > 127 ? 127 : value);
  endfunction

  function automatic real crossing();
    return 64.0 - out_at_64 / out_per_code;
  endfunction

  function automatic int ideal_code();
    return clip($rtoi($floor(crossing() + 0.5)));
  endfunction

  // A search keeps the trial bit while the compared difference is positive, so it ends on the last code below the
  // point where that difference crosses zero.
  function automatic int search_end(input real point);
    if (point <= 0.0) return 0;
    return clip($rtoi($ceil(point)) - 1);
  endfunction

  function automatic int end_a();
    return search_end(64.0 - (out_at_64 + comparator_offset) / out_per_code);
  endfunction

  function automatic int end_b();
    return search_end(64.0 - (out_at_64 - comparator_offset) / out_per_code);
  endfunction

  function automatic bit expected_oor();
    return end_a() == 0 || end_a() == 127 || end_b() == 0 || end_b() == 127;
  endfunction

  // Where a search ends on a rail the mean is no longer the offset's code, and CAL_OOR must say so. The code must
  // then be exactly the rounded mean of the two ends.
  function automatic bit code_ok(input logic [6:0] value, input logic flag);
    int ideal;
    ideal = ideal_code();
    if (expected_oor()) return flag === 1'b1 && value === 7'((end_a() + end_b() + 1) / 2);
    return flag === 1'b0 && value <= ideal + 1 && value + 1 >= ideal;
  endfunction

  // LAW SETUP
  task automatic set_law(input real centre, input real gain, input real lsb_mv, input real offset_mv,
                         input real noise_mv);
    real vos;
    vos = (64.0 - centre) * lsb_mv * 1e-3;
    out_at_64 = gain * vos;
    out_per_code = gain * lsb_mv * 1e-3;
    comparator_offset = offset_mv * 1e-3;
    noise_rms = noise_mv * 1e-3;
  endtask

  // ONE CALIBRATION
  // Reset is released with CAL_START already high, as in the whole-circuit bench. finished is 0 when CAL_DONE never
  // came, so that the code is not judged.
  task automatic calibrate(input string name, output bit finished);
    realtime released;
    int waited;
    logic [6:0] found;
    finished = 1'b1;

    rst_n = 1'b0;
    start = 1'b1;
    repeat (3) @(posedge clk);
    early_activity = 0;
    strobes_straight = 0;
    strobes_swapped = 0;
    strobes_disabled = 0;
    @(negedge clk);
    rst_n = 1'b1;
    released = $realtime;

    waited = 0;
    while (done !== 1'b1 && waited < TIMEOUT_CLOCKS) begin
      @(posedge clk);
      waited++;
    end
    if (done !== 1'b1) begin
      fail($sformatf("%s: no CAL_DONE within %0d clocks", name, TIMEOUT_CLOCKS));
      finished = 1'b0;
      return;
    end
    if (period_ns == PERIOD_32MHZ_NS) begin
      if ($realtime - released > done_ns_max) done_ns_max = $realtime - released;
      if ($realtime - released > DONE_LIMIT_NS)
        fail($sformatf("%s: CAL_DONE %0.0f ns after reset release at 32 MHz", name, $realtime - released));
    end
    if (early_activity != 0)
      fail($sformatf("%s: outputs moved within the %0d-clock hold-off", name, HOLD_OFF));
    if (strobes_straight != 7 || strobes_swapped != 7 || strobes_disabled != 0)
      fail($sformatf("%s: %0d strobes straight, %0d swapped, %0d with the comparator off", name,
                     strobes_straight, strobes_swapped, strobes_disabled));

    found = code;
    repeat (QUIET_CLOCKS) begin
      @(posedge clk or posedge cmp_ck);
      #1;
      if (code !== found || done !== 1'b1 || cmp_en !== 1'b0 || cmp_ck !== 1'b0 || swap !== 1'b0) begin
        fail($sformatf("%s: outputs moved after CAL_DONE", name));
        break;
      end
    end
  endtask

  // CASE CHECKS
  task automatic plain_case(input string kind, input real centre, input real gain, input real lsb_mv,
                            input real offset_mv);
    bit finished;
    int ideal;
    string name;
    set_law(centre, gain, lsb_mv, offset_mv, 0.0);
    ideal = ideal_code();
    name = $sformatf("%s c*=%0.2f G=%0.2f LSB=%0.3f mV Voc=%0.1f mV", kind, centre, gain, lsb_mv, offset_mv);
    calibrate(name, finished);
    if (finished && !code_ok(code, oor))
      fail($sformatf("%s: code %0d with CAL_OOR %b, ideal %0d, search ends %0d and %0d", name, code, oor, ideal,
                     end_a(), end_b()));
  endtask

  task automatic range_case(input real centre, input real gain, input real lsb_mv, input real offset_mv);
    bit finished;
    int ideal;
    string name;
    set_law(centre, gain, lsb_mv, offset_mv, 0.0);
    ideal = ideal_code();
    name = $sformatf("range c*=%0.2f G=%0.2f LSB=%0.3f mV Voc=%0.1f mV", centre, gain, lsb_mv, offset_mv);
    calibrate(name, finished);
    cases_range++;
    if (!finished) return;
    if (code !== ideal[6:0] || oor !== 1'b1)
      fail($sformatf("%s: code %0d with CAL_OOR %b, expected %0d with CAL_OOR 1", name, code, oor, ideal));
  endtask

  task automatic noise_case(input int level, input real centre, input real noise_mv, input real offset_mv,
                            input integer seed);
    bit finished;
    int ideal;
    string name;
    set_law(centre, -2.85, 0.27, offset_mv, noise_mv);
    noise_seed = seed;
    ideal = ideal_code();
    name = $sformatf("noise %0.2f mV c*=%0.2f Voc=%0.1f mV", noise_mv, centre, offset_mv);
    calibrate(name, finished);
    noise_runs[level]++;
    if (finished && code <= ideal + 1 && code + 1 >= ideal) noise_hits[level]++;
    else $display("MISS %s: code %0d, ideal %0d", name, code, ideal);
  endtask

  // SEQUENCE CHECKS
  task automatic wait_clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic check_start_in_hold_off();
    int waited;
    set_law(40.3, -3.5, 0.32, 0.0, 0.0);
    rst_n = 1'b0;
    start = 1'b0;
    wait_clocks(3);
    early_activity = 0;
    @(negedge clk);
    rst_n = 1'b1;
    wait_clocks(20);
    start = 1'b1;
    wait_clocks(2);
    start = 1'b0;
    waited = 0;
    while (done !== 1'b1 && waited < TIMEOUT_CLOCKS) begin
      @(posedge clk);
      waited++;
    end
    cases_sequence++;
    if (done !== 1'b1 || early_activity != 0 || !code_ok(code, oor))
      fail($sformatf("start in the hold-off: done %b, early activity %0d, code %0d", done, early_activity, code));
  endtask

  task automatic check_no_start();
    bit moved;
    rst_n = 1'b0;
    start = 1'b0;
    wait_clocks(3);
    @(negedge clk);
    rst_n = 1'b1;
    moved = 1'b0;
    repeat (300) begin
      @(posedge clk or posedge cmp_ck);
      if (cmp_en !== 1'b0 || cmp_ck !== 1'b0 || done !== 1'b0 || swap !== 1'b0 || code !== 7'd64 || oor !== 1'b0)
        moved = 1'b1;
    end
    cases_sequence++;
    if (moved) fail("no start: the outputs moved without a CAL_START edge");
  endtask

  task automatic check_restart();
    bit finished;
    int waited;
    bit dropped;
    set_law(30.7, -3.5, 0.32, 3.0, 0.0);
    calibrate("before restart", finished);

    // Held high after done, CAL_START must not start again.
    strobes_straight = 0;
    strobes_swapped = 0;
    wait_clocks(200);
    cases_sequence++;
    if (strobes_straight + strobes_swapped != 0 || done !== 1'b1)
      fail("start held high after done started another calibration");

    set_law(90.2, -3.5, 0.32, -3.0, 0.0);
    start = 1'b0;
    wait_clocks(4);
    start = 1'b1;
    dropped = 1'b0;
    waited = 0;
    while (waited < 10) begin
      @(posedge clk);
      waited++;
      if (done === 1'b0) dropped = 1'b1;
    end
    waited = 0;
    while (done !== 1'b1 && waited < TIMEOUT_CLOCKS) begin
      @(posedge clk);
      waited++;
    end
    cases_sequence++;
    if (!dropped || done !== 1'b1 || !code_ok(code, oor))
      fail($sformatf("restart: done dropped %b, done %b, code %0d, ideal %0d", dropped, done, code, ideal_code()));
  endtask

  task automatic check_clock_stop();
    bit finished;
    logic [6:0] found;
    set_law(77.6, -3.2, 0.45, -6.0, 0.0);
    calibrate("clock stop", finished);
    found = code;
    @(negedge clk);
    clock_on = 1'b0;
    #5000;
    cases_sequence++;
    if (code !== found || done !== 1'b1 || cmp_en !== 1'b0 || cmp_ck !== 1'b0 || swap !== 1'b0 || oor !== 1'b0)
      fail("clock stopped after done: the outputs moved");
    clock_on = 1'b1;
    wait_clocks(2);
  endtask

  task automatic check_slow_clock();
    period_ns = PERIOD_8MHZ_NS;
    wait_clocks(2);
    plain_case("8 MHz", 58.31, -2.85, 0.27, 7.0);
    cases_sequence++;
    period_ns = PERIOD_32MHZ_NS;
    wait_clocks(2);
  endtask

  task automatic check_reset_in_search();
    set_law(50.4, -3.5, 0.32, 0.0, 0.0);
    rst_n = 1'b0;
    start = 1'b1;
    wait_clocks(3);
    @(negedge clk);
    rst_n = 1'b1;
    wait_clocks(HOLD_OFF + 12);
    #3;
    rst_n = 1'b0;
    #1;
    cases_sequence++;
    if (code !== 7'd64 || cmp_en !== 1'b0 || cmp_ck !== 1'b0 || swap !== 1'b0 || done !== 1'b0 || oor !== 1'b0)
      fail("reset asserted in a search: the outputs did not return to their reset values at once");
  endtask

  // TRANSISTOR SIGN
  // IF_OUTP - IF_OUTN at codes 32 and 96 comes from an operating point of the whole circuit. The law has G < 0 and
  // LSB > 0, so the difference must fall as the code rises.
  real diff_32, diff_96;

  task automatic transistor_cases();
    real step;
    bit finished;
    int ideal;
    string name;
    step = (diff_96 - diff_32) / 64.0;
    out_per_code = step;
    out_at_64 = diff_32 + 32.0 * step;
    $display("transistor_step_mv = %0.6f", step * 1e3);
    $display("transistor_ideal_code = %0d", ideal_code());
    if (!(step < 0.0)) begin
      fail($sformatf("codes 32 and 96 give %0.4f and %0.4f mV: the difference does not fall as the code rises",
                     diff_32 * 1e3, diff_96 * 1e3));
      return;
    end
    foreach (transistor_offsets[i]) begin
      comparator_offset = transistor_offsets[i] * 1e-3;
      noise_rms = 0.0;
      ideal = ideal_code();
      name = $sformatf("transistor law Voc=%0.1f mV", transistor_offsets[i]);
      calibrate(name, finished);
      cases_transistor++;
      if (finished && !code_ok(code, oor))
        fail($sformatf("%s: code %0d with CAL_OOR %b, ideal %0d", name, code, oor, ideal));
    end
  endtask

  // MAIN
  initial begin
    if (!$value$plusargs("if_diff_code32=%f", diff_32) || !$value$plusargs("if_diff_code96=%f", diff_96))
      $fatal(1, "cal_sar_tb: needs +if_diff_code32=V and +if_diff_code96=V from the whole-circuit operating point");

    foreach (gains[g]) begin
      foreach (centres[c]) begin
        plain_case("plain", centres[c], gains[g], lsbs_mv[g], 0.0);
        cases_plain++;
      end
      foreach (input_offsets_mv[v]) begin
        plain_case("plain", 64.0 - input_offsets_mv[v] / lsbs_mv[g], gains[g], lsbs_mv[g], 0.0);
        cases_plain++;
      end
    end

    foreach (gains[g])
      foreach (offset_centres[c])
        foreach (comparator_offsets_mv[o]) begin
          plain_case("offset", offset_centres[c], gains[g], lsbs_mv[g], comparator_offsets_mv[o]);
          cases_offset++;
        end

    foreach (gains[g])
      foreach (range_centres[c])
        foreach (range_offsets_mv[o])
          range_case(range_centres[c], gains[g], lsbs_mv[g], range_offsets_mv[o]);

    transistor_cases();

    check_start_in_hold_off();
    check_no_start();
    check_restart();
    check_clock_stop();
    check_slow_clock();
    check_reset_in_search();

    // Decision noise at the least LSB_out, with and without a comparator offset
    foreach (noise_levels_mv[n]) begin
      noise_runs[n] = 0;
      noise_hits[n] = 0;
      foreach (noise_seeds[s])
        for (int k = 0; k < 100; k++)
          noise_case(n, 30.0 + 0.613 * k, noise_levels_mv[n], 5.0 * ((k % 3) - 1), noise_seeds[s] + 1000 * k);
    end

    $display("cases_plain = %0d", cases_plain);
    $display("cases_offset = %0d", cases_offset);
    $display("cases_range = %0d", cases_range);
    $display("cases_transistor = %0d", cases_transistor);
    $display("cases_sequence = %0d", cases_sequence);
    $display("noise_runs_190uv = %0d", noise_runs[0]);
    $display("noise_share_190uv_pct = %0.2f", 100.0 * noise_hits[0] / noise_runs[0]);
    $display("noise_runs_370uv = %0d", noise_runs[1]);
    $display("noise_share_370uv_pct = %0.2f", 100.0 * noise_hits[1] / noise_runs[1]);
    $display("done_ns_max = %0.1f", done_ns_max);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
