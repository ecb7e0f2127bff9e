Design review
=============

The first architecture was reviewed by reading and hand calculation. The table keeps each
finding with the fix that the first cut on transistors carries, and the run or test that
covers it. "The whole run" is the ``signoff run signoff/beicor.toml`` that ``.ci/run`` made on
a clean clone of the commit that carries this file.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix in the first cut
     - Covered by, and what it showed
   * - R1
     - Buffer second stage from 0.8 uA of pg starves under the 1 Mohm load at ss, -20 C
     - fatal
     - Second stage from five pg and five pv copies of 2 um x 10 um, a copy of 2.5 times the
       output current. Cc 6.1 pF with about 0.5 Mohm of rhigh in series
     - stability (pm_buffer) on commit 5accc00, ``signoff sim`` at tt and the bench's own script
       with each corner's models at ss and ff: 76.4 to 85.7 deg at tt, 81.8 to 93.4 deg at ss, 70.6
       deg at ff (code 16 only; the other ff cases did not finish). Offsets bench: the buffer's systematic
       offset is -0.015 to +0.010 mV at tt and ss and -0.070 to -0.033 mV at ff
   * - R2
     - Vbe loop with a Miller capacitor crosses too high, with little phase margin
     - fatal
     - A2 tail about 40 nA, compensated at pv (eight cap_cmim of 60 um x 60 um, four of them
       inside A2)
     - stability (pm_vbe_loop) on commit 5accc00, as R1: 61.4 deg at tt, crossover 9.8 to 10.1 kHz;
       58.5 deg at ss; 67.3 to 67.5 deg at ff (codes 0, 16 and 31)
   * - R3
     - Sign of the cancelling R2/R_NL taken from a wrong curvature estimate
     - serious
     - beicor/eta.py and beicor/ratios.py extract eta_eff and Vg0 at Q3's bias; R2/R_NL came out
       positive (+1.59), so the positive cell is built
     - tests/test_eta.py and tests/test_ratios.py; tc_typical in the whole run is 163 to
       209 ppm/C at tt, far out for another reason (doc/failures/dc-droop-hot.rst)
   * - R4
     - TC budget missed the trim step, A1 offset and buffer offset terms
     - serious
     - A1 inputs 1800 um2 each, buffer pair 600 um2 a side, R_ref in the core's resistor array
     - tc_box over 3 corners x 20 seeds: 140 to 554 ppm/C in the whole run, unmet
   * - R5
     - Start-up pull-down leaks into pg at ff, 100 C
     - serious
     - PMOS pull-downs of 0.5 um x 0.5 um held off by a gate 0.4 to 0.7 V above the source once
       released; each line's copy has 3 um2 of gate
     - startup bench prints the whole start-up's current into each line (pulldown_pa): 22.9 pA
       on pg and 17.8 pA on pv at ff_100C_1v32, 4.2 and 5.2 pA at tt, 1.3 and 2.1 pA at ss
       (commit 431661e), under the 50 pA budget ("Gate current of the start-up's line copies")
   * - R6
     - Tap tree too resistive at ss, -20 C, a pole in one input of A1
     - serious
     - Tree gates NMOS 2 um, PMOS 4 um at L 0.5 um, and a matched chain of five gates on a_sense
     - stability (pm_ptat_loop) in the whole run: 76.9 to 77.0 deg at tt, 83.1 and 83.2 deg
       at ff (codes 16 and 31), 75.8 and 81.8 deg at ss (codes 0 and 16); code 31 at ss stalls
   * - R7
     - Plain five-transistor amplifiers lose gain at ss, -20 C, 1.14 V
     - serious
     - Folded PMOS cascodes with the mirror at the top and cascoded NMOS sinks in A1, A2 and A3
     - stability DC loop gain on commit 5accc00, as R1: 44.1 to 44.3 dB (PTAT), 45.4 to 46.0 dB
       (Vbe), 43.6 dB (curvature) at tt; 49.1 to 49.2, 51.2 to 52.3 and 42.5 dB at ss; 35.2 to 35.7,
       35.0 to 35.2 and 18.1 dB at ff. The 60 dB of the architecture is not met (failure
       note "Gate leakage on the gate lines limits the loop gain", signoff/pending)
   * - R8
     - A2 alone slewing pv after a fast ramp misses the settling row
     - serious
     - The start-up pulls both lines until a copy of each line's current passes its trip
     - core_startup on commit 431661e: the 1 ms and 10 ms ramps are settled when they end at
       every corner, but the fast cases take 62 to 64 us at tt, 84 to 86 us at ss and 30 to
       52 us at ff (unmet; "PTAT current overshoots after the current-trip start-up lets go")
   * - R9
     - Narrow trim segments shift and scatter
     - serious
     - 31 segments of 15.7 um x 18.9 um, the area of a unit, from spice/resistors.py
     - trim_span 8.99 to 9.07 % and trim_step 0.585 to 0.604 % in the whole run, both without
       margin
   * - R10
     - Untrimmed spread too close to 2.5 % at 3 sigma
     - minor
     - Q1/Q2 at 20/160 units, Q3 at 8; Q4 at 18 units (doc/departures.rst)
     - untrimmed_spread: sigma/mean 0.62 % over the 14 tt seeds that gave a figure
   * - R11
     - Noise budget omitted the PMOS sources
     - minor
     - Carried in the budget
     - noise_10khz: 0.70 uV/rtHz at tt, at most 0.71 over the corners in the whole run
   * - R12
     - The 10 ms start-up ramp against the transient budget
     - minor
     - The slow ramp is quiet and takes few steps
     - CI time in README.md

Cases from a second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - #
     - Case
     - Where it stands
   * - 1
     - A start that stalls at a wrong current reads as settled against its own final value
     - benches/settle.py and benches/startup.py take the final value from an operating point at the same
       corner, which must have the start-up released, core current above 1 uA and vref within
       10 % of nominal, and startup.py also 30 mV on the PTAT string. settle prints the larger of
       the absolute errors at 100 us and at the end of the run; startup.py counts a case that
       ends outside 1 % of that point as unsettled for its whole run.
   * - 2
     - Whole-unit resistors cannot set R_ref/R2 closely enough
     - spice/resistors.py adds a fractional unit to R2, of the unit's width, from the ratio.
   * - 3
     - A negative R2/R_NL would need a different cell
     - The extraction gives R2/R_NL = +1.59, so the positive cell applies and the other is not
       built; the script stops with an error on a negative result.
   * - 4
     - Resistor units and segments of different areas drift apart
     - rhigh unit 4 um x 74 um, trim segments of equal area (15.7 um x 18.9 um).

Review of the first cut
-----------------------

The first cut on transistors was reviewed against its netlists and the whole run's figures.
The figures below come from ``signoff sim signoff/beicor.toml BENCH --corner CORNER`` on the
commits of this revision, nominal models unless a row says samples, and from the whole run
that README.md names.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - F1
     - The tap tree's PMOS junctions and switched-on NMOS gates inject 7 nA at tt, 100 C and
       21 nA at ff, 100 C into the PTAT leg, so the output falls 2.1 % from 27 to 100 C
     - fatal
     - One-hot selector: ``spice/decoder.py`` types out a static 5-to-32 decoder, 32 NMOS
       switches of 1 um x 0.5 um and one equal always-on switch to node a; 140 dummy
       collectors on node a
     - function at ff_100C_1v32, code 16: -10.2 % with the tree, -4.4 % with the selector
       (the same circuit otherwise), +0.33 and +0.38 % with the later repairs. The leakage
       bench (``make leakage``, outside CI, schematic, commit f4ea74a) reads node a against
       bot at 3.0, -0.9 and 21.1 pA (0.0015, -0.0007 and 0.0053 % of the PTAT current) at tt,
       ss and ff, inside the 0.03 % budget. At ff_100C_1v32 the string (0.078 %), e_nl
       (0.078 %) and top (0.056 %) are over it (signoff/pending, leakage_budget)
   * - F2
     - The start-up lets go at an NMOS threshold, so ff, 100 C and a 10 ms ramp end in a
       low-current state
     - fatal
     - The start-up trips on a PMOS copy of each line's current against (vdd - Vbe)/R_s. It is
       merged on the ramp operating points, whose transient now takes 50 ns steps
       ("Operating points with the current-trip start-up")
     - function at ff_100C_1v32: -2.95 % and -2.65 % with 73.3 mV on the PTAT string
       (commit 431661e), against -6.0 % and +112 % before
   * - F3
     - Loop gain 38 to 42 dB, systematic offsets 0.35 to 1.4 mV
     - serious
     - Mirror at the top of the folded cascodes, with PMOS leak devices on A1's and A2's
       mirror lines that match the gate leak on pg and pv; buffer load with leak-return
       devices. Two-stage loop amplifiers were tried for the gain and dropped
     - offsets bench (code 16, 0.50 V range, -20 C, the corner's temperature and 100 C) with
       ``signoff sim`` on commit 5accc00: A1 0.012 to 0.043 mV at tt, 0.017 to 0.041 mV at ss,
       -0.020 to 0.041 mV at ff, A2 -0.048 to 0.024 mV at tt, -0.032 to 0.054 mV at ss, -0.043 to
       0.068 mV at ff, buffer -0.015 to +0.010 mV at tt and ss and -0.070 to -0.033 mV at ff; A3
       -0.98 to -0.22 mV at tt, -0.38 to -0.25 mV at ss, -2.80 to -0.33 mV at ff, unmet. DC loop
       gain as R7
   * - F4
     - The ratio fit takes VT ln 8 for the pair, which reads 1.016 to 1.036 times that
     - serious
     - The fit takes the pair's dVbe from the same extraction, with node a's collector balance,
       and is checked at ss and ff after a 27 C trim. The fit asks for R2/R_NL = -0.219, so
       I_NL now leaves the sum (doc/curvature.rst, doc/departures.rst)
     - ``python spice/resistors.py``: 0.63, 0.82 and 0.63 ppm/C at tt, ss and ff after a
       27 C trim in the model of the sum, against 86 ppm/C for the first cut's ratios;
       tests/test_ratios.py
   * - F5
     - Span 8.99 to 9.07 % and step up to 0.604 %
     - serious
     - Step 0.59 % of nominal R1, segments of a unit's area, and the R1 base ends in a
       fractional unit
     - trim_span and trim_step in the whole run
   * - F6
     - CI took 39 minutes
     - minor
     - The trim bench predicts every code from the 32 tap voltages of one operating point and
       confirms the chosen code and its neighbours (``beicor/trim.py``,
       tests/test_trim_predict.py). Operating points: the dummy collectors' emitters on an open
       net, a first point from the transient of a supply ramp, every later one by Newton from
       a full nodeset (doc/failures/op-convergence.rst)
     - trim at tt, 20 samples: 4 min 32 s on 8 cores on the schematic. The whole run of
       commit 8f0758e took 21 min 27 s; with the current-trip start-up (commit a4c3b1a) 38 min,
       and with the extracted core (commit f1df4c7) it was stopped after 55 minutes, so CI time
       is open again (README.md, CI time)
   * - F7
     - A stray ngspice log at the root
     - minor
     - Removed; ``*.log`` is ignored
     - this revision
   * - G1
     - Narrow segments fail trim_step over 20 seeds
     - serious
     - Segments keep a unit's area (15.8 um x 18.7 um)
     - trim_step in the whole run
   * - G2
     - The ratio fit's dVbe carries Q2's collector leak
     - serious
     - The characterisation deck gives Q1's unit seven dummy collectors
     - tests/test_ratios.py checks the deck's 8 to 1 collector balance
   * - G3
     - A 1 um x 0.13 um switch puts a 3 kHz pole in the PTAT loop
     - fatal for that size
     - 1 um x 0.5 um switches; the leakage bench prints the selected switch's and the
       always-on switch's resistance
     - 20.4 kohm for both at ss, -20 C, 1.14 V (leakage bench, nominal models)
   * - G4
     - A trip on a MOS threshold spreads 6 to 1
     - serious
     - As F2
     - startup bench, trip current over the working PTAT current at codes 0 and 31: 0.394 and
       0.329 at tt, 0.435 and 0.363 at ss, 0.390 and 0.326 at ff (commit 431661e)
   * - G5
     - The leakage rule failed a correct design
     - minor
     - The leakage bench prints node a against the string and bot
     - leak_a_minus_bot_pa in the leakage bench
   * - H1
     - Hot at 1.32 V the output settled late after a 10 us ramp; fast and cold the Vbe loop had
       50 deg
     - serious
     - A2: adaptive bias, smaller input pair, mirror line held at pv until release
     - signoff/crossings.toml
   * - H2
     - After a 10 us ramp the 0.25 V range settled late at ss, -20 C at the high codes (1.001 % at
       code 31)
     - serious
     - Buffer load mirror, lift stacks and output device half as wide, leak devices 708 um2
     - signoff/settle_codes.toml, codes 16 and 31
