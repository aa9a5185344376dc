// Known-answer case for tests/test_logic.py: the gain decoder with en3b left unassigned, so that
// output floats (Z). It stands in for rtl/gain_decoder.sv in a copy: the self-checking bench must
// count en3b at each of its 32 vectors (32 failures) and the reset test at each of its 8 rounds
// (8 unknown outputs).
module gain_decoder (
    input  logic g1,
    input  logic g0,
    output logic en1,
    output logic en1b,
    output logic en2,
    output logic en2b,
    output logic en3,
    output wire  en3b
);
  assign en1  = g1 | g0;
  assign en2  = g1;
  assign en3  = g1 & g0;
  assign en1b = ~en1;
  assign en2b = ~en2;
endmodule
