// -----------------------------------------------------------------------------
// fujeta.sv                            real-number track-and-hold model
// -----------------------------------------------------------------------------

// At 1 fs precision the sampling instant lands within 0.5 fs of the edge plus
// aperture_ns, which moves a 1.5 V, 453 kHz sample by 2 nV. At 1 ps the same
// rounding would reach 2 uV.
`timescale 1ns/1fs

// PARAMS names the instance's parameter file. When it is empty, the file comes
// from +fujeta_params=FILE, which Icarus 13 reads into a string at run time.
module fujeta #(parameter string PARAMS = "") (
  input  real        inp,
  input  real        inn,
  input  logic       clk,
  input  logic       pd,
  input  logic [5:0] trim,
  output real        outp,
  output real        outn
);

  localparam int  KEYS     = 9;
  localparam real STEP     = 0.5;      // ns, output update grid
  localparam real LEAD     = 1e-6;     // ns, one precision step
  localparam real APERTURE = 100.0;    // ns, largest aperture either way

  string NAMES [KEYS] = '{"corner", "vdd_v", "gain", "cubic_per_v2", "offset_mv",
                          "tau_ns", "trim_step_mv", "aperture_ns", "wakeup_us"};
  real   values [KEYS];
  string corner;
  real   vdd_v, gain, cubic_per_v2, offset_mv, tau_ns, trim_step_mv, aperture_ns, wakeup_us;

  // Differential output: start_v at start_ns, heading exponentially to target_v
  real  start_v  = 0.0;
  real  start_ns = 0.0;
  real  target_v = 0.0;
  logic clock_was;

  // Power: pd high, pd unknown, or the wake-up after pd fell, which ends at
  // the first sampling instant at or after wake_ns. Every change of pd counts
  // in power_changes, so that a sample pending across one is dropped.
  typedef enum {AWAKE, WAKING, POWERED_DOWN, PD_UNKNOWN} power_mode;
  power_mode mode          = AWAKE;
  real       wake_ns       = 0.0;
  int        power_changes = 0;
  bit        started       = 0;

  // The input reaches the sampler lag_ns late, so that a sampling instant
  // before the hold edge (aperture_ns below zero, where the track bandwidth
  // lags more than the switch opens late) is taken at the edge.
  real lag_ns    = 0.0;
  real x_delayed = 0.0;

  // ---- parameter file -------------------------------------------------------

  function automatic bit is_number(string text);
    int i = 0, digits = 0, exponent = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (i < text.len() && text[i] == ".") i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; exponent++; end
      if (exponent == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_word(string text);
    for (int i = 0; i < text.len(); i++)
      if (!(text[i] == "_" || (text[i] >= "0" && text[i] <= "9") ||
            (text[i] >= "a" && text[i] <= "z") || (text[i] >= "A" && text[i] <= "Z")))
        return 0;
    return text.len() > 0;
  endfunction

  // Every fault ends the run with $fatal, which makes vvp exit with 1. Icarus
  // 13 lets vvp exit with 0 after $error.
  task automatic read_params();
    string file, line, key, value, extra;
    int fd, fields, number = 0, index;
    bit [KEYS-1:0] seen = '0;

    file = PARAMS;
    if (file == "" && !$value$plusargs("fujeta_params=%s", file))
      $fatal(1, "fujeta: no parameter file, set PARAMS or +fujeta_params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "fujeta: cannot open parameter file %s", file);

    while ($fgets(line, fd)) begin
      number++;
      fields = $sscanf(line, "%s %s %s", key, value, extra);
      if (fields < 1 || key[0] == "#") continue;
      if (fields != 2) $fatal(1, "fujeta: %s line %0d is not 'key value'", file, number);

      index = -1;
      foreach (NAMES[i]) if (key == NAMES[i]) index = i;
      if (index < 0) $fatal(1, "fujeta: %s line %0d: unknown key %s", file, number, key);
      if (seen[index]) $fatal(1, "fujeta: %s line %0d: %s given twice", file, number, key);
      seen[index] = 1;

      if (index == 0) begin
        if (!is_word(value))
          $fatal(1, "fujeta: %s line %0d: corner %s is not a word", file, number, value);
        corner = value;
      end
      else begin
        if (!is_number(value))
          $fatal(1, "fujeta: %s line %0d: %s is not a number", file, number, value);
        values[index] = value.atoreal();
        if (values[index] - values[index] != 0.0)
          $fatal(1, "fujeta: %s line %0d: %s is not finite", file, number, value);
      end
    end
    $fclose(fd);

    foreach (NAMES[i]) if (!seen[i]) $fatal(1, "fujeta: %s has no %s", file, NAMES[i]);
    vdd_v        = values[1];
    gain         = values[2];
    cubic_per_v2 = values[3];
    offset_mv    = values[4];
    tau_ns       = values[5];
    trim_step_mv = values[6];
    aperture_ns  = values[7];
    wakeup_us    = values[8];
    if (tau_ns <= 0.0)     $fatal(1, "fujeta: %s: tau_ns %g is not positive", file, tau_ns);
    if (gain <= 0.0)       $fatal(1, "fujeta: %s: gain %g is not positive", file, gain);
    if (wakeup_us < 0.0)   $fatal(1, "fujeta: %s: wakeup_us %g is negative", file, wakeup_us);
    if (aperture_ns < -APERTURE || aperture_ns > APERTURE)
      $fatal(1, "fujeta: %s: aperture_ns %g lies outside -%g to %g", file, aperture_ns, APERTURE, APERTURE);
    lag_ns = aperture_ns < 0.0 ? -aperture_ns : 0.0;
  endtask

  // ---- equations ------------------------------------------------------------

  function automatic real unknown();
    return $bitstoreal(64'h7FF8_0000_0000_0000);
  endfunction

  function automatic real differential(real at_ns);
    return target_v + (start_v - target_v) * $exp((start_ns - at_ns) / tau_ns);
  endfunction

  function automatic real held(real x, logic [5:0] code);
    return gain * x + cubic_per_v2 * x ** 3 + offset_mv / 1000.0
           + (real'(code) - 32.0) * trim_step_mv / 1000.0;
  endfunction

  task automatic head_for(real target);
    start_v  = differential($realtime);
    start_ns = $realtime;
    target_v = target;
  endtask

  task automatic lose(string reason);
    $warning("fujeta: %s, held output unknown", reason);
    head_for(unknown());
  endtask

  // ---- input ----------------------------------------------------------------

  always @(inp, inn) x_delayed <= #(lag_ns) inp - inn;

  // ---- power-down -----------------------------------------------------------

  always @(pd) if (started) power();

  // pd low at time zero is no wake-up. A wake-up from an unknown pd keeps the
  // outputs unknown until its first sample.
  task automatic power();
    power_changes++;
    if ($isunknown(pd)) begin
      $warning("fujeta: pd is %b, outputs unknown", pd);
      mode = PD_UNKNOWN;
      rest_at(unknown());
    end
    else if (pd === 1'b1)
      mode = POWERED_DOWN;
    else if ($realtime == 0.0) begin
      if (mode == AWAKE) return;
      rest_at(0.0);
      mode = AWAKE;
    end
    else begin
      rest_at(mode == PD_UNKNOWN ? unknown() : 0.0);
      wake_ns = $realtime + 1000.0 * wakeup_us;
      mode    = WAKING;
    end
    drive($realtime);
  endtask

  task automatic rest_at(real differential_v);
    start_v  = differential_v;
    start_ns = $realtime;
    target_v = differential_v;
  endtask

  // ---- clock ----------------------------------------------------------------

  // A clock leaving x or z changes nothing, so the outputs stay at the common
  // mode through power-up and stay unknown after an unknown clock. While pd
  // is high or unknown, and through the wake-up, the clock is only followed.
  always @(clk) begin
    if (mode == AWAKE) begin
      if ($isunknown(clk))
        lose($sformatf("clock went to %b", clk));
      else if (clock_was === 1'b1 && clk === 1'b0)
        fork sample(); join_none
      else if (clock_was === 1'b0 && clk === 1'b1)
        head_for(0.0);
    end
    else if (mode == WAKING && clock_was === 1'b1 && clk === 1'b0)
      fork sample(); join_none
    clock_was = clk;
  end

  // An instant within half a precision step of wake_ns counts as at it, since
  // wake_ns need not lie on the 1 fs grid.
  task automatic sample();
    real x;
    real instant = $realtime + aperture_ns;
    int  changes = power_changes;
    #(aperture_ns + lag_ns);
    x = x_delayed;
    if (power_changes != changes || mode == WAKING && instant < wake_ns - LEAD / 2.0)
      return;
    mode = AWAKE;

    if (clk !== 1'b0)
      lose($sformatf("clock is %b at the sampling instant", clk));
    else if ($isunknown(trim))
      lose($sformatf("trim is %b at the sampling instant", trim));
    else if (x - x != 0.0)
      lose($sformatf("input is %g at the sampling instant", x));
    else begin
      head_for(held(x, trim));

      // An unknown start is taken as the common mode.
      if (start_v != start_v) start_v = 0.0;
    end
  endtask

  // ---- outputs --------------------------------------------------------------

  task automatic drive(real at_ns);
    real d = differential(at_ns);
    if (mode == POWERED_DOWN) begin
      outp = 0.0;
      outn = 0.0;
    end
    else begin
      outp = vdd_v / 2.0 + d / 2.0;
      outn = vdd_v / 2.0 - d / 2.0;
    end
  endtask

  // Every update is made one precision step early with the value at its grid
  // instant, so a bench reading at a whole or half ns gets that instant's value
  // without racing this process. The level of pd at time zero is taken after
  // #0, once the benches' own time-zero assignments have been made.
  initial begin
    read_params();
    drive(0.0);
    #0;
    started = 1;
    power();
    for (real at = STEP; ; at += STEP) begin
      #(at - LEAD - $realtime);
      drive(at);
    end
  end

endmodule
