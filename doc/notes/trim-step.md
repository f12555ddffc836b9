# Trim procedure's step against the simulated step

The production procedure first guessed the code from the design step of -0.38 mV a code. The
sign-off run at 6fbdce5 put codes 0 and 63 at 13.4 to 14.8 mV either side of zero trim at 1.2 V and
27 C over its 40 trim_hold samples (rows trim_range_low and trim_range_high), a step of -0.43 to
-0.47 mV, because the units came out larger than designed. On a linear part with a -0.45 mV step
the -0.38 mV guess misses the best code beyond about 2.7 mV of untrimmed offset, and the best of
three then keeps more than 0.4 mV beyond about 3.4 mV (Python, the procedure on a made-up linear
part). The sign-off samples' untrimmed offsets (-2.5 to 3.3 mV) were just inside that.

The default step is now -0.45 mV. With it the trim bench gave -0.22 to 0.17 mV after trim over its
eight samples at tt, and trim_hold converged at all 40 of its runs with the held offset within
-0.83 to 0.65 mV (signoff sim of trim and of trim_hold at the five corners, extracted core). The
sign-off run at cc563cc gave the same figures. A lot whose measured step differs is trimmed with
--step-mv.
