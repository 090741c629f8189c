// Conversion sequencer and range select for KHORAM.
`timescale 1ns / 1ns

module khoram_ctl
  import khoram_pkg::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] cmp,     // range k tripped, its hold below threshold
    input  logic [1:0] clamp,   // range k clamped, its dump conducting
    output logic       rr,      // integrator reset to the steering rail
    output logic       rv,      // integrator reset to VRST
    output logic       si,      // integrator joined to the cascode
    output logic       sr,      // cascode steered to the rail
    output logic       ta,      // hold A joined to the integrator
    output logic       tb,
    output logic       ba,      // hold A on the buffer
    output logic       bb,
    output logic       ha,      // hold A reset
    output logic       hb,
    output logic [1:0] range_sel,
    output logic       valid,
    output logic       ovr,
    output logic       window   // comparator gates open
);

  // RESET SYNCHRONISER
  logic [1:0] rst_pipe;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_pipe <= 2'b00;
    else rst_pipe <= {rst_pipe[0], 1'b1};

  assign rst_sync_n = rst_pipe[1];

  // CYCLE COUNTER AND HOLD SELECT
  // Reset parks the counter in cycle 14 with hold B marked active, so the first
  // clock after release enters cycle 15 and hands the integrator to hold A.
  logic [3:0] cycle;
  logic [3:0] cycle_next;
  logic       hold_b;
  logic       hold_b_next;
  logic [1:0] warm;  // conversions started since reset, saturating at 2

  assign cycle_next  = cycle + 4'd1;
  assign hold_b_next = (cycle_next == 4'd15) ? !hold_b : hold_b;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      cycle  <= 4'd14;
      hold_b <= 1'b1;
      warm   <= 2'd0;
    end else begin
      cycle  <= cycle_next;
      hold_b <= hold_b_next;
      if (cycle_next == 4'd15 && warm != 2'd2) warm <= warm + 2'd1;
    end

  // SWITCH OUTPUTS
  // SR closes at 200 ns and SI opens a cycle later, so the cascode drain is never left
  // without a path. RR closes as SI opens at 225 ns, so the integrator, already cut from
  // the frozen hold, resets to its rail with no cascode current through the switch, and
  // the two changes share one switching event. At 375 ns RR opens as RV closes for the final
  // 25 ns on the VRST copy. Every output is a flop, decoded from the cycle being entered, so
  // the level shifters never see a decode glitch. The reset state holds the integrator at
  // VRST, the cascode on its rail and both holds in reset, with hold A on the buffer so that
  // the buffer input is never left floating.
  // The incoming hold joins the integrator two cycles early (JOIN_CYCLE, 325 ns), while the
  // integrator still sits on its rail: the charge that the hold's switch takes as it turns
  // on then comes from the rail and the hold reference, which have 50 ns to restore it
  // before the final step, and not from the VRST copy (design notes, start levels). The
  // hold's own reset still opens at 375 ns, so for those 50 ns the hold reference and the
  // rail meet through three switches; they differ by a few millivolts.
  logic track;
  logic hold_b_in;  // the hold that tracks the integrator in the cycle being entered

  assign track = (cycle_next >= 4'(JOIN_CYCLE)) || (cycle_next <= 4'd7);
  assign hold_b_in = (cycle_next >= 4'(JOIN_CYCLE) && cycle_next <= 4'd14) ? !hold_b : hold_b_next;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      {rr, rv, si, sr} <= 4'b0101;
      {ta, tb, ha, hb} <= 4'b0011;
    end else begin
      rr <= (cycle_next >= 4'(SAMPLE_CYCLE)) && (cycle_next <= 4'd14);
      rv <= (cycle_next == 4'd15);
      si <= (cycle_next < 4'(SAMPLE_CYCLE));
      sr <= (cycle_next >= 4'd8);
      ta <= !hold_b_in && track;
      tb <= hold_b_in && track;
      ha <= hold_b_next;
      hb <= !hold_b_next;
    end

  // BUFFER SELECT
  // The buffer moves to the incoming hold on the falling edge after the read point
  // (362.5 ns), while that hold still sits on its reference and, through the integrator, on
  // the rail, so the charge that the buffer's input takes lands there and not on the VRST
  // copy at the final step.
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) {ba, bb} <= 2'b10;
    else if (cycle == 4'(READ_CYCLE)) {ba, bb} <= {hold_b, !hold_b};

  // RANGE SELECT AND VALID
  // The comparators decide on the hold frozen at 200 ns, and the clamp flags on the
  // dumps of Ranges 0 and 1. All are registered once at 225 ns and used at 250 ns,
  // which leaves a whole cycle for a marginal decision to resolve in the capture
  // flop. A range is valid when its comparator has not tripped and its dump is off,
  // so a clamped range is never reported. VALID first rises in the
  // second conversion after reset, whose hold (B) has had a whole 400 ns reset,
  // because a short reset pulse may leave hold A's reset incomplete.
  logic [2:0] cmp_q;
  logic [1:0] clamp_q;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      cmp_q     <= 3'b000;
      clamp_q   <= 2'b00;
      range_sel <= 2'd0;
      ovr       <= 1'b0;
      valid     <= 1'b0;
    end else begin
      if (cycle_next == 4'(SAMPLE_CYCLE)) begin
        cmp_q   <= cmp;
        clamp_q <= clamp;
      end
      if (cycle_next == 4'(RANGE_CYCLE)) begin
        range_sel <= !(cmp_q[0] || clamp_q[0]) ? 2'd0 : (!(cmp_q[1] || clamp_q[1]) ? 2'd1 : 2'd2);
        ovr       <= cmp_q[2];
      end
      valid <= (cycle_next == 4'(READ_CYCLE)) && (warm == 2'd2);
    end

  // COMPARATOR WINDOW
  // The comparators reach the control through gates that open on the falling edge in the
  // cycle before the capture and close on the falling edge after it, so a comparator that
  // flips at a hold swap or in mid-integration changes no control input.
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) window <= 1'b0;
    else window <= (cycle == 4'(SAMPLE_CYCLE - 1));

endmodule
