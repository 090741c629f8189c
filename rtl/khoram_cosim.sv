// Packs the control's ports into one input and one output vector for d_cosim.
`timescale 1ns / 1ns

// The co-simulation runs at 1 ns precision. ngspice can take back an analog step after the
// logic has advanced to it, and a step taken back by less than a nanosecond then leaves the
// logic's time where it was instead of running it backwards.

module khoram_cosim (
    input  wire [6:0]  din,   // {CLK, RST_N, CMP[2:0], CLAMP[1:0]}
    output wire [14:0] dout   // {WINDOW, RR, !RV, SI, !SR, TA, TB, !BA, BB, !HA, !HB, RANGE[1:0], VALID, OVR}
);

  // d_cosim holds its outputs at 0 through the operating point, before the control has
  // been reset. The five switches that are on in reset (RV, SR, BA, HA, HB) therefore
  // cross the bridge inverted and take the other output of their level shifter, so the
  // operating point sees the reset state rather than every switch in one state.
  logic rv, sr, ba, ha, hb;

  assign dout[12] = !rv;
  assign dout[10] = !sr;
  assign dout[7]  = !ba;
  assign dout[5]  = !ha;
  assign dout[4]  = !hb;

  khoram_ctl control (
      .clk      (din[6]),
      .rst_n    (din[5]),
      .cmp      (din[4:2]),
      .clamp    (din[1:0]),
      .rr       (dout[13]),
      .rv       (rv),
      .si       (dout[11]),
      .sr       (sr),
      .ta       (dout[9]),
      .tb       (dout[8]),
      .ba       (ba),
      .bb       (dout[6]),
      .ha       (ha),
      .hb       (hb),
      .range_sel(dout[3:2]),
      .valid    (dout[1]),
      .ovr      (dout[0]),
      .window   (dout[14])
  );

endmodule
