// -----------------------------------------------------------------------------
// tb_power_down.sv                     outputs through power-down and wake-up
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_power_down;

  // Values of tests/cases/model_known.txt, which the model reads through
  // +fujeta_params: vdd_v 3.3, gain 0.998, cubic_per_v2 -0.004, offset_mv 1.5,
  // tau_ns 100, trim_step_mv 0.8, aperture_ns 2, wakeup_us 2.3
  localparam real VCM        = 1.65;
  localparam real INPUT      = 1.2;
  localparam real TOLERANCE  = 1e-6;
  localparam real PERIOD     = 1000.0;     // ns
  localparam real FIRST_FALL = 600.5;      // ns, 50 % point of the first hold edge
  localparam real AT_ONCE    = 0.001;      // ns after a change of pd
  localparam int  SHOWN      = 10;         // failures printed

  // 0.998*1.2 - 0.004*1.2**3 + 0.0015 + (40 - 32)*0.0008 V, times
  // 1 - exp(-(400 - 2)/100), read 400 ns after a hold edge from the common mode
  localparam real AT_400     = 1.176191617;

  // pd high in hold, then low in hold: wake-up ends at 2950.2 + 2300 =
  // 5250.2 ns, and the first sampling instant after it is 5602.5 ns. Three
  // microseconds would take the next one.
  localparam real RISE_IN_HOLD  = 1050.2;
  localparam real FALL_IN_HOLD  = 2950.2;
  localparam real FIRST_WAKE    = 5602.5;

  // pd high in track, then low in track: wake-up ends at 9750.2 ns, so the
  // instant at 9602.5 ns falls inside it, where two microseconds would take
  // it, and the first sampling instant after it is 10602.5 ns.
  localparam real RISE_IN_TRACK = 6300.2;
  localparam real FALL_IN_TRACK = 7450.2;
  localparam real SECOND_WAKE   = 10602.5;

  // pd x, then z, then low: outputs unknown until the first sampling instant
  // after 13000.2 + 2300 ns
  localparam real GOES_X        = 11300.2;
  localparam real GOES_Z        = 12050.2;
  localparam real FALL_FROM_Z   = 13000.2;
  localparam real THIRD_WAKE    = 15602.5;
  localparam int  END           = 16500;

  real  inp, inn, outp, outn;
  logic clk, pd;
  int   checks = 0, failures = 0;

  fujeta dut (.inp(inp), .inn(inn), .clk(clk), .pd(pd), .trim(6'd40), .outp(outp), .outn(outn));

  function automatic bit finite(real value);
    return value - value == 0.0;
  endfunction

  function automatic bit near(real value, real expected);
    return value - expected <= TOLERANCE && expected - value <= TOLERANCE;
  endfunction

  task automatic fail(string reason);
    failures++;
    if (failures <= SHOWN)
      $display("FAIL at %.3f ns: %s (outp %g V, outn %g V)", $realtime, reason, outp, outn);
  endtask

  task automatic expect_zero();
    checks++;
    if (outp != 0.0 || outn != 0.0) fail("outputs not at 0 V with pd high");
  endtask

  task automatic expect_common_mode();
    checks++;
    if (outp != VCM || outn != VCM) fail("outputs away from the common mode in the wake-up");
  endtask

  task automatic expect_unknown();
    checks++;
    if (finite(outp) || finite(outn)) fail("outputs known with pd unknown");
  endtask

  task automatic expect_known();
    checks++;
    if (!finite(outp) || !finite(outn)) fail("output unknown");
  endtask

  task automatic expect_held(string name);
    checks++;
    if (!near(outp - outn, AT_400))
      fail($sformatf("%s: %.9f V, expected %.9f V", name, outp - outn, AT_400));
  endtask

  // ---- stimulus -------------------------------------------------------------

  initial begin
    inp = VCM + INPUT / 2.0;
    inn = VCM - INPUT / 2.0;
    clk = 1'b0;
    #(FIRST_FALL - PERIOD / 2.0);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2.0) clk = 1'b0;
      #(PERIOD / 2.0);
    end
  end

  initial begin
    pd = 1'b0;
    #(RISE_IN_HOLD - $realtime)  pd = 1'b1;
    #(FALL_IN_HOLD - $realtime)  pd = 1'b0;
    #(RISE_IN_TRACK - $realtime) pd = 1'b1;
    #(FALL_IN_TRACK - $realtime) pd = 1'b0;
    #(GOES_X - $realtime)        pd = 1'bx;
    #(GOES_Z - $realtime)        pd = 1'bz;
    #(FALL_FROM_Z - $realtime)   pd = 1'b0;
  end

  // ---- outputs at once after pd changes, and 400 ns after woken edges -------

  initial begin
    #(FIRST_FALL + 400.0 - $realtime)         expect_held("held value before power-down");
    #(RISE_IN_HOLD + AT_ONCE - $realtime)     expect_zero();
    #(FALL_IN_HOLD + AT_ONCE - $realtime)     expect_common_mode();
    #(FIRST_WAKE - 2.0 + 400.0 - $realtime)   expect_held("held value after the wake-up in hold");
    #(RISE_IN_TRACK + AT_ONCE - $realtime)    expect_zero();
    #(FALL_IN_TRACK + AT_ONCE - $realtime)    expect_common_mode();
    #(SECOND_WAKE - 2.0 + 400.0 - $realtime)  expect_held("held value after the wake-up in track");
    #(GOES_X + AT_ONCE - $realtime)           expect_unknown();
    #(THIRD_WAKE - 2.0 + 400.0 - $realtime)   expect_held("held value after the wake-up from z");
  end

  // ---- outputs each ns ------------------------------------------------------

  initial begin
    for (int t = 0; t < END; t++) begin
      #(t - $realtime);
      if (t > RISE_IN_HOLD && t < FALL_IN_HOLD || t > RISE_IN_TRACK && t < FALL_IN_TRACK)
        expect_zero();
      else if (t > FALL_IN_HOLD && t < FIRST_WAKE || t > FALL_IN_TRACK && t < SECOND_WAKE)
        expect_common_mode();
      else if (t > GOES_X && t < THIRD_WAKE)
        expect_unknown();
      else
        expect_known();
    end

    if (failures > 0) $fatal(1, "tb_power_down: %0d of %0d checks failed", failures, checks);
    $display("PASS %0d checks", checks);
    $finish(0);
  end

endmodule
