// -----------------------------------------------------------------------------
// tb_record.sv                         held samples of a sine or staircase
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_record;

  localparam real PERIOD     = 1000.0;     // ns
  localparam real FIRST_FALL = 600.5;      // ns, 50 % point of the first hold edge
  localparam real READ_AFTER = 400.0;      // ns after each hold edge
  localparam real LEAD       = 1e-6;       // ns, one precision step
  localparam real EARLY      = 1e-3;       // ns, ahead of each sampling instant
  localparam real FULL_SCALE = 1.6;        // V, differential
  localparam int  WARM_UP    = 2;          // staircase periods before the first level
  localparam real PI         = 3.14159265358979323846;

  real  inp, inn, outp, outn;
  logic clk;
  logic [5:0] trim;

  real amplitude_v  = 1.5;
  real frequency_hz = 453125.0;
  int  samples      = 0;
  int  code         = 32;
  bit  staircase;

  fujeta dut (.inp(inp), .inn(inn), .clk(clk), .pd(1'b0), .trim(trim), .outp(outp), .outn(outn));

  function automatic real sine(real at_ns);
    return amplitude_v * $sin(2.0 * PI * frequency_hz * at_ns * 1e-9);
  endfunction

  function automatic real level(int k);
    return samples > 1 ? -FULL_SCALE + 2.0 * FULL_SCALE * k / (samples - 1) : 0.0;
  endfunction

  task automatic apply(real differential);
    inp = dut.vdd_v / 2.0 + differential / 2.0;
    inn = dut.vdd_v / 2.0 - differential / 2.0;
  endtask

  // ---- settings -------------------------------------------------------------

  initial begin
    staircase = $test$plusargs("staircase");
    void'($value$plusargs("amplitude=%f", amplitude_v));
    void'($value$plusargs("frequency=%f", frequency_hz));
    void'($value$plusargs("code=%d", code));
    if (!$value$plusargs("samples=%d", samples) || samples < 1)
      $fatal(1, "tb_record: give +samples=N with N at least 1");
    if (code < 0 || code > 63) $fatal(1, "tb_record: code %0d lies outside 0 to 63", code);
    if (!(frequency_hz > 0.0) || amplitude_v - amplitude_v != 0.0 || frequency_hz - frequency_hz != 0.0)
      $fatal(1, "tb_record: amplitude %g V or frequency %g Hz is not usable",
             amplitude_v, frequency_hz);
    trim = code;
  end

  // ---- clock, as the transistor bench's pulse -------------------------------

  initial begin
    clk = 1'b0;
    #(FIRST_FALL - PERIOD / 2.0);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2.0) clk = 1'b0;
      #(PERIOD / 2.0);
    end
  end

  // ---- input ----------------------------------------------------------------

  // The model reads its parameter file in its own initial block at time 0,
  // before any process that has waited #0 goes on.
  initial begin : input_sine
    real grid, sampling;
    int  k;
    #0;
    if (staircase) disable input_sine;

    // A 1 ns grid, and each sampling instant's own value set 1 ps ahead of it,
    // so that the model samples the sine at that instant exactly.
    apply(sine(0.0));
    grid = 1.0;
    k = 0;
    forever begin
      sampling = FIRST_FALL + k * PERIOD + dut.aperture_ns;
      if (grid < sampling - EARLY) begin
        #(grid - LEAD - $realtime) apply(sine(grid));
        grid += 1.0;
      end
      else begin
        #(sampling - EARLY - $realtime) apply(sine(sampling));
        while (grid <= sampling) grid += 1.0;
        k++;
      end
    end
  end

  // Each level starts 250 ns into the hold before the one that samples it.
  initial begin : input_staircase
    #0;
    if (!staircase) disable input_staircase;
    apply(level(0));
    for (int k = 1; k < samples; k++) begin
      #(FIRST_FALL + (WARM_UP + k - 1) * PERIOD + 250.0 - $realtime);
      apply(level(k));
    end
  end

  // ---- held samples ---------------------------------------------------------

  initial begin
    int first;
    real sampled;
    #0;
    first = staircase ? WARM_UP : 0;
    for (int k = 0; k < samples; k++) begin
      #(FIRST_FALL + (first + k) * PERIOD + READ_AFTER - $realtime);
      sampled = staircase ? level(k) : sine(FIRST_FALL + k * PERIOD + dut.aperture_ns);
      $display("sample %0d %.12e %.12e", k, sampled, outp - outn);
    end
    $finish(0);
  end

endmodule
