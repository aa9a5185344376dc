// Reset test of the gain decoder: no output may be unknown once its inputs are driven after
// power-up. The decoder has no reset pin and no state (its pins are static), so power-up is the
// inputs' undriven start: at time 0 both pins float (Z), then they carry an unresolved level (X),
// as a pad does before its driver settles, and only then are they driven to a code.
//
// For each of the four codes, from each of the two undriven starts (Z, then X), the inputs are
// driven to the code and every output is checked for X or Z ($isunknown): 8 rounds, 48 checks.
// The first round starts at time 0. Outputs are not judged while the inputs are undriven; that
// count is printed for the log only. The DUT is the module gain_decoder (RTL or kit cells).
// Printed for the script: "checks = N", "unknown_outputs = N", then "done".
`timescale 1ns / 1ps

module gain_decoder_reset_tb;
  reg  g1, g0;
  wire en1, en1b, en2, en2b, en3, en3b;

  gain_decoder dut (
      .g1(g1), .g0(g0),
      .en1(en1), .en1b(en1b), .en2(en2), .en2b(en2b), .en3(en3), .en3b(en3b)
  );

  integer checks;
  integer unknown_outputs;
  integer unknown_undriven;  // log only

  task check_driven(input integer code);
    reg [5:0] got;
    integer i;
    begin
      got = {en1, en1b, en2, en2b, en3, en3b};
      for (i = 5; i >= 0; i = i - 1) begin
        checks = checks + 1;
        if ($isunknown(got[i])) begin
          unknown_outputs = unknown_outputs + 1;
          $display("unknown: code %0d, output bit %0d (en1 en1b en2 en2b en3 en3b = %b)",
                   code, i, got);
        end
      end
    end
  endtask

  integer code, start;
  initial begin
    g1 = 1'bz;
    g0 = 1'bz;
    checks = 0;
    unknown_outputs = 0;
    unknown_undriven = 0;
    for (code = 0; code < 4; code = code + 1)
      for (start = 0; start < 2; start = start + 1) begin
        // the undriven start: Z (floating pins), or X (an unresolved level)
        g1 = start ? 1'bx : 1'bz;
        g0 = start ? 1'bx : 1'bz;
        #10;
        if ($isunknown({en1, en1b, en2, en2b, en3, en3b})) unknown_undriven = unknown_undriven + 1;
        // the pins driven to the code
        g1 = code[1];
        g0 = code[0];
        #10;
        check_driven(code);
      end
    $display("undriven rounds with an unknown output (not judged) = %0d", unknown_undriven);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("done");
    $finish;
  end
endmodule
