// Packs the control's ports into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module khoram_cosim (
    input  wire [4:0]  din,   // {CLK, RST_N, CMP[2:0]}
    output wire [13:0] dout   // {RR, !RV, SI, !SR, TA, TB, !BA, BB, !HA, !HB, RANGE[1:0], VALID, OVR}
);

  // d_cosim holds its outputs at 0 through the operating point, before the control has
  // been reset. The five switches that are on in reset (RV, SR, BA, HA, HB) therefore
  // cross the bridge inverted, and a kit inverter after the bridge restores them, so the
  // operating point sees the reset state rather than every switch open.
  logic rv, sr, ba, ha, hb;

  assign dout[12] = !rv;
  assign dout[10] = !sr;
  assign dout[7]  = !ba;
  assign dout[5]  = !ha;
  assign dout[4]  = !hb;

  khoram_ctl control (
      .clk      (din[4]),
      .rst_n    (din[3]),
      .cmp      (din[2:0]),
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
      .ovr      (dout[0])
  );

endmodule
