// Known-answer case for tests/test_logic.py: a reset test whose driver leaves G0 at X after
// power-up (G1 is driven to the code). It stands in for tb/gain_decoder_reset_tb.sv in a copy,
// under the same module name, and must count unknown outputs: with G0 at X, en1 and en1b are
// unknown where G1 = 0, en3 and en3b where G1 = 1, so 2 of the 6 outputs in each of the 8 rounds
// (16 on each decoder). Same checks and printed lines as the real reset test.
`timescale 1ns / 1ps

module gain_decoder_reset_tb;
  reg  g1, g0;
  wire en1, en1b, en2, en2b, en3, en3b;

  gain_decoder dut (
      .g1(g1), .g0(g0),
      .en1(en1), .en1b(en1b), .en2(en2), .en2b(en2b), .en3(en3), .en3b(en3b)
  );

  integer checks, unknown_outputs, code, start, i;
  reg [5:0] got;
  initial begin
    checks = 0;
    unknown_outputs = 0;
    for (code = 0; code < 4; code = code + 1)
      for (start = 0; start < 2; start = start + 1) begin
        g1 = start ? 1'bx : 1'bz;
        g0 = start ? 1'bx : 1'bz;
        #10;
        g1 = code[1];
        g0 = 1'bx;  // the case's slip: G0 is never driven to the code
        #10;
        got = {en1, en1b, en2, en2b, en3, en3b};
        for (i = 0; i < 6; i = i + 1) begin
          checks = checks + 1;
          if ($isunknown(got[i])) unknown_outputs = unknown_outputs + 1;
        end
      end
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("done");
    $finish;
  end
endmodule
