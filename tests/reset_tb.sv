// Reset test of the KHORAM control: no unknown output after reset, VALID only at the read point.
`timescale 1ns / 1ps

module reset_tb;
  logic       clk = 1'b0;
  logic       rst_n;
  logic [2:0] cmp;
  logic [1:0] clamp;
  logic       rr, rv, si, sr, ta, tb, ba, bb, ha, hb, valid, ovr, window;
  logic [1:0] range_sel;
  int         unknown = 0;
  int         checks = 0;
  int         seed = 7;
  int         valid_errors = 0;
  int         cycle = -1;        // cycle of the conversion, from SI rising
  int         conversion = -1;   // conversions since reset was released
  logic       si_before = 1'b0;

  khoram_ctl dut (.*);

  always #12.5 clk = !clk;

  task automatic check(input string when);
    logic [14:0] outputs;
    outputs = {window, rr, rv, si, sr, ta, tb, ba, bb, ha, hb, range_sel, valid, ovr};
    checks++;
    for (int k = 0; k < 15; k++)
      if ($isunknown(outputs[k])) begin
        unknown++;
        $display("unknown output bit %0d %s at %0t", k, when, $time);
      end
  endtask

  // VALID WINDOW
  // High in cycle 14 only, and not in the first conversion after release, whose hold was
  // not reset for a whole conversion. Checked at falling edges, between the updates.
  task automatic track_valid();
    if (si && !si_before) begin
      conversion++;
      cycle = 0;
    end else if (cycle >= 0) begin
      cycle++;
    end
    si_before = si;
    if (valid !== (cycle == 14 && conversion >= 1)) begin
      valid_errors++;
      $display("VALID %b in cycle %0d of conversion %0d at %0t", valid, cycle, conversion, $time);
    end
  endtask

  initial begin
    // ASSERTED FROM THE START, comparators and clamp flags random
    rst_n = 1'b1;
    cmp = 3'bxxx;
    clamp = 2'bxx;
    #1 rst_n = 1'b0;
    #1 check("after reset is asserted");
    repeat (10) begin
      @(negedge clk) {cmp, clamp} = 5'($urandom(seed));
      check("in reset");
    end

    // RELEASED for five conversions
    @(negedge clk) rst_n = 1'b1;
    repeat (5 * 16) begin
      @(negedge clk) {cmp, clamp} = 5'($urandom(seed));
      check("running");
      track_valid();
    end
    if (conversion < 3) begin
      valid_errors++;
      $display("only %0d conversions seen", conversion + 1);
    end

    // ASSERTED AGAIN between clock edges
    @(posedge clk) #3 rst_n = 1'b0;
    #1 check("after an asynchronous reset");
    repeat (4) @(negedge clk) check("in reset");

    $display("%0d checks", checks);
    $display("unknown_outputs = %0d", unknown);
    $display("valid_errors = %0d", valid_errors);
    $finish;
  end
endmodule
