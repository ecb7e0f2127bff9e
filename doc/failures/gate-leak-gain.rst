Gate leakage on the gate lines limits the loop gain
===================================================

Symptom
-------

With single-stage loop amplifiers the stability bench (nominal models, commit 189beb8) read
37.5 dB of DC loop gain in the PTAT loop, 43 to 45 dB in the Vbe loop and 37.5 dB in the
curvature loop at tt_27C_1v20, and 43.6, 48.6 to 50.4 and 34.6 dB at ss_m20C_1v14, against
the 60 dB that the architecture asks for. The same amplifiers with this revision's buffer
read systematic offsets of -0.22 mV in A1 and -2.7 mV in A3 at tt, 27 C (operating point of
one instance, code 16, build/dev).

Cause
-----

Every PMOS whose gate sits on pg, pv or pn passes a tunnelling current from its channel into
the line, and every NMOS that is on passes one from its gate into its channel. Measured on
single devices (build/dev, this revision):

.. list-table::
   :header-rows: 1

   * - Device
     - Bias
     - tt, 27 C, 1.2 V
     - ff, 100 C, 1.32 V
   * - PMOS unit, 8 um x 40 um
     - source-gate 0.45 V
     - 0.36 nA
     - 2.0 nA
   * - PMOS unit, 8 um x 40 um
     - source-gate 0.60 V
     - 1.4 nA
     - 6.2 nA
   * - NMOS load, 1 um x 100 um
     - gate-source 0.45 V
     - 0.28 nA
     - 2.2 nA

The current grows by a factor e for about 0.1 V more gate voltage, so a line carries both a
current, which its amplifier must sink, and a conductance of about I/0.1 V, which loads the
amplifier's output. The six core and summer units on pg and the five on pv cannot shrink
without losing the mirrors' matching, so each line carries several nA at ff, 100 C and a
conductance of tens of nS.

A single stage driving such a line reaches a DC gain of gm/g_line at most, and with the line's
pole set by its leak and its capacitance the loop's DC gain is at most the crossover
frequency over that pole. For the PTAT loop at tt that is about 6 uS against 30 nS, and the
loop loses a further factor 0.4 from pg to A1's inputs. 60 dB would take about 20 times more
capacitance on each line at the same crossover.

What this revision carries
--------------------------

A1 and A2 have their current mirror at the top: the folding sources are the mirror, their
gate line is closed through the d-side cascode onto a cascoded NMOS sink, and the o-side
cascode and an equal sink drive the gate line. PMOS devices with source and drain at vdd and
their gates on the mirror line put the same leak on the d-side as the core units put on the
driven line, so the amplifier no longer needs an input offset to sink it (144 um2 in A1 for
pg, and 612 um2 in A2 for pv, trimmed with the offsets bench at ff). The mirror sources run
at the driven line's current density, so both lines sit at nearly the same source-gate
voltage at every corner and temperature. A2's sinks make up for its small tail for the same
reason. This cancels the leak current but not its conductance, because the mirror line does
not move with the driven line, so the loops' DC gain stays where a single stage puts it.

A3 drives pn, which carries only a few small units, so it has no leak devices. Small mirror
sources took its offset at tt, 27 C from -0.69 mV to -0.22 mV (offsets bench), but it still
grows with temperature and reads -2.8 mV at ff, 100 C. Cascodes four times wider made that
-3.2 mV (build/dev), so the cause at ff is not found yet. One
candidate is the curvature loop itself: the I_NL units on pn carry only a few nA, so the loop
may run out of gain where I_NL approaches zero.

With these amplifiers the offsets bench (code 16, 0.50 V range, at -20 C, the corner's
temperature and 100 C) and the stability bench read, on commit 5accc00:

.. list-table::
   :header-rows: 1

   * - Corner
     - A1 offset
     - A2 offset
     - A3 offset
     - Buffer offset
     - DC loop gain, PTAT / Vbe / curvature
   * - tt_27C_1v20
     - 0.012 to 0.043 mV
     - -0.048 to 0.024 mV
     - -0.98 to -0.22 mV
     - -0.009 to 0.010 mV
     - 44.1 to 44.3 / 45.4 to 46.0 / 43.6 dB
   * - ss_m20C_1v14
     - 0.017 to 0.041 mV
     - -0.032 to 0.054 mV
     - -0.38 to -0.25 mV
     - -0.015 to -0.011 mV
     - 49.1 to 49.2 / 51.2 to 52.3 / 42.5 dB
   * - ff_100C_1v32
     - -0.020 to 0.041 mV
     - -0.043 to 0.068 mV
     - -2.80 to -0.33 mV
     - -0.070 to -0.033 mV
     - 35.2 to 35.7 / 35.0 to 35.2 / 18.1 dB

The offsets come from ``signoff sim signoff/beicor.toml offsets --corner CORNER --samples 0``.
The loop gains at tt come from ``signoff sim`` of the stability bench, and those at ss and ff
from the same script (benches/stability.py) run with the corner's models outside signoff,
so that they could run alongside it. At ff the loop decks'
operating points first fell into the low-current state (vref 0.15 V, PTAT string 0.4 mV)
once Newton from the base point's nodeset had failed, and they reached the working state
after gmin stepping from the nodeset was allowed. The
curvature loop's 18 dB at ff, 100 C fits the reading that A3's large offset there is the
loop's own error rather than the amplifier's.

Two-stage amplifiers that were tried and dropped
------------------------------------------------

A second gain stage on the line lifts the gain, because the line's conductance then loads
only that stage. Two versions were simulated in this revision (one instance, nominal models,
build/dev) and a third was set aside, and none is kept:

1. A folded cascode into a PMOS common-source stage on the line, with an NMOS pull-down whose
   bias came from the other loop's line (A1 from pv, A2 and A3 from pg), and a Miller
   capacitor across the second stage. The two pull-downs form a positive loop through both
   lines: pv moves A1's pull-down and so pg, and pg moves A2's pull-down and so pv, with a
   gain of about ten near the loops' crossovers by hand estimate. The supply-ramp transient
   at tt never settled: vref swung between 0.16 V and 1.17 V with a period of about 170 us.
   A pull-down biased from the line that the stage drives is positive feedback on that line
   itself, so the second stage needs a bias that depends on neither line.
2. A1 single-stage, and only A2 and A3 two-stage from pg. The transient settled
   (vref 0.5012 V at tt), but the supply-ramp operating point (``optran 0 0 0``) stopped with
   "timestep too small", with and without the Miller capacitors and the leak dummies, while
   gmin stepping found the working state. At ff, 100 C A2 read -2.9 mV and A3 -3.3 mV: the
   first stage's output sat 33 mV below its mirror line, so the gate current of the 160 um2
   of mirror sources (about 2.8 nA there) was no longer matched, and the first stage runs at
   only about 20 nA because the Vbe loop gains about five from pv to node e.
3. An NMOS second stage was set aside by hand analysis: with the output device referred to
   vss, the lines no longer follow the supply where the loops have little gain, which would
   leave the PMOS units with the whole supply ripple at 1 kHz.

A two-stage amplifier that keeps the offsets needs a second-stage bias that tracks the first
stage without coming from pg or pv, a first stage whose currents stay well above the gate
leak on its own nodes at ff, 100 C, and an operating point that the supply ramp finds. For A2
the first of these also asks for a Miller capacitor near 100 pF.
