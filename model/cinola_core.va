// Cinola core as the coil sees it: a describing-function one-port across LG and LR.
`include "disciplines.vams"
`include "constants.vams"

module cinola_core(lg, lr);
  inout lg, lr;
  electrical lg, lr;

  // DESCRIBING FUNCTION
  // Y(A) = g(A) + j w c(A). M1's current through the C1 C2 divider gives the
  // small-signal negative conductance g_small; its third-order term takes the
  // conductance back up as the swing grows, g(A) = g_small + g_3 A^2, until it
  // meets the coil's loss. The tank capacitance across the coil (CF, C1 in series
  // with C2, M1, the trim bank, pads and loads) moves the same way, because M1's
  // capacitances average over the swing: c(A) = c_small + c_3 A^2.
  // Each term is fitted at the lowest and highest bias. The small-signal terms
  // are taken as linear in the bias current between them, the third-order ones
  // as a power of it, because the settled swing grows about as the bias does.
  parameter real bias_low    = 1.0;       // lowest code's bias, relative
  parameter real bias_high   = 2.25;      // highest code's bias, relative
  parameter real g_small_low = -3.0e-3;   // S
  parameter real g_small_high = -3.0e-3;
  parameter real g_3_low     = 1.0e-2;    // S/V^2
  parameter real g_3_high    = 1.0e-2;
  parameter real c_small_low = 10.0e-12;  // F
  parameter real c_small_high = 10.0e-12;
  parameter real c_3_low     = 0.0;       // F/V^2
  parameter real c_3_high    = 0.0;
  (* type="instance" *) parameter real bias = 1.0;  // this code's bias, relative

  // AMPLITUDE
  // For a sine, v^2 + (dv/dt / w)^2 is the amplitude squared at every instant,
  // so the describing function needs no envelope filter.
  parameter real f_carrier = 490.0e6;

  real v, slope, w, share, ratio, square, conductance, capacitance;

  analog begin
    w = `M_TWO_PI * f_carrier;
    v = V(lg, lr);
    slope = ddt(v);
    square = v * v + (slope / w) * (slope / w);

    share = (bias - bias_low) / (bias_high - bias_low);
    ratio = ln(bias / bias_low) / ln(bias_high / bias_low);
    conductance = g_small_low + share * (g_small_high - g_small_low)
                + g_3_low * pow(g_3_high / g_3_low, ratio) * square;
    capacitance = c_small_low + share * (c_small_high - c_small_low)
                + c_3_low * pow(c_3_high / c_3_low, ratio) * square;

    I(lg, lr) <+ conductance * v + capacitance * slope;
  end
endmodule
