// -----------------------------------------------------------------------------
// tb_reset.sv                          outputs known from power-up on
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_reset;

  localparam real INPUT  = 0.5;       // V, differential
  localparam int  CHECKS = 5000;      // one a ns from t = 0
  localparam int  SHOWN  = 10;        // failures printed

  real  inp, inn, outp, outn, vdd, vcm;
  logic clk;
  logic [5:0] trim;
  int   failures = 0;

  fujeta dut (.inp(inp), .inn(inn), .clk(clk), .pd(1'b0), .trim(trim), .outp(outp), .outn(outn));

  function automatic bit finite(real value);
    return value - value == 0.0;
  endfunction

  task automatic fail(int at_ns, string reason);
    failures++;
    if (failures <= SHOWN)
      $display("FAIL at %0d ns: %s (outp %g V, outn %g V)", at_ns, reason, outp, outn);
  endtask

  // +trim_z leaves the lowest trim bit open. +clock_x takes the clock to x
  // instead of low on its third hold edge.
  initial begin
    trim = $test$plusargs("trim_z") ? 6'b10000z : 6'd32;
    clk  = 1'b1;
    for (int k = 0; ; k++) begin
      #500 clk = ($test$plusargs("clock_x") && k == 2) ? 1'bx : 1'b0;
      #500 clk = 1'b1;
    end
  end

  // The model reads its parameter file and drives its outputs in its own
  // initial block at time 0, before any process that has waited #0 goes on.
  initial begin
    #0;
    vdd = dut.vdd_v;
    vcm = vdd / 2.0;
    inp = vcm + INPUT / 2.0;
    inn = vcm - INPUT / 2.0;

    for (int t = 0; t < CHECKS; t++) begin
      #(t - $realtime);
      if (!finite(outp) || !finite(outn))
        fail(t, "output unknown");
      else if (outp < 0.0 || outp > vdd || outn < 0.0 || outn > vdd)
        fail(t, "output outside 0 to vdd");
      else if (t <= 500 && (outp != vcm || outn != vcm))
        fail(t, "output away from the common mode before the first hold edge");
    end

    if (failures > 0) $fatal(1, "tb_reset: %0d of %0d checks failed", failures, CHECKS);
    $display("PASS %0d checks from 0 to %0d ns", CHECKS, CHECKS - 1);
    $finish(0);
  end

endmodule
