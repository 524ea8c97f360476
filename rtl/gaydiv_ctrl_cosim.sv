// Controller wrapper for ngspice's d_cosim

// vlnggen does not keep a module's declared port order, so the wrapper has one input and one
// output vector: din = {rdy, sgn, pd, rst_n, clk}, q = {smp, ready, valid, dsub, dout[7:0], t[4:0],
// cal, conv, trk}.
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
