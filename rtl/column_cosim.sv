// column_cosim: four pixels' logic as one readout chain, with one input vector and one output vector for d_cosim.
// ngspice 45 stops on a second d_cosim instance in a deck, so a 4-pixel bench takes one instance of
// this module. Each pixel has its own RST_N, so that a bench can calibrate one pixel alone while
// the others are held in reset. d_cosim maps the first node of an instance's bracket to the
// vector's MSB:
//   acol [ clk rst0 rst1 rst2 rst3 shutter read din hit0 hit1 hit2 hit3 ]
//        [ p0_t0 .. p0_t4 p0_done p0_vote  p1_t0 .. p1_vote  p2_t0 .. p2_vote  p3_t0 .. p3_vote  dout ] colmod
//   din  = {clk, rst_n[0], rst_n[1], rst_n[2], rst_n[3], shutter, read, din, hit[0], hit[1], hit[2], hit[3]}
//   dout = {pixel 0: trim[0], ..., trim[4], done, vote; pixel 1; pixel 2; pixel 3; chain out}
// Pixel 0 takes the column's DIN and pixel 3 drives its DOUT.
`timescale 1ns / 1ps

module column_cosim (
    input  logic [11:0] din,
    output logic [28:0] dout
);

  localparam int PIXELS = 4;

  logic [PIXELS:0] chain;
  logic [6:0]      outputs [PIXELS];

  assign chain[0] = din[4];

  for (genvar k = 0; k < PIXELS; k++) begin : gen_pixel
    logic [4:0] trim;
    logic       done, vote;

    pixel u_pixel (
        .clk    (din[11]),
        .rst_n  (din[10-k]),
        .hit    (din[3-k]),
        .shutter(din[6]),
        .read   (din[5]),
        .din    (chain[k]),
        .dout   (chain[k+1]),
        .trim   (trim),
        .done   (done),
        .vote   (vote)
    );

    assign outputs[k] = {trim[0], trim[1], trim[2], trim[3], trim[4], done, vote};
  end

  assign dout = {outputs[0], outputs[1], outputs[2], outputs[3], chain[PIXELS]};

endmodule
