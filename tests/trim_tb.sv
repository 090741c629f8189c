// Self-checking test of the trim task.
`timescale 1ns / 1ps

module trim_tb;
  import khoram_pkg::*;

  int passed = 0;
  int failed = 0;

  // Readings for a given incremental ratio, with unequal start levels
  task automatic run_case(input string name, input real ratio, input int nominal,
                          input int coarse_step, input int fine, input int coarse,
                          input bit ok_expected, input int fine_expected,
                          input int coarse_expected);
    real lo_a, lo_b, hi_a, hi_b;
    int fine_new, coarse_new;
    bit ok;
    lo_a = 0.083;
    lo_b = lo_a + 0.412;
    hi_a = 0.0071;
    hi_b = hi_a + 0.412 / ratio;
    trim_codes(lo_a, lo_b, hi_a, hi_b, nominal, fine, coarse, coarse_step, fine_new,
               coarse_new, ok);
    check(name, ok, fine_new, coarse_new, ok_expected, fine_expected, coarse_expected);
  endtask

  task automatic run_raw(input string name, input real lo_a, input real lo_b, input real hi_a,
                         input real hi_b, input int nominal, input int coarse_step,
                         input int fine, input int coarse);
    int fine_new, coarse_new;
    bit ok;
    trim_codes(lo_a, lo_b, hi_a, hi_b, nominal, fine, coarse, coarse_step, fine_new,
               coarse_new, ok);
    check(name, ok, fine_new, coarse_new, 0, 0, 0);
  endtask

  task automatic check(input string name, input bit ok, input int fine_new,
                       input int coarse_new, input bit ok_expected, input int fine_expected,
                       input int coarse_expected);
    bit pass;
    pass = (ok == ok_expected) &&
           (!ok_expected || (fine_new == fine_expected && coarse_new == coarse_expected));
    if (pass) passed++;
    else failed++;
    $display("%s %s: ok %0d fine %0d coarse %0d, expected ok %0d fine %0d coarse %0d",
             pass ? "pass" : "FAIL", name, ok, fine_new, coarse_new, ok_expected,
             fine_expected, coarse_expected);
  endtask

  real not_a_number;

  initial begin
    // RATIO ERRORS IN BOTH DIRECTIONS
    // Range 1 ratio 1% high: 400 steps shrink to 396, four fine steps down.
    run_case("range 1, ratio 1% high", 16.0 * 1.01, RATIO01, COARSE_STEP1, 16, 4, 1, 12, 4);
    run_case("range 1, ratio 1% low", 16.0 * 0.99, RATIO01, COARSE_STEP1, 16, 4, 1, 20, 4);
    // Range 2 ratio 5% high: 400 to 381 steps, coarse 7 leaves fine 21.
    run_case("range 2, ratio 5% high", 44.0 * 1.05, RATIO12, COARSE_STEP2, 16, 8, 1, 21, 7);
    run_case("range 2, ratio 5% low", 44.0 * 0.95, RATIO12, COARSE_STEP2, 16, 8, 1, 13, 9);

    // FROM OFF-CENTRE CODES
    // Range 1 at fine 25 coarse 1 is 373 steps. A ratio 2% high gives 365.7,
    // which rounds to 366 and stays on coarse 1 with fine 18.
    run_case("range 1 off centre, ratio 2% high", 16.0 * 1.02, RATIO01, COARSE_STEP1, 25, 1, 1,
             18, 1);
    // No error keeps the capacitance and moves to the coarse code nearer the fine centre.
    run_case("range 1 off centre, no error", 16.0, RATIO01, COARSE_STEP1, 25, 1, 1, 13, 2);

    // ENDS OF THE SPAN
    // Range 1 spans 336 to 451 steps and Range 2 spans 192 to 583.
    run_case("range 1 lowest code", 16.0 * 400.0 / 336.2, RATIO01, COARSE_STEP1, 16, 4, 1, 0, 0);
    run_case("range 1 below span", 16.0 * 400.0 / 335.0, RATIO01, COARSE_STEP1, 16, 4, 0, 0, 0);
    run_case("range 1 highest code", 16.0 * 400.0 / 450.8, RATIO01, COARSE_STEP1, 16, 4, 1, 31,
             7);
    run_case("range 1 above span", 16.0 * 400.0 / 452.0, RATIO01, COARSE_STEP1, 16, 4, 0, 0, 0);
    run_case("range 2 lowest code", 44.0 * 400.0 / 192.3, RATIO12, COARSE_STEP2, 16, 8, 1, 0, 0);
    run_case("range 2 below span", 44.0 * 400.0 / 191.0, RATIO12, COARSE_STEP2, 16, 8, 0, 0, 0);
    run_case("range 2 highest code", 44.0 * 400.0 / 582.8, RATIO12, COARSE_STEP2, 16, 8, 1, 31,
             15);
    run_case("range 2 above span", 44.0 * 400.0 / 584.0, RATIO12, COARSE_STEP2, 16, 8, 0, 0, 0);

    // GARBLED INPUTS
    not_a_number = 0.0 / 0.0;
    run_raw("reading not a number", 0.1, not_a_number, 0.01, 0.035, RATIO01, COARSE_STEP1, 16, 4);
    run_raw("zero upper increment", 0.1, 0.5, 0.03, 0.03, RATIO01, COARSE_STEP1, 16, 4);
    run_raw("negative lower increment", 0.5, 0.1, 0.01, 0.035, RATIO01, COARSE_STEP1, 16, 4);
    run_raw("ranges swapped", 0.01, 0.035, 0.1, 0.5, RATIO01, COARSE_STEP1, 16, 4);
    run_raw("coarse code out of range", 0.1, 0.5, 0.01, 0.035, RATIO01, COARSE_STEP1, 16, 8);
    run_raw("unknown coarse step", 0.1, 0.5, 0.01, 0.035, RATIO01, 13, 16, 4);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "trim task test failed");
    $finish(0);
  end
endmodule
