Terms of the trimmed temperature curve
======================================

The ratio fit (doc/curvature.rst) sets R2, R1 and R_NL so that the model of the sum stays
within about 1 ppm/C after a 27 C trim. On transistors the trim bench read far more at commit
189beb8 (``signoff sim signoff/beicor.toml trim --corner C --samples 0``):

.. list-table::
   :header-rows: 1

   * - Corner, code
     - 0.50 V range
     - 0.25 V range
   * - tt, 17
     - 51.3 ppm/C
     - 58.5 ppm/C
   * - ss, 15
     - 24.2 ppm/C
     - 27.7 ppm/C

This note splits one instance's output into the terms that separate it from the model, so
that each term can go to the block that owns it. In short, A1's input offset and its drift
make about three quarters of the figure, the buffer most of the rest, and the two terms that
belonged to the curvature cell are now repaired.

How the split is made
---------------------

The terms bench (``benches/terms.py``, run by ``make terms CODE=17 CORNER=tt_27C_1v20``) puts a
0 V source on every feed and resistor end of the sum and on every leakage path that the leakage
bench counts. It brings the reference up from its supply ramp at 27 C and the corner's supply,
then sweeps the temperature from 27 C out to 100 C and to -20 C in 1 C steps, in the 0.50 V
range. Fresh operating points at the two ends must match the sweep, and every point must be the
working state. Sweeps at reltol 1e-5 agreed with the decks' 1e-4 within 1.2 uV of output up to
80 C (at 1e-5 they left the working state near 85 C, so 1e-4 is kept).

The model of the sum, with every quantity in volts at the output, is

    Vref = a Vbe3 + 2 b dVbe + d (Vbe3 - Vbe4)

with a = R_ref/R2, b = R_ref/R1 at the code, d = -(R_ref/R_NL)/8, and Vbe3 - Vbe4 from Q3's
and Q4's currents as ``beicor/ratios.py`` computes it. Vbe3 and dVbe come from the
characterisation deck at the same corner. Each term replaces one modelled quantity by the
instance's own, so the terms add up to the measured output exactly (to under 1 nV in every
run below):

.. list-table::
   :header-rows: 1

   * - Term
     - Output change from
   * - dvbe
     - the pair's dVbe in the core, V(a) - V(bot), against the deck's
   * - a1_offset
     - A1's input offset, V(tap) - V(a_sense)
   * - string
     - the PTAT current against (V(tap) - V(bot))/R1, which is leakage into the string
   * - pg_copy
     - the summer's two pg units against twice the PTAT current
   * - vbe3
     - Vbe3 in the core against the deck's, which is Q3's bias
   * - a2_offset
     - A2's input offset, V(c3) - V(e)
   * - pv_copy
     - the summer's two pv units against the current in R2
   * - nl_junctions
     - Vbe3 - Vbe4 in the core against the model's
   * - a3_offset
     - A3's input offset, V(c3) - V(e_nl)
   * - nl_copy
     - the summer's sink against one eighth of the current in R_NL
   * - top_leak
     - current into the top of R_ref that is not a feed
   * - buffer
     - the buffer's offset, V(vref) - V(top)

A term's cost is taken after an ideal trim at 27 C, which scales the PTAT share of the output
until the term is zero at 27 C. It is given as the end-to-end slope from -20 to 100 C in ppm/C
of 0.5 V, signed, so the costs add up. A term that stays constant over temperature costs its
size over 300 K (3.3 ppm/C for every 0.1 % of the output), and a PTAT term costs nothing.

Results
-------

Terms bench (``make terms``), 0.50 V range, nominal models, on the circuit of commit 189beb8
("before") and of commit d6d68a6, which carries the repair below ("after"). The box TC in the
first row is taken on the trim bench's 10 C grid and matches its figure:

.. list-table::
   :header-rows: 1

   * - Term (ppm/C after a 27 C trim)
     - tt, 17, before
     - tt, 17, after
     - ss, 15, before
     - ss, 15, after
     - Owner
   * - Box TC at the code, measured
     - 51.3
     - 46.0
     - 24.1
     - 21.2
     -
   * - Model of the sum
     - -0.07
     - -0.02
     - -0.74
     - -0.71
     - ratio fit
   * - a1_offset
     - -35.9
     - -35.9
     - -16.7
     - -16.7
     - A1
   * - vbe3 (A1's offset through Q3's bias)
     - -2.0
     - -2.0
     - -1.0
     - -1.0
     - A1
   * - buffer
     - -7.3
     - -7.3
     - -4.9
     - -4.9
     - buffer
   * - a2_offset
     - +2.7
     - +2.7
     - +2.1
     - +2.1
     - A2
   * - a3_offset
     - +1.5
     - +1.5
     - +2.1
     - +2.1
     - A3
   * - nl_copy
     - -6.7
     - 0.0
     - -4.6
     - -0.1
     - curvature cell
   * - nl_junctions
     - +1.8
     - -0.6
     - +1.6
     - -0.8
     - ratio model
   * - dvbe
     - +2.2
     - +2.2
     - +1.0
     - +1.0
     - start-up (detector gate on node a)
   * - pv_copy
     - -3.1
     - -3.1
     - -1.7
     - -1.7
     - start-up (detector gate on node e)
   * - string, pg_copy, top_leak, a_switch, r2_ratio
     - -0.5
     - -0.5
     - -0.1
     - -0.1
     -
   * - Box TC with the four amplifiers' offsets taken out
     - 8.4
     - 4.0
     - 5.5
     - 3.3
     -

The quantities behind the largest terms, at tt, code 17, after the repair:

.. list-table::
   :header-rows: 1

   * - Quantity
     - -20 C
     - 27 C
     - 100 C
   * - I_P (nA)
     - 150.7
     - 199.7
     - 296.5
   * - I_V, in R2 (nA)
     - 494.6
     - 486.2
     - 456.5
   * - Current in R_NL (nA)
     - 10.3
     - 19.0
     - 39.3
   * - A1, V(tap) - V(a_sense) (uV)
     - -188
     - -414
     - -880
   * - A2, V(c3) - V(e) (uV)
     - +1320
     - +1500
     - +1600
   * - A3, V(c3) - V(e_nl) (uV)
     - -2814
     - -2693
     - -3056
   * - Buffer, V(vref) - V(sense) (uV)
     - +19
     - -110
     - -464
   * - pg (V)
     - 0.718
     - 0.709
     - 0.696
   * - Start-up detector gate current from node a (pA)
     - 186
     - 143
     - 80
   * - Start-up detector gate current from node e (pA)
     - 215
     - 172
     - 105

The deck's dVbe and the core's agree within 27 uV, and the core's Vbe3 differs from the deck's
only by the PTAT shift of Q3's bias and A1's share in it. The model of the sum alone stays
under 1 ppm/C at both corners, as the fit predicts. Leakage into c3, e_nl, q4 and top stays
under 0.05 % of each node's current at 100 C, and the 1.4 nA of collector leakage on node a is
matched within 0.1 nA by Q2's on bot.

What the terms show
-------------------

A1 dominates. Its offset is -0.41 mV at 27 C and moves by -0.69 mV from -20 to 100 C at tt,
while its own output pg moves by only 22 mV, which points at a DC gain near 30 dB (the
stability bench read 28 to 43 dB of PTAT loop gain). Every millivolt at A1's input is
4.1 mV at the output, so A1 costs about 38 ppm/C at tt and 18 ppm/C at ss, its share through
Q3's bias included. The buffer's offset moves from +19 to -464 uV at tt and costs 7.3 ppm/C in
the 0.50 V range. If it is the same at a 0.25 V input it costs twice that in the 0.25 V range,
which matches the 7 ppm/C between the two ranges in the trim bench. A2 and A3 sit at +1.5 and
-2.7 mV and cost 1.5 to 3 ppm/C each, far less than A1, because their offsets hardly move and
a and |d| are small. These four belong to the
loop amplifiers and the buffer, and no change of ratio should hide them.

Two terms came from the curvature cell and its model. The summer's I_NL copy ran 18 to 28 %
high because its NMOS mirror sat at the edge of weak-inversion saturation
(doc/failures/nl-copy-mirror.rst), and the model left out the current that R_NL itself puts into
Q4, about 4 % of Q4's current at 27 C, which takes about 9 % off Vbe3 - Vbe4. The start-up's two
detectors draw 80 to 215 pA of gate current from nodes a and e. The two costs have opposite
signs and partly cancel, but each follows vdd and the MOS corner on its own.

Repair
------

* The I_NL copy's NMOS mirror is 0.15 um by 100 um (spice/summer.spice). The copy now reads
  1.0 to 1.9 % above one eighth of R_NL's current, and nl_copy costs under 0.1 ppm/C.
* ``beicor.ratios.curvature`` counts R_NL's current into Q4 (and the half copy in Q4's feed),
  and the ratios are fitted again on it. R2 is 45 units and 18.79 um, and the R1 base is
  9 units and 56.48 um, with the same R_NL, Q4 and segments. In the refined model the old
  ratios give 2.59, 2.19 and 2.95 ppm/C at tt, ss and ff after a 27 C trim, and the new ones
  0.77, 0.99 and 0.66 ppm/C.

Trim bench at commit d6d68a6 (``signoff sim signoff/beicor.toml trim --corner C --samples 0``):

.. list-table::
   :header-rows: 1

   * - Corner, code
     - 0.50 V range
     - 0.25 V range
     - Output at 27 C, 1.14 to 1.32 V
   * - tt, 17
     - 46.0 ppm/C
     - 53.2 ppm/C
     - -0.16 to +0.06 %
   * - ss, 15
     - 21.2 ppm/C
     - 24.7 ppm/C
     - -0.01 to +0.26 %

What is left for the other blocks
---------------------------------

With the four offsets taken out, the same instance would read 4.0 ppm/C at tt and 3.3 ppm/C
at ss. That rest is A1's share through Q3's bias (2.0 and 1.0 ppm/C), the start-up detectors
and small leakage terms. A constant 0.1 mV at A1's input costs about 2.8 ppm/C after trim, and
0.1 mV of drift across the range about 7 ppm/C, so to meet 30 ppm/C with mismatch on top A1's
systematic offset must stay well under 0.1 mV from -20 to 100 C, and the buffer's under about
0.1 mV. The start-up should sense a and e without a switched-on gate, or balance that gate on
the other leg.
