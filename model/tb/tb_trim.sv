// -----------------------------------------------------------------------------
// tb_trim.sv                           offset readings of one part, on request
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_trim;

  localparam int STDIN = 32'h8000_0000;

  real  inp, inn, outp, outn;
  logic clk = 1'b0;
  logic [5:0] trim = 6'd32;
  real  part_offset_mv = 0.0;
  string line, word, value, extra;
  int   fields;

  fujeta dut (.inp(inp), .inn(inn), .clk(clk), .pd(1'b0), .trim(trim), .outp(outp), .outn(outn));

  function automatic bit is_code(string text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] < "0" || text[i] > "9") return 0;
    return text.len() > 0 && text.len() <= 2 && text.atoi() <= 63;
  endfunction

  // One period a code, timed as the transistor bench: track from 100.5 ns into
  // the period, hold edge at 600.5 ns, reading 400 ns later.
  initial begin
    void'($value$plusargs("part_offset_mv=%f", part_offset_mv));
    #100.5;
    dut.offset_mv = dut.offset_mv + part_offset_mv;
    inp = dut.vdd_v / 2.0;
    inn = dut.vdd_v / 2.0;

    while ($fgets(line, STDIN)) begin
      fields = $sscanf(line, "%s %s %s", word, value, extra);
      if (fields == 1 && word == "quit") break;
      if (fields != 2 || word != "code" || !is_code(value))
        $fatal(1, "tb_trim: expected 'code N' with N from 0 to 63, or 'quit', got %s", line);

      trim = value.atoi();
      clk  = 1'b1;
      #500 clk = 1'b0;
      #400 $display("offset_mv %.12e", 1000.0 * (outp - outn));
      $fflush();
      #100;
    end
    $finish(0);
  end

endmodule
