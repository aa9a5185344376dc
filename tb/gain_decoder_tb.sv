// Self-checking bench of the gain decoder against a reference model of the code table.
//
// The reference is written from what stage 2 needs, not from the decoder's expressions: each
// code's stage-2 gain (8, 4, 2, 1 for codes 0 to 3; the chain's 56, 50, 44, 38 dB) asks for a
// feedback capacitor Cf2 = Cin2 / gain = 8 Cu2 / gain, that is Cf2/Cu2 = 1, 2, 4, 8. The array
// is Cf2 = Cu2 (1 + en1 + 2 en2 + 4 en3), so en1 + 2 en2 + 4 en3 = Cf2/Cu2 - 1 = 0, 1, 3, 7, whose
// binary digits are the enables; each complement is the enable's inverse.
//
// Every ordered pair (from, to) of the four codes, a code to itself too (16 pairs), is driven in
// turn and all six outputs are checked after each of the two steps: 32 vectors, 192 output checks.
// An output that is X or Z counts as a mismatch. The DUT is the module gain_decoder: the RTL
// (rtl/gain_decoder.sv) or the chain's kit-cell netlist that tools/logic_bench.py writes.
// Printed for the script: "checks = N", "failures = N", then "done".
`timescale 1ns / 1ps

module gain_decoder_tb;
  reg  g1, g0;
  wire en1, en1b, en2, en2b, en3, en3b;

  gain_decoder dut (
      .g1(g1), .g0(g0),
      .en1(en1), .en1b(en1b), .en2(en2), .en2b(en2b), .en3(en3), .en3b(en3b)
  );

  // Stage-2 gain that each code asks for (Cin2 = 8 Cu2).
  integer stage2_gain [0:3];
  initial begin
    stage2_gain[0] = 8;  // 56 dB code
    stage2_gain[1] = 4;  // 50 dB
    stage2_gain[2] = 2;  // 44 dB
    stage2_gain[3] = 1;  // 38 dB
  end

  integer checks;
  integer failures;

  // The expected outputs of one code, packed {en1, en1b, en2, en2b, en3, en3b}.
  function [5:0] expected(input integer code);
    integer units;  // Cf2/Cu2 - 1, the switched units
    reg e1, e2, e3;
    begin
      units = 8 / stage2_gain[code] - 1;
      e1 = units[0];
      e2 = units[1];
      e3 = units[2];
      expected = {e1, ~e1, e2, ~e2, e3, ~e3};
    end
  endfunction

  task check(input integer code);
    reg [5:0] want, got;
    integer i;
    begin
      want = expected(code);
      got  = {en1, en1b, en2, en2b, en3, en3b};
      for (i = 5; i >= 0; i = i - 1) begin
        checks = checks + 1;
        if (got[i] !== want[i]) begin
          failures = failures + 1;
          $display("mismatch: code %0d output %0s is %b, the table asks %b", code,
                   (i == 5) ? "en1" : (i == 4) ? "en1b" : (i == 3) ? "en2" :
                   (i == 2) ? "en2b" : (i == 1) ? "en3" : "en3b", got[i], want[i]);
        end
      end
    end
  endtask

  task drive(input integer code);
    begin
      g1 = code[1];
      g0 = code[0];
      #10;  // the models are zero-delay; 10 ns lets every event settle
    end
  endtask

  integer from, to;
  initial begin
    checks = 0;
    failures = 0;
    #1;  // after the table's initial block
    for (from = 0; from < 4; from = from + 1)
      for (to = 0; to < 4; to = to + 1) begin
        drive(from);
        check(from);
        drive(to);
        check(to);
      end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("done");
    $finish;
  end
endmodule
