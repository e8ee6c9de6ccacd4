`timescale 1ns/1ps
module tune_logic_tb;

  localparam int K_LOW = 160;
  localparam int K_HIGH = 224;
  localparam int N_LOW = 1000;
  localparam int N_HIGH = 1300;
  localparam int TRIM_STEP = 5;
  localparam int HYST = 3;
  localparam int HOLD = 64;
  localparam int START_CYCLES = 64;
  localparam int SETTLE_CYCLES = 32;
  localparam int TIMEOUT_CYCLES = 256;

  // master model: Gm rises smoothly with the code; gm_scale stands for process and temperature
  localparam real C_M = 4.7e-12;
  localparam real T_D = 10e-9;
  localparam real F_CLK = 16e6;
  localparam real JITTER_NS = 1.0;

  logic clk = 0, rst_n = 0, auto_mode = 0, range_high = 0, osc = 0;
  logic [5:0] code_pins = 0;
  logic [3:0] trim = 8;
  wire [5:0] code;
  wire master_en, beta_sel, locked;

  tune_logic #(
    .K_LOW(K_LOW), .K_HIGH(K_HIGH), .N_LOW(N_LOW), .N_HIGH(N_HIGH),
    .TRIM_STEP_LOW(TRIM_STEP), .TRIM_STEP_HIGH(TRIM_STEP), .HYST(HYST),
    .HOLD_LOW(HOLD), .HOLD_HIGH(HOLD), .START_CYCLES(START_CYCLES),
    .SETTLE_CYCLES(SETTLE_CYCLES), .TIMEOUT_CYCLES(TIMEOUT_CYCLES)
  ) dut (.*);

  always #31.25 clk = ~clk;

  real gm_scale = 1.0;
  bit dead = 0;
  integer seed = 7;
  int failures = 0;

  function automatic real gm0(int c);
    return 58e-6 * (188.0 / 58.0) ** (c / 63.0);
  endfunction

  function automatic real half_period_ns(int c, bit b);
    return 0.5e9 * (4.0 * (b ? 3.0 : 1.0) * C_M / (gm_scale * gm0(c)) + 4.0 * T_D);
  endfunction

  initial forever begin
    wait (master_en && !dead);
    #(half_period_ns(code, beta_sel) + JITTER_NS * $dist_uniform(seed, -1000, 1000) / 1000.0);
    if (!master_en)
      osc = 0;
    else if (!dead)
      osc = ~osc;
  end

  // the difference a count would hold without quantisation, and the code nearest the target
  function automatic real d_true(int c, bit hi);
    return (hi ? K_HIGH : K_LOW) * 8.0 * C_M * F_CLK / (gm_scale * gm0(c));
  endfunction

  function automatic int target(bit hi, int t);
    return (hi ? N_HIGH : N_LOW) - (t - 8) * TRIM_STEP;
  endfunction

  function automatic int nearest(bit hi, int t);
    int best = 0;
    for (int c = 1; c < 64; c++)
      if ((d_true(c, hi) - target(hi, t)) ** 2 < (d_true(best, hi) - target(hi, t)) ** 2)
        best = c;
    return best;
  endfunction

  // scale the model so the target sits frac of a code step above the D of code c
  // (frac < 0: below it); about 1.85% of D a code
  function automatic real scale_for(int c, real frac, bit hi, int t);
    real step = 1.0 - (58.0 / 188.0) ** (1.0 / 63.0);
    real d = target(hi, t) / (1.0 + frac * step);
    return (hi ? K_HIGH : K_LOW) * 8.0 * C_M * F_CLK / (gm0(c) * d);
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok)
      $display("ok   %s", what);
    else begin
      $display("FAIL %s", what);
      failures++;
    end
  endtask

  // counts while watching
  bit watch = 0;
  int code_moves = 0, measurements = 0, lock_rises = 0, lock_falls = 0, restarts = 0;
  always @(code) if (watch) code_moves++;
  always @(posedge beta_sel) if (watch) measurements++;
  always @(posedge locked) if (watch) lock_rises++;
  always @(negedge locked) if (watch) lock_falls++;
  always @(posedge clk) if (watch && dut.failed) restarts++;

  task automatic start_watch;
    code_moves = 0;
    measurements = 0;
    lock_rises = 0;
    lock_falls = 0;
    restarts = 0;
    watch = 1;
  endtask

  task automatic wait_cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  // wait for locked (want < 0), or for locked with the code held at want: two measurements
  // in a row at want, since a visit to a neighbour lasts one; returns whether it came
  task automatic wait_lock(input int want, input int max_cycles, output bit ok);
    int row = 0;
    bit was = beta_sel;
    ok = 0;
    for (int n = 0; n < max_cycles && !ok; n++) begin
      @(posedge clk);
      if (want < 0)
        ok = locked;
      else if (beta_sel && !was) begin
        row = locked && code == want ? row + 1 : 0;
        ok = row == 2;
      end
      was = beta_sel;
    end
  endtask

  task automatic restart(input logic [5:0] pins, input bit hi);
    rst_n = 0;
    auto_mode = 1;
    range_high = hi;
    code_pins = pins;
    wait_cycles(4);
    rst_n = 1;
  endtask

  localparam int SEARCH_CYCLES = 200000;

  task automatic cold(input int c, input real frac, output int got);
    bit ok;
    int want;
    gm_scale = scale_for(c, frac, 0, trim);
    want = nearest(0, trim);
    restart(0, 0);
    wait_lock(-1, SEARCH_CYCLES, ok);
    got = code;
    check(ok && got == want, $sformatf("cold search, target %+.2f step from D(%0d): code %0d, nearest %0d (D %0.1f, %0.1f, %0.1f against %0d)",
          frac, c, got, want, d_true(want - (want > 0), 0), d_true(want, 0), d_true(want + (want < 63), 0), target(0, trim)));
  endtask

  task automatic warm(input int pins, input int want);
    bit ok;
    restart(pins, 0);
    wait_lock(-1, SEARCH_CYCLES, ok);
    check(ok && code == want, $sformatf("warm start from pins %0d: code %0d, cold search's %0d", pins, code, want));
  endtask

  int got, held, want;
  bit ok;
  localparam int CASES = 12;
  int cases_c[CASES] = '{0, 1, 1, 2, 31, 32, 32, 33, 61, 62, 62, 63};
  real cases_f[CASES] = '{0.25, -0.2, 0.2, -0.1, 0.3, -0.2, 0.2, -0.3, 0.1, -0.2, 0.2, -0.25};

  initial begin
    void'($value$plusargs("seed=%d", seed));
    // cold search, warm start from either side
    for (int i = 0; i < CASES; i++) begin
      cold(cases_c[i], cases_f[i], got);
      if (i % 3 == 1) begin
        warm(got + 5 > 63 ? 63 : got + 5, got);
        warm(got > 4 ? got - 4 : 1, got);
      end
    end

    // the target near the midpoint of two codes: no toggle over many measurements
    gm_scale = scale_for(20, -0.5, 0, trim);
    restart(0, 0);
    wait_lock(-1, SEARCH_CYCLES, ok);
    held = code;
    check(ok && (held == 20 || held == 21), $sformatf("target at the midpoint of 20 and 21: search ends on %0d", held));
    start_watch();
    wait (measurements == 80);
    watch = 0;
    check(code_moves == 0 && lock_falls == 0 && code == held,
          $sformatf("tracking at the midpoint: %0d measurements, %0d code moves, %0d lock falls", measurements, code_moves, lock_falls));

    // steps of the model's Gm, as temperature would make
    gm_scale = scale_for(40, 0.1, 0, trim);
    restart(0, 0);
    wait_lock(40, SEARCH_CYCLES, ok);
    check(ok, $sformatf("locked at 40 before the Gm steps: code %0d", code));
    start_watch();
    // a step between two measurements, as a slow drift would look to one count
    @(negedge beta_sel);
    gm_scale = scale_for(31, -0.15, 0, trim);
    want = nearest(0, trim);
    wait_lock(want, SEARCH_CYCLES, ok);
    check(ok && want == 31 && lock_falls > 0, $sformatf("Gm up 18%%: tracking moves to %0d (nearest %0d) and relocks, %0d lock falls",
          code, want, lock_falls));
    wait (measurements >= 30);
    check(code == want && locked, $sformatf("held at %0d afterwards", code));
    watch = 0;
    start_watch();
    @(negedge beta_sel);
    gm_scale = scale_for(34, 0.2, 0, trim);
    want = nearest(0, trim);
    wait_lock(want, SEARCH_CYCLES, ok);
    check(ok && want == 34 && lock_falls == 0, $sformatf("Gm down 5%%: tracking moves to %0d (nearest %0d), %0d lock falls", code, want, lock_falls));
    watch = 0;

    // trim: a higher trim lowers the target, so the code rises
    held = code;
    trim = 15;
    want = nearest(0, trim);
    wait_lock(want, SEARCH_CYCLES, ok);
    check(ok && want > held, $sformatf("trim 15: code %0d from %0d, nearest %0d", code, held, want));
    trim = 0;
    want = nearest(0, trim);
    wait_lock(want, SEARCH_CYCLES, ok);
    check(ok && want < held, $sformatf("trim 0: code %0d, below %0d, nearest %0d", code, held, want));
    trim = 8;
    wait_lock(held, SEARCH_CYCLES, ok);
    check(ok, $sformatf("trim 8: back to %0d", code));

    // range change restarts the search
    gm_scale = scale_for(20, 0.0, 0, trim);
    restart(0, 0);
    wait_lock(20, SEARCH_CYCLES, ok);
    check(ok, $sformatf("low range locked at %0d", code));
    start_watch();
    range_high = 1;
    want = nearest(1, trim);
    wait_cycles(8);
    check(!locked && code == 32, $sformatf("range high: lock dropped, search restarted from code %0d", code));
    wait_lock(-1, SEARCH_CYCLES, ok);
    check(ok && code == want && want != 20, $sformatf("high range: code %0d, nearest %0d", code, want));
    range_high = 0;
    wait_cycles(8);
    check(!locked, "range low again: lock dropped");
    wait_lock(-1, SEARCH_CYCLES, ok);
    check(ok && code == 20, $sformatf("low range again: code %0d", code));
    watch = 0;

    // dead master
    start_watch();
    dead = 1;
    wait_cycles(START_CYCLES + SETTLE_CYCLES + TIMEOUT_CYCLES + 8);
    check(!locked && master_en, "osc stopped: lock dropped within a timeout, master still enabled");
    lock_rises = 0;
    wait_cycles(20 * TIMEOUT_CYCLES);
    check(lock_rises == 0 && !locked, $sformatf("osc stopped for %0d cycles: no lock claimed", 20 * TIMEOUT_CYCLES));
    check(restarts >= 10, $sformatf("osc stopped: the loop keeps restarting, %0d failed measurements", restarts));
    dead = 0;
    wait_lock(20, SEARCH_CYCLES, ok);
    check(ok, $sformatf("osc back: relocked at %0d", code));
    watch = 0;

    // manual mode
    auto_mode = 0;
    code_pins = 6'd42;
    #1;
    check(code == 42 && !master_en && !beta_sel && !locked, "manual: pins 42 pass at once, master_en, beta_sel, locked low");
    start_watch();
    for (int i = 0; i < 4; i++) begin
      wait_cycles(500);
      code_pins = 6'(7 + 13 * i);
      #1;
      check(code == code_pins && !master_en && !beta_sel && !locked, $sformatf("manual: pins %0d pass", code_pins));
    end
    check(measurements == 0 && lock_rises == 0, "manual: no measurement, no lock");
    watch = 0;
    code_pins = 0;
    auto_mode = 1;
    wait_lock(20, SEARCH_CYCLES, ok);
    check(ok, $sformatf("automatic again: cold search locks at %0d", code));

    if (failures == 0)
      $display("PASS");
    else
      $display("FAIL %0d", failures);
    $finish(0);
  end

  initial begin
    #200ms;
    $display("watchdog at %0t", $time);
    $display("FAIL %0d", failures + 1);
    $finish(0);
  end

endmodule
