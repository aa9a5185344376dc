// vout = a2(code) hp(fl2) lp(fh2) * a1 hp(fl1) lp(fh1) * (vin + vn), vn: sw + kf / f at the pins
// fl2 = fl2_max (kh2(code) x + k2(code) (1 - x) / fl2_ratio), x: VTUNE's share steered to full weight
// while SETTLE is high: fl1 -> fl1_set, fl2 -> k2(code) fl2_set; on its fall each state keeps its value
// continuous time only: openvaf compiles cross, timer and transition, and gets them wrong

`include "constants.vams"
`include "disciplines.vams"

module pilnoa_va(vdd, vss, inp, inn, outp, outn, iref, g1, g0, vtune, settle);
  inout vdd, vss, inp, inn, outp, outn, iref, g1, g0, vtune, settle;
  electrical vdd, vss, inp, inn, outp, outn, iref, g1, g0, vtune, settle;
  electrical vn, l1, y1, l2, y2;   // noise source, the two stages' high-pass states and outputs

  parameter real cin = 24e-12 from (0:inf);       // input capacitance of each pin (F)
  parameter real a1 = 80 from (0:inf);            // stage 1 midband gain from the pins (V/V)
  parameter real fl1 = 0.1 from (0:inf);          // stage 1 high-pass pole (Hz)
  parameter real fh1 = 1e5 from (0:inf);          // stage 1 low-pass pole (Hz)
  parameter real a2_0 = 8 from (0:inf);           // stage 2 midband gain at codes 0..3 (V/V)
  parameter real a2_1 = 4 from (0:inf);
  parameter real a2_2 = 2 from (0:inf);
  parameter real a2_3 = 1 from (0:inf);
  parameter real fh2_0 = 4e4 from (0:inf);        // stage 2 low-pass pole at codes 0..3 (Hz)
  parameter real fh2_1 = 8e4 from (0:inf);
  parameter real fh2_2 = 1.6e5 from (0:inf);
  parameter real fh2_3 = 3.2e5 from (0:inf);
  parameter real fl2_max = 30 from (0:inf);       // stage 2 high-pass pole at code 0, VTUNE far below VDD/2 (Hz)
  parameter real fl2_ratio = 128 from (1:inf);    // its fall to VTUNE far above VDD/2
  parameter real vt_off = 0 from (-1:1);          // steering midpoint against VDD/2 (V)
  parameter real vt_slope = 0.04 from (0:inf);    // steering slope, n UT of the steering pair (V)
  parameter real k2_1 = 0.5 from (0:inf);         // stage 2 high-pass pole at codes 1..3 against code 0
  parameter real k2_2 = 0.25 from (0:inf);
  parameter real k2_3 = 0.125 from (0:inf);
  parameter real kh2_1 = 1 from (0:inf);          // the full-weight side's pole at codes 1..3 against code 0
  parameter real kh2_2 = 1 from (0:inf);
  parameter real kh2_3 = 1 from (0:inf);
  parameter real fl1_set = 1e5 from (0:inf);      // stage 1 high-pass pole while SETTLE is high (Hz)
  parameter real fl2_set = 1e4 from (0:inf);      // stage 2's at code 0 while SETTLE is high (Hz)
  parameter real sw = 1e-16 from [0:inf);         // white input noise (V^2/Hz)
  parameter real kf = 1e-14 from [0:inf);         // flicker input noise (V^2, at 1 Hz)
  parameter real vcm = 0.5 from (0:1);            // output common mode against VDD
  parameter real rref = 1e6 from (0:inf);         // IREF pin from VDD (Ohm)
  parameter real idd = 0 from [0:inf);            // supply current besides IREF (A)
  parameter real vlogic = 0.02 from (0:inf);      // gain pins' smoothing width (V)

  real vsup, b1, b0, bs, w0, w1, w2, w3, a2, fh2, k2, kh2, x, fl1e, fl2, u;

  analog begin
    vsup = V(vdd, vss);
    // gain code: each pin a smooth step at VDD/2 (static pins), bilinear weights of the four codes
    b1 = 0.5 * (1 + tanh((V(g1, vss) - vsup / 2) / vlogic));
    b0 = 0.5 * (1 + tanh((V(g0, vss) - vsup / 2) / vlogic));
    w0 = (1 - b1) * (1 - b0);
    w1 = (1 - b1) * b0;
    w2 = b1 * (1 - b0);
    w3 = b1 * b0;
    a2 = w0 * a2_0 + w1 * a2_1 + w2 * a2_2 + w3 * a2_3;
    fh2 = w0 * fh2_0 + w1 * fh2_1 + w2 * fh2_2 + w3 * fh2_3;
    k2 = w0 + w1 * k2_1 + w2 * k2_2 + w3 * k2_3;
    kh2 = w0 + w1 * kh2_1 + w2 * kh2_2 + w3 * kh2_3;

    // stage 2's lower pole against VTUNE
    x = 1 / (1 + exp((V(vtune, vss) - vsup / 2 - vt_off) / vt_slope));
    fl2 = fl2_max * (kh2 * x + k2 * (1 - x) / fl2_ratio);

    // fast settle: both lower poles to their settle values
    bs = 0.5 * (1 + tanh((V(settle, vss) - vsup / 2) / vlogic));
    fl1e = (1 - bs) * fl1 + bs * fl1_set;
    fl2 = (1 - bs) * fl2 + bs * k2 * fl2_set;

    // the input pins: each loads its source with the input capacitance
    I(inp, vss) <+ cin * ddt(V(inp, vss));
    I(inn, vss) <+ cin * ddt(V(inn, vss));

    // input-referred noise: a noise current into 1 Ohm, so V(vn) has the density sw + kf / f
    I(vn) <+ V(vn);
    I(vn) <+ white_noise(sw, "white");
    I(vn) <+ flicker_noise(kf, 1.0, "flicker");
    u = V(inp, inn) + V(vn);

    // stage 1: l1 low-passes u at fl1, so u - l1 is the high-pass; y1 = a1 (u - l1) low-passed at fh1
    I(l1) <+ V(l1) - u + ddt(V(l1)) / (2 * `M_PI * fl1e);
    I(y1) <+ V(y1) - a1 * (u - V(l1)) + ddt(V(y1)) / (2 * `M_PI * fh1);
    // stage 2, likewise with the code's gain and poles
    I(l2) <+ V(l2) - V(y1) + ddt(V(l2)) / (2 * `M_PI * fl2);
    I(y2) <+ V(y2) - a2 * (V(y1) - V(l2)) + ddt(V(y2)) / (2 * `M_PI * fh2);

    // differential output around vcm VDD
    V(outp, vss) <+ vcm * vsup + V(y2) / 2;
    V(outn, vss) <+ vcm * vsup - V(y2) / 2;

    // supply: the reference current's input and the rest of the chain's current
    I(vdd, iref) <+ V(vdd, iref) / rref;
    I(vdd, vss) <+ idd;
  end
endmodule
