// gaydiv_ctrl for ngspice's d_cosim: one input vector and one output vector, because the port
// order that `ngspice vlnggen` gives a module with several ports is not its declared order.
//   din  = {rdy, sgn, pd, rst_n, clk}                       (din[0] is clk)
//   dout = {smp, ready, valid, dsub, dout[7:0], t[4:0], cal, conv, trk}   (q[0] is trk)
module gaydiv_ctrl_cosim (
    input  logic [4:0]  din,
    output logic [19:0] q
);
  logic trk, conv, cal, smp, dsub, valid, ready;
  logic [4:0] t;
  logic [7:0] code;

  gaydiv_ctrl ctrl (
      .clk(din[0]), .rst_n(din[1]), .pd(din[2]), .sgn(din[3]), .rdy(din[4]),
      .trk(trk), .conv(conv), .cal(cal), .smp(smp), .t(t), .dout(code), .dsub(dsub), .valid(valid),
      .ready(ready)
  );

  assign q = {smp, ready, valid, dsub, code, t, cal, conv, trk};
endmodule
