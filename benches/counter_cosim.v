// Counter wrapped for d_cosim, with its inputs in vectors of at most 16 bits.
// vlnggen's shim sets an input bit with a shift of a plain int, so a bit above 31 of one
// vector lands on the wrong bit. It may also reorder ports, so the build checks the order
// in the generated inputs.h against this one. The tester-domain window is brought out by a
// hierarchical reference, so that a bench can count the VCO edges inside it by itself.
module counter_cosim (
  input  wire [5:0]  in_ctl,   // tclk, lclk, test, win[2:0]
  input  wire [13:0] in_lo,
  input  wire [13:0] in_hi,
  output wire [16:0] out_vec   // window, pass, done, count[13:0]
);

  counter dut (
    .tclk  (in_ctl[5]),
    .lclk  (in_ctl[4]),
    .test  (in_ctl[3]),
    .win   (in_ctl[2:0]),
    .lo    (in_lo),
    .hi    (in_hi),
    .pass  (out_vec[15]),
    .done  (out_vec[14]),
    .count (out_vec[13:0])
  );

  assign out_vec[16] = dut.window;

endmodule
