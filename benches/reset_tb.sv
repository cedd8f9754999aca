// Power-up and TEST-low reset of the counter, counting output bits that stay unknown.
`timescale 1ns/1ps
module reset_tb;

  logic        tclk = 1'b0;
  logic        vco = 1'b0;
  logic        test = 1'bx;
  logic [2:0]  win = 3'd0;
  logic [13:0] lo = 14'd70;
  logic [13:0] hi = 14'd90;
  logic        pass, done;
  logic [13:0] count;
  logic        checking = 1'b0;
  logic [15:0] unknown = '0;

  // The level shifter's NAND holds lclk high while TEST is low.
  wire lclk = (test === 1'b1) ? vco : 1'b1;

  counter dut (.tclk, .lclk, .test, .win, .lo, .hi, .pass, .done, .count);

  always #500 tclk = !tclk;  // 1 MHz tester clock
  always #100 vco = !vco;    // 5 MHz VCO

  // UNKNOWN OUTPUTS
  // Every output bit is watched on both clock edges from the first reset on, and a bit
  // that is ever X or Z counts once.
  function automatic logic [15:0] unknown_bits();
    logic [15:0] outputs = {pass, done, count};
    for (int i = 0; i < 16; i++) unknown_bits[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
  endfunction

  always @(tclk or lclk)
    if (checking) unknown |= unknown_bits();

  initial begin
    // power-up, TEST driven low by the tester
    #3000 test = 1'b0;
    #10 checking = 1'b1;
    #3000;

    // one measurement
    test = 1'b1;
    wait (done === 1'b1);
    #2000;
    if (count < 14'd70 || count > 14'd90 || pass !== 1'b1)
      $display("# measurement: count %0d pass %b, expected 70 to 90 and 1", count, pass);

    // A 16-cycle window at 1 MHz holds 80 edges of the 5 MHz clock, give or take the one that
    // the synchronizers can move across either end.
    $display("window_count_error = %0d", count > 14'd80 ? count - 14'd80 : 14'd80 - count);

    // TEST low in mid-window, then a second measurement
    test = 1'b0;
    #3000 test = 1'b1;
    #12000 test = 1'b0;
    #3000;
    if ({pass, done, count} !== 16'd0)
      $display("# TEST low: pass %b done %b count %0d, expected all zero", pass, done, count);

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

  initial begin
    #200000 $fatal(1, "time-out, the sequence did not finish");
  end

endmodule
