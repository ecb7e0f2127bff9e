Vbe loop at the crossings: late settling when hot at 1.32 V, low margin when fast and cold
=========================================================================================

Symptom
-------

signoff/crossings.toml runs the settle bench and the Vbe loop's stability cases at three
crossings of the supply and temperature ranges that the locked corners leave out. With
``signoff sim`` on commit dbc18ae (extracted core) the output after the 10 us ramp is still
17.25 % off 100 us after the ramp at ss_100C_1v32 and 3.57 % at tt_100C_1v32, against 1 %, and
the Vbe loop has 49.6 to 50.0 deg of margin at ff_m20C_1v14, against 55 deg. The 1 ms ramps
read under 0.001 % and the locked corners are met.

What happens
------------

The figures below come from a copy of the settle bench's 10 us case deck with the inner nets
saved: one instance, code 16, the schematic core, nominal models, the end of a run 200 us after
the ramp taken as the final value, on commit dbc18ae. The schematic reads as the extraction
does here (16.3 % at ss_100C_1v32 and 2.9 % at tt_100C_1v32 in the 0.50 V range).

.. list-table::
   :header-rows: 1

   * - Time at ss_100C_1v32
     - What the circuit does
   * - 0 to 10 us
     - The pv capacitors couple pv to the ramping supply, and the pull-down only holds it
       0.46 V under vdd. pcas follows vdd too, so the cascodes, A2's bias branch and every core
       leg carry almost nothing. pv is 0.857 V at the ramp's end, above its final 0.819 V.
   * - 10 to 11.5 us
     - With the ramp over, the pull-down drags pv down at about 65 mV/us, and det_v needs about
       1.5 us to charge past the inverter. pv has reached 0.762 V when the start-up lets go.
   * - 11.5 to 30 us
     - nbias_v and ncas_v carry about 330 and 290 um2 of long NMOS gate and come up on half a
       pv unit. A2's mirror line carries about 1250 um2 of PMOS gate and comes down from vdd
       last. Until it has, the o-side cascode is off or weak and the output sink pulls pv down,
       the wrong way, to 0.708 V, while node e rises to 1.08 V against 0.46 V on c3.
   * - 30 to 200 us
     - A2, fully unbalanced, raises pv at 1 mV/us, and 0.6 mV/us after 100 us, into 43 pF of
       MIM and the gates of the pv units. vref peaks at 0.90 V at 40 us and comes within 1 % of
       final 163 us after the ramp.

The loop is also slow in small signal when hot: on the schematic at code 16 the Vbe loop crosses
over at 4.35 kHz at ss_100C_1v32 and 5.84 kHz at tt_100C_1v32, against 9.97 kHz at tt_27C_1v20
and 17.4 kHz at ff_m20C_1v14. A2's tail, the pv units and R2 all lose gain when hot, so
the time constant there is about 37 us, and even a small error left at release needs most of
the 100 us. Cold and fast the same terms raise the crossover towards the pole at node e, and
the margin falls to 52.1 deg on the schematic and 49.8 deg extracted (code 16).

Attempts
--------

Each change was applied to a copy of spice/ at commit dbc18ae and run with the same case deck
(10 us ramp, both ranges, six corners) and with the stability bench's Vbe loop deck (schematic,
code 16). Settling figures are the error 100 us after the ramp, 0.50 V range first.

.. list-table::
   :header-rows: 1

   * - Change
     - Margin at ff_m20C_1v14
     - ss_100C_1v32
     - tt_100C_1v32
     - Where it broke
   * - None
     - 52.1 deg
     - 16.3, 17.3 %
     - 2.9, 3.5 %
     -
   * - rhigh of 50 kohm in series with the eight pv capacitors, a zero near node e's pole
     - 59.3 deg (68.5 to 75.3 at the other corners)
     - 0.50, 1.26 %
     - 0.50 %
     - The pull-down's current through the resistor kicks pv up at release (0.12 V with
       100 kohm at ss_100C_1v32), the start-up pulls again, and the cool corners end far off:
       8.6 % at tt_27C_1v20, 23.6 % at ss_m20C_1v14, 25.8 % at ff_m20C_1v14
   * - As above with 70 kohm
     - 61.8 deg
     - 0.30, 0.41 %
     - 0.29, 0.83 %
     - 21.7 % at ss_m20C_1v14 and 26.1 % at ff_m20C_1v14 in the 0.25 V range, same cause
   * - 50 kohm zero with the pv pull-down moved to the capacitor side (a new core port), so
       that nothing kicks
     - not run (the loop is the same)
     - 23.8, 25.5 %
     - 9.7, 10.5 %
     - The kick had been hiding the overshoot; without it the hot crossings are worse
   * - A2's tail on A1's PTAT bias line, same size
     - 60.8 deg (crossover 11.7 kHz)
     - 28.1, 29.1 %
     - 7.1, 7.8 %
     - 1.44 % at ss_m20C_1v14 in the 0.25 V range
   * - pv pull-down 0.5 um x 5 um
     - not run
     - 4.2, 5.3 %
     - 0.63, 1.14 %
     - 1.68 % at ss_m20C_1v14 in the 0.25 V range; pv is pulled in late
   * - pv copy in the start-up 0.6 um wide, half the trip ratio
     - not run
     - 3.0, 3.7 %
     - 0.42, 0.85 %
     - 1.11 % at ss_m20C_1v14 in the 0.25 V range; A2 starts starved from a high pv
   * - pv's trip taken from a copy of pg's current (0.3 and 0.45 of a pg copy) on top of one
       of the two bipolar sinks, so that it follows the working currents
     - not run
     - 16.4 to 20.8 %
     - 4.4 to 7.4 %
     - Worse when hot; the trip level alone does not set where pv lands
   * - No capacitor on det_v, for a faster release
     - not run
     - 1.13, 1.92 %
     - 0.54, 1.06 %
     - The start-up pulls again after release; 1.55 % at ff_m20C_1v14
   * - A2's bias branch at four times its current (diodes four times as wide)
     - not run
     - 20.5, 21.3 %
     - 9.7, 10.2 %
     - Worse when hot
   * - An NMOS on e with its source on c3, mirrored four times into pv, to pull pv up while
       e is far above c3
     - not run
     - 0.78 % (0.50 V range)
     - 0.35 %
     - Its channel current at balance moves vref by -0.45 % at tt_100C_1v32, and a 20 um
       long device still by -0.15 %. Gated from A2's tail node and mirrored once it moves vref
       by -0.22 %, since the input pair's Vgs is about zero when hot
   * - A PMOS switch from A2's mirror line to pv, on while the start-up holds pv (its hold
       node as a new core port), so that A2 wakes with its mirror line at pv
     - not run
     - 3.0, 3.7 %
     - 0.33, 0.67 %
     - 9.1 % at ss_m20C_1v14, where pv is released above its final value
   * - The 0.6 um pv copy together with the switch above, the zero without the kick, a
       0.5 um x 2 um pull-down, no capacitor on det_v, or the 50 kohm zero
     - not run
     - 0.85 to 12.4 % (0.50 V range)
     - 0.44 to 14.3 %
     - None kept ss_100C_1v32, tt_100C_1v32 and ss_m20C_1v14 all under 1 % in the 0.50 V
       range. The nearest, the copy with the switch, read 0.85 % at ss_100C_1v32 and 21.9 %
       at ss_m20C_1v14
   * - NMOS diodes between A2's mirror line and pv, or the start-up pulling pcas low, or a
       capacitor from pcas to vss
     - not run
     - 9.4 to 14.5 % (0.50 V range)
     - 0.79 to 2.3 %
     - Too little

None of these met both rows at the crossings while keeping the locked corners' settling. The
changes that help when hot hurt at ss_m20C_1v14 because pv lands on opposite sides of its final
value there: at release it is below final when hot and at 1.32 V, and above it when cold. The
final pv also moves against pg, from 47 mV under it at ff_m20C_1v14 to 33 mV over it at
ff_100C_1v32, so neither line can serve as the other's starting point. The zero improves the
margin at every corner, but only with a start-up whose release does not depend on the kick.

Repair
------

Three changes to A2, found with the same case decks and then with copies of the settle bench's
case decks on the extracted core, the error taken at its worst from 100 us after the ramp to
the end of the run (the settle bench reads it at 100 us and at the end only):

- Adaptive bias. A replica pair on e and c3 splits a tail equal to A2's. While one side carries
  over twice the other, the excess is mirrored twice over into A2's tail, so that for a large
  error about three times the tail current slews pv. The x diodes and boost devices are as
  long as the tail: at 2 um length they passed 3.7 nA each at balance at ss_100C_1v32, a
  quarter of the tail. On the schematic, a boost of ten times the excess put the loop into a
  limit cycle at ff_m20C_1v14 and ss_m20C_1v14, so it is held to twice.
- A smaller input pair, 20 um x 12.5 um against 40 um x 25 um. Less gate on node e raises its
  pole, and the Vbe loop's margin at ff_m20C_1v14 rose from 52.1 to 58.1 deg on the schematic
  (code 16). The pair's offset sigma rises from 0.17 to 0.35 mV, under a tenth of the sinks'
  3.8 mV (failure note "Trimmed box TC spread over mismatch").
- A wake switch, a PMOS of 0.5 um x 2 um from A2's mirror line to pv, on until the start-up has
  released both lines (its node released is now a port of the start-up and of the core). With
  the first two changes alone the extracted core read 1.49 % and 1.32 % at ss_100C_1v32 in the
  settle bench: the mirror line still came down from vdd for 13 us after the release while the
  sinks pulled pv down to 0.718 V, and the boosted climb then overshot by 4.6 mV. With the
  switch the mirror sources conduct from the release on. A 0.5 um long switch read 0.28 % at
  ss_100C_1v32 but 1.13 % at ss_m20C_1v14 in the 0.25 V range on the case decks, taken
  against the end of the run.

The switch was first driven by the start-up's hold node hold_v, on the working tree before
b2ab882. The core configuration's stability bench then read no loop gain at ff_100C_1v32, code
16, in both loops: ngspice's own operating point before the AC sweep, found by gmin stepping,
left the switch partly on, and A2's output tied to its mirror line. Driven by the start-up's
released node instead, after two more logic stages, the same deck read the loop's gain again.

With the three changes, ``signoff sim`` on the extracted core of commit b2ab882's circuits read,
100 us after the 10 us ramp (the bench's instant; the worst from there to the end of the run in
brackets): 0.39 and 0.06 % (0.39 and 0.25 %) at ss_100C_1v32, 0.31 and 0.65 % (0.31 and 0.65 %)
at tt_100C_1v32 in the 0.50 and 0.25 V ranges, and 0.15 and 0.84 % (0.52 and 0.90 %) at the
locked ss_m20C_1v14, where the old circuit read 0.55 and 0.07 % (0.50 and 0.69 %). The Vbe loop
had 55.99 to 56.03 deg at ff_m20C_1v14. In the whole CI run of b2ab882 the locked corners' 10 us
ramp read 0.46 and 0.78 % at tt_27C_1v20 (0.17 and 0.37 % in that of d03a749), 0.15 and 0.84 %
at ss_m20C_1v14 and 0.24 and 0.48 % at ff_100C_1v32 (0.14 and 0.32 %). The 0.25 V range at
ss_m20C_1v14 is the nearest to the limit now. What is left there is the buffer's lift node,
which comes up slowly through its 1 um x 20 um copies and moves the buffer's mirror through the
leak devices' gate capacitance. A pull-up on lift during the hold made the hot corners worse
(2.4 to 4.3 % at ss_100C_1v32), and a pull-down on pn during the hold, for the curvature loop's
slow start from vdd, moved the figures by under 0.1 %; neither is in the product.