// Command-line front end of the trim task, run through vvp.
`timescale 1ns / 1ps

module trim_calc;
  import khoram_pkg::*;

  task automatic read_real(input string name, output real value, inout bit good);
    string text;
    value = 0.0;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      $display("error: +%s missing", name);
      good = 0;
    end else if ($sscanf(text, "%f", value) != 1) begin
      $display("error: +%s=%s is not a number", name, text);
      good = 0;
    end
  endtask

  task automatic read_int(input string name, output int value, inout bit good);
    string text;
    value = 0;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      $display("error: +%s missing", name);
      good = 0;
    end else if ($sscanf(text, "%d", value) != 1) begin
      $display("error: +%s=%s is not an integer", name, text);
      good = 0;
    end
  endtask

  real lo_a, lo_b, hi_a, hi_b;
  int range_index, fine, coarse, fine_new, coarse_new;
  bit ok, inputs_ok;

  initial begin
    inputs_ok = 1;
    read_real("lo_a", lo_a, inputs_ok);
    read_real("lo_b", lo_b, inputs_ok);
    read_real("hi_a", hi_a, inputs_ok);
    read_real("hi_b", hi_b, inputs_ok);
    read_int("range", range_index, inputs_ok);
    read_int("fine", fine, inputs_ok);
    read_int("coarse", coarse, inputs_ok);

    ok = 0;
    fine_new = fine;
    coarse_new = coarse;
    if (inputs_ok && range_index == 1)
      trim_codes(lo_a, lo_b, hi_a, hi_b, RATIO01, fine, coarse, COARSE_STEP1, fine_new,
                 coarse_new, ok);
    else if (inputs_ok && range_index == 2)
      trim_codes(lo_a, lo_b, hi_a, hi_b, RATIO12, fine, coarse, COARSE_STEP2, fine_new,
                 coarse_new, ok);
    else if (inputs_ok)
      $display("error: +range=%0d, must be 1 or 2", range_index);

    $display("fine = %0d", fine_new);
    $display("coarse = %0d", coarse_new);
    $display("ok = %0d", ok);
    if (!ok) $fatal(1, "trim failed");
    $finish(0);
  end
endmodule
