Curvature ratios
================

The ratio script (``spice/resistors.py``) extracts Vbe3 and the pair's dVbe together from one
ngspice deck (``beicor/decks/vbe3_bias.sp``): one Q3 unit at its share of I_P, and one Q1 unit
and one Q2 unit at their own densities (12.5 nA and 1.56 nA at tt, 27 C), with I_P set through
an rhigh R1 so that Q3 sees the resistor's temperature coefficient. Node a of the deck carries
seven dummy collectors, so Q1's unit and Q2's unit lose the same share of their current to the
substrate, as in the core with its dummy collectors on node a.

The pair does not give VT ln 8. At tt it reads 1.0159 times that at -20 C, 1.0236 at 27 C and
1.0360 at 100 C, and ss and ff agree within 0.0004. Its rise with temperature is a convex
term in the PTAT current, larger than the concave T ln T term that Vbe3 keeps at its bias
(eta_eff 2.646, Vg0 1.0041 V). The fit of Vref = R_ref [Vbe3/R2 + 2 dVbe/R1 + I_NL] over -20
to 100 C therefore asks for R2/R_NL = -0.219, so I_NL has to leave the sum. The circuit that
does it is in ``spice/core.spice`` and ``spice/summer.spice`` (doc/departures.rst).

In the model, Q4 carries its feed (one pg unit and one pv unit, I_out/2 plus half the I_NL
copy) and also the current in R_NL itself. That current is about 4 % of Q4's at 27 C and grows
faster than T, and it takes about 9 % off Vbe3 - Vbe4 at 27 C. Left out, it cost about 1.8 ppm/C
at tt on transistors (doc/temperature-terms.rst), so the fit includes it.

Box TC of the built ratios on each corner's devices after a 27 C trim of R1, from the model
of the sum (``python spice/resistors.py``, this commit):

.. list-table::
   :header-rows: 1

   * - Ratios
     - tt
     - ss
     - ff
   * - Fit on the pair's dVbe, I_NL out of the sum, R_NL's current in Q4 (built)
     - 0.77 ppm/C
     - 0.99 ppm/C
     - 0.66 ppm/C
   * - The previous ratios, fitted without R_NL's current in Q4, in the same model
     - 2.59 ppm/C
     - 2.19 ppm/C
     - 2.95 ppm/C
   * - Same R2/R1 refit, no curvature cell
     - 1.32 ppm/C
     - 1.51 ppm/C
     - 1.20 ppm/C
   * - Positive cell at the first cut's R2/R_NL = +1.59, R2/R1 refit
     - 7.98 ppm/C
     - 7.98 ppm/C
     - 8.21 ppm/C
   * - The first cut's ratios, fitted on VT ln 8
     - 85.8 ppm/C
     - 85.5 ppm/C
     - 86.2 ppm/C

The last three rows come from the earlier model, which left R_NL's current out of Q4. The fit
is made at tt and costs 0.2 ppm/C at ss. There the 27 C trim moves R1 up by 0.46 %, at
ff by 0.31 % and at tt by nothing, since the R1 base ends in a fractional unit as R2 does. The
trim removes the PTAT part of the corner shifts, and what
stays is the small change in Vbe3's curvature between the hbt corners. The first cut's ratios
leave a 5 mV linear rise over the range that the 27 C trim cannot remove, which is the slope
that the review of the first cut measured with the leakage removed (F4).

R_NL is built eight times smaller than the ratio asks, 26 units, and the summer takes one
eighth of its current out of R_ref, to save 180 resistor units. p is raised by 1.5 (Q4 at 27
units) so that the current in R_NL keeps one direction over the whole range. The 9.5 mV that
this puts across R_NL at 27 C (VT ln 1.5, less R_NL's own current in Q4) is mostly a PTAT
term that the fit of R2/R1 takes up.
