Core model fit
==============

The Verilog-A core (model/cinola_core.va) is fitted by the model bench to the
extracted core and bias at codes 0 and 15 and judged at code 7. Two forms of the
describing function failed before the present one. Figures are from the model bench
at tt (signoff sim, extracted core, bias and detector, schematic buffer).

Current-limited conductance
---------------------------

We first wrote the negative conductance as beta I (1 - exp(-A / a_s)) / A, which
holds beta I / a_s for small swings and falls as 1/A once the bias limits M1's
fundamental current, plus a constant loss. Such a core settles at an amplitude that
grows at least as fast as the bias current. The transistors do not: from code 0 to
code 15 the bias rises 2.25 times and the amplitude 2.09 times (396 to 826 mV), and
the small-signal conductance moves only from -2.91 to -3.04 mS, because M1 is wide
enough that the C1 C2 divider, not g_m, sets it. No knee from 1 mV to 10 V fitted.
A loss that grows with amplitude was then added, with the small-signal slope taken
from both codes, and still no knee fitted.

Third-order terms, linear in bias
---------------------------------

The present form is g(A) = g_small + g_3 A^2 and c(A) = c_small + c_3 A^2, each term
fitted exactly at both codes. With every term linear in the bias current between
the codes, the model put code 7 at 503 mV against the transistors' 610 mV and its
carrier 0.73 % high (494.30 against 490.72 MHz). g_3 falls about as the square of the
settled amplitude, 9.82 to 2.46 mS/V^2, so a linear blend overstates it in between.

Fix
---

The third-order terms now follow a power of the bias current between the two codes
(the small-signal terms stay linear). At code 7 the model gives 598 mV against 610 mV
and its carrier is within 0.016 % at tt, 0.079 % at ff_hot and 0.074 % at ss_cold;
model_spin reads 1.87, 1.93 and 2.11 % (signoff sim of the model bench at each corner).

The model takes the legs' nominal weights (72 base fingers and 6, 12, 24, 48), so a
slip in the mirror shows at code 7. With the base leg drawn with 36 fingers
(tests/faults/bias_base_leg.patch) g_small at code 0 moves from -2.91 to -1.87 mS and
model_frequency reads 0.42 % at tt.
