// Pilnoa gain decoder: the two static gain-code pins to the switch enables of stage 2's feedback
// capacitor array (design/capbank.sch). Combinational: the pins are static, so there is no clock,
// no register and no state to reset.
//
// code = 2*G1 + G0. Stage 2's feedback capacitor is Cf2 = Cu2 * (1 + en1 + 2*en2 + 4*en3) against
// Cin2 = 8 Cu2, so its gain is 8, 4, 2, 1 for codes 0 to 3, and the chain's 56, 50, 44, 38 dB.
//
//   code  G1 G0   en1 en2 en3   Cf2/Cu2
//    0     0  0    0   0   0      1
//    1     0  1    1   0   0      2
//    2     1  0    1   1   0      4
//    3     1  1    1   1   1      8
//
// Each enable comes with its complement for the transmission gates' PMOS.
module gain_decoder (
    input  logic g1,
    input  logic g0,
    output logic en1,
    output logic en1b,
    output logic en2,
    output logic en2b,
    output logic en3,
    output logic en3b
);
  assign en1  = g1 | g0;
  assign en2  = g1;
  assign en3  = g1 & g0;
  assign en1b = ~en1;
  assign en2b = ~en2;
  assign en3b = ~en3;
endmodule
