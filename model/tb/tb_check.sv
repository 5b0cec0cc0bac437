// -----------------------------------------------------------------------------
// tb_check.sv                          model against hand-computed values
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_check;

  // Values of tests/cases/model_known.txt, which the model reads through
  // +fujeta_params: vdd_v 3.3, gain 0.998, cubic_per_v2 -0.004, offset_mv 1.5,
  // tau_ns 100, trim_step_mv 0.8, aperture_ns 2
  localparam real VCM       = 1.65;
  localparam real INPUT     = 1.2;
  localparam real TOLERANCE = 1e-6;

  // 0.998*1.2 - 0.004*1.2**3 + 0.0015 + (40 - 32)*0.0008 V
  localparam real HELD_40   = 1.198588;

  // The same less 16 steps of 0.8 mV
  localparam real HELD_24   = 1.185788;

  // HELD_40*(1 - exp(-(400 - 2)/100)), exp(-3.98) = 0.018685639
  localparam real AT_400    = 1.176191617;

  // HELD_40*exp(-400/100), exp(-4) = 0.018315639
  localparam real TRACK_400 = 0.021952905;

  real  inp, inn, outp_40, outn_40, outp_24, outn_24;
  logic clk;
  int   checks = 0, failures = 0;

  fujeta above (.inp(inp), .inn(inn), .clk(clk), .pd(1'b0), .trim(6'd40), .outp(outp_40), .outn(outn_40));
  fujeta below (.inp(inp), .inn(inn), .clk(clk), .pd(1'b0), .trim(6'd24), .outp(outp_24), .outn(outn_24));

  task automatic check(string name, real value, real expected);
    checks++;
    if (value - expected <= TOLERANCE && expected - value <= TOLERANCE)
      $display("PASS %s: %.9f V, expected %.9f V", name, value, expected);
    else begin
      $display("FAIL %s: %.9f V, expected %.9f V", name, value, expected);
      failures++;
    end
  endtask

  initial begin
    inp = VCM + INPUT / 2.0;
    inn = VCM - INPUT / 2.0;
    clk = 1'b0;

    // ---- first hold from the common mode ------------------------------------
    #100.5  clk = 1'b1;
    #500    clk = 1'b0;
    #400    check("settling 400 ns after the hold edge", outp_40 - outn_40, AT_400);

    // ---- settled hold -------------------------------------------------------
    #2500   check("held value at code 40", outp_40 - outn_40, HELD_40);
            check("outp at code 40", outp_40, VCM + HELD_40 / 2.0);
            check("outn at code 40", outn_40, VCM - HELD_40 / 2.0);
            check("held value at code 24", outp_24 - outn_24, HELD_24);
            check("code 40 less code 24", (outp_40 - outn_40) - (outp_24 - outn_24), 0.0128);

    // ---- track --------------------------------------------------------------
    #100    clk = 1'b1;
    #400    check("track 400 ns after the rising edge", outp_40 - outn_40, TRACK_400);
    #3000   check("outp back at the common mode", outp_40, VCM);
            check("outn back at the common mode", outn_40, VCM);

    if (failures > 0) $fatal(1, "tb_check: %0d of %0d checks failed", failures, checks);
    $display("PASS all %0d checks", checks);
    $finish(0);
  end

endmodule
