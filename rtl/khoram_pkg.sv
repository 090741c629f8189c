// Shared constants and the trim task for the KHORAM control.
`timescale 1ns / 1ns

package khoram_pkg;

  // NOMINAL GAIN RATIOS
  localparam int RATIO01 = 16;  // Range 0 to Range 1
  localparam int RATIO12 = 44;  // Range 1 to Range 2

  // TRIM ARRAY
  localparam real FINE_STEP = 0.0025;  // of the nominal capacitance
  localparam int FINE_CODES = 32;
  localparam int FINE_CENTRE = 16;
  localparam int COARSE_STEP1 = 12;  // fine steps, Range 1
  localparam int COARSE_CODES1 = 8;
  localparam int COARSE_CENTRE1 = 4;
  localparam int COARSE_STEP2 = 24;  // fine steps, Range 2
  localparam int COARSE_CODES2 = 16;
  localparam int COARSE_CENTRE2 = 8;

  // CONVERSION TIMING
  localparam int CYCLES = 16;
  localparam int SAMPLE_CYCLE = 9;  // comparators registered at 225 ns
  localparam int RANGE_CYCLE = 10;  // RANGE and OVR updated at 250 ns
  localparam int JOIN_CYCLE = 13;  // incoming hold joins the integrator on its rail at 325 ns
  localparam int READ_CYCLE = 14;  // VALID, ADC read point at 350 ns

  function automatic bit is_bad(input real x);
    return (x != x) || (x > 1.0e30) || (x < -1.0e30);
  endfunction

  // TRIM TASK
  //
  // Readings are VOUT below the zero-input level in volts, taken at the lower
  // current a and the higher current b, on the lower (lo) and upper (hi) range
  // of one overlap. A range's gain is its collector share over its integrator
  // capacitance, so the incremental ratio r = (lo_b - lo_a) / (hi_b - hi_a)
  // grows in proportion to the upper range's capacitance. A high r therefore
  // means the upper range's capacitance is too large, and it is scaled by
  // nominal / r. The capacitance is counted in fine steps as
  // base + fine + coarse_step * coarse, which is 1 / FINE_STEP at the centre
  // codes.
  task automatic trim_codes(
      input real lo_a, input real lo_b, input real hi_a, input real hi_b,
      input int nominal, input int fine, input int coarse, input int coarse_step,
      output int fine_new, output int coarse_new, output bit ok);
    real lo_step, hi_step, ratio, units_new;
    int coarse_codes, coarse_centre, base, units, target, pick;

    fine_new = fine;
    coarse_new = coarse;
    ok = 0;

    if (coarse_step == COARSE_STEP1) begin
      coarse_codes = COARSE_CODES1;
      coarse_centre = COARSE_CENTRE1;
    end else if (coarse_step == COARSE_STEP2) begin
      coarse_codes = COARSE_CODES2;
      coarse_centre = COARSE_CENTRE2;
    end else begin
      $error("trim: coarse step %0d is neither %0d nor %0d", coarse_step, COARSE_STEP1,
             COARSE_STEP2);
      return;
    end

    if (fine < 0 || fine >= FINE_CODES || coarse < 0 || coarse >= coarse_codes) begin
      $error("trim: present codes fine %0d coarse %0d out of range", fine, coarse);
      return;
    end
    if (nominal <= 0) begin
      $error("trim: nominal ratio %0d not positive", nominal);
      return;
    end
    if (is_bad(lo_a) || is_bad(lo_b) || is_bad(hi_a) || is_bad(hi_b)) begin
      $error("trim: reading not a number");
      return;
    end

    lo_step = lo_b - lo_a;
    hi_step = hi_b - hi_a;
    if (lo_step <= 0.0 || hi_step <= 0.0) begin
      $error("trim: increment not positive (lower %g V, upper %g V)", lo_step, hi_step);
      return;
    end
    ratio = lo_step / hi_step;

    base = $rtoi(1.0 / FINE_STEP + 0.5) - FINE_CENTRE - coarse_step * coarse_centre;
    units = base + fine + coarse_step * coarse;
    units_new = units * nominal / ratio;
    target = $rtoi(units_new + 0.5);

    // Coarse code that leaves the fine code nearest its centre
    pick = target - base - FINE_CENTRE;
    pick = (pick >= 0) ? (pick + coarse_step / 2) / coarse_step
                       : -((-pick + coarse_step / 2) / coarse_step);
    if (pick < 0) pick = 0;
    if (pick > coarse_codes - 1) pick = coarse_codes - 1;

    if (target - base - coarse_step * pick < 0 ||
        target - base - coarse_step * pick >= FINE_CODES) begin
      $error("trim: ratio %g against %0d needs %0d steps, outside %0d to %0d", ratio,
             nominal, target, base, base + FINE_CODES - 1 + coarse_step * (coarse_codes - 1));
      return;
    end

    coarse_new = pick;
    fine_new = target - base - coarse_step * pick;
    ok = 1;
  endtask

endpackage
