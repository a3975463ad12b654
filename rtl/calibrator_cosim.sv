// calibrator_cosim: the pixel's logic with its shutter and readout idle, one input vector and
// one output vector, for ngspice's d_cosim (vlnggen reorders named ports; a vector keeps its bit order).
// d_cosim maps the FIRST node of an instance's bracket to the vector's MSB (the shim
// scans each port from msb down to lsb), so the vectors are declared in the order of
// the ngspice instance:
//   acal [ clk_d rst_d dec_d ] [ t0 t1 t2 t3 t4 done vote ] calmod
//   din  = {clk, rst_n, dec}                  din[2] = clk, din[1] = rst_n, din[0] = dec
//   dout = {trim[0], ..., trim[4], done, vote} dout[6] = trim[0] ... dout[2] = trim[4],
//                                             dout[1] = done, dout[0] = vote
`timescale 1ns / 1ps

module calibrator_cosim (
    input  logic [2:0] din,
    output logic [6:0] dout
);

  logic [4:0] trim;
  logic       done, vote;
  /* verilator lint_off UNUSEDSIGNAL */
  logic       chain_out;
  /* verilator lint_on UNUSEDSIGNAL */

  pixel u_pixel (
      .clk    (din[2]),
      .rst_n  (din[1]),
      .hit    (din[0]),
      .shutter(1'b0),
      .read   (1'b0),
      .din    (1'b0),
      .dout   (chain_out),
      .trim   (trim),
      .done   (done),
      .vote   (vote)
  );

  assign dout = {trim[0], trim[1], trim[2], trim[3], trim[4], done, vote};

endmodule
