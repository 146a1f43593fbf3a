// HEIPL divider wrapper for ngspice's d_cosim through Verilator (`ngspice vlnggen`).
//
// vlnggen reorders a module's ports, so the wrapper has ONE input vector and ONE output vector.
// The d_cosim shim maps the i-th element of the instance's input array to bit (msb - i):
// the FIRST net in the SPICE array is din[5]. The order is therefore, as written in SPICE:
//
//   d_cosim input array:  [ clk  rst_n  n3  n2  n1  n0 ]
//   din bit:                 5     4     3   2   1   0      i.e. din = {clk, rst_n, n[3:0]}
//   d_cosim output array: [ fb ]  = dout[0]
module divider_cosim (
    input  logic [5:0] din,
    output logic [0:0] dout
);
  divider u_divider (
      .clk  (din[5]),
      .rst_n(din[4]),
      .n    (din[3:0]),
      .fb   (dout[0])
  );
endmodule
