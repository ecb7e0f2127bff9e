Trimmed box TC spread over mismatch
===================================

Symptom
-------

The trim bench's whole run of commit a4c3b1a read a box TC after the 27 C trim of 1.5 to
59.4 ppm/C at tt, 2.9 to 73.2 ppm/C at ss and 3.5 to 40.8 ppm/C at ff over the 20 mismatch
samples, against the specification's 30 ppm/C. With nominal models the same bench reads 8.1
and 4.9 ppm/C at tt, and A1, A2 and the buffer keep their systematic offsets under 0.1 mV, so
the spread comes from device mismatch that a single trim at 27 C cannot remove. A constant
error at A1's input reaches the output 4.1 times larger and is not PTAT, so the trim turns it
into a slope of about 2.8 ppm/C for every 0.1 mV (doc/temperature-terms.rst).

How the spread was split
------------------------

The kit draws each MOS device's threshold shift (``delvto``) and mobility factor (``factuo``)
per instance, and ngspice can print both, with the device's gm and Id, at an operating point.
``benches/offset_split.py`` reads them for every device of A1, A2, A3 and the buffer input
pairs and for the mirror units on pg and pv, and turns each draw into a current error at fixed
terminal voltages. Divided by the input pair's gm and signed by the side it sits on, that gives
each group's share of the amplifier's input offset. The rest is the measured offset less the
modelled groups, and holds the cascodes, the width and length draws and the systematic offset.
It also prints the box TC after an ideal trim at 27 C from fresh operating points at -20, 27
and 100 C. The bench runs outside signoff on one sample's header and cells:

    python3 benches/on_sample.py offset_split build/samples/tt/s1 build/split_tt/s1 --init SPICEINIT

where ``build/samples/tt/sN/header.spice`` is the header of sample 1 from a trim run
(``signoff sim signoff/beicor.toml trim --corner tt_27C_1v20 --samples 20 -j 2``) with its
``.option seed`` set to N, as signoff writes sample N, ``cells.spice`` is that run's netlist,
and ``--init`` names the folder of the run's ``.spiceinit``. The nominal header is the same
with the kit's plain tt libraries.

The check on sample 1 (tt, code 16, commit de3e018) shows that the model holds for A1:

.. list-table::
   :header-rows: 1

   * - A1 at 27 C, sample 1
     - uV at the input
   * - Measured offset, less the nominal +32 uV
     - -233
   * - Input pair
     - +41
   * - Folding sources
     - -13
   * - Sinks
     - -232
   * - Sum of the modelled groups
     - -204

For A2 the modelled groups give +0.60 mV against +2.0 mV measured. A2's sinks are 3.3 um
wide, so the kit's 4 nm width draw alone moves their current by about 0.1 %, which is 0.4 mV
at A2's input, and that part is in the rest.

Which devices set the spread
----------------------------

Per amplifier, the kit's threshold sigma of each device (3.9 mV um for NMOS and 2.2 mV um for
PMOS, over the root of the area), times the device's gm over the input pair's gm at the
nominal tt operating point at 27 C, gives the input offset sigma of each group. Commit
de3e018, from ``offset_split`` on the nominal models:

.. list-table::
   :header-rows: 1

   * - Amplifier (input pair gm)
     - Input pair
     - Folding sources
     - Sinks
     - Total
   * - A1 (6.51 uS)
     - 0.130 mV
     - 0.103 mV
     - 0.540 mV
     - 0.565 mV
   * - A2 (0.684 uS)
     - 0.174 mV
     - 0.636 mV
     - 3.81 mV
     - 3.87 mV
   * - A3 (1.35 uS)
     - 0.174 mV
     - 1.35 mV
     - 1.81 mV
     - 2.27 mV
   * - Buffer (2.38 uS a side)
     - 0.110 mV
     -
     -
     - loads not modelled

The sinks dominate both loop amplifiers. Each of A1's sinks carries 0.42 uA at a gm of
6.99 uS, more than an input device (0.22 uA, 6.51 uS), on only 120 um2, so its 0.36 mV
threshold sigma reaches the input almost whole. A2 runs its input pair at 21 nA a side for the
Vbe loop's crossover, and its sinks (0.23 uA, 3.84 uS, 66 um2) reach the input 5.6 times
larger. After the trim, A1's 0.565 mV is about 16 ppm/C per sigma, and A2's 3.9 mV about 7 to
11 ppm/C (a constant offset there costs 1.8 to 3 ppm/C per mV, because R_ref/R2 is 0.49), which
together explain a worst sample near 60 ppm/C. The mirror units come far lower: one 8 um x
40 um unit moves its current by 0.12 % per sigma, and the pv copy in the summer against the
core's two pv units costs about 2 ppm/C per sigma. A3 sits behind d = -0.106 and costs about
1 ppm/C per sigma.

Attempts
--------

Every attempt keeps the sinks' current, so that the folding sources stay at the core units'
current density and the leak match on the mirror line holds. Figures are at tt, code 16, with
nominal models (``signoff sim signoff/beicor.toml function --corner tt_27C_1v20 --samples 0``
and ``offset_split`` on the nominal header). Before any change the output at code 16 is
0.50126 V (+0.25 %) and the offsets at 27 C are +32 uV (A1) and +34 uV (A2).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sink current, A1 / A2
     - Offset at 27 C, A1 / A2
     - function at tt, supply current
     - Result
   * - 1. One device a sink at four times the area and the same W/L: A1 12 um x 40 um, A2
       6.6 um x 40 um
     - 0.63 / 0.33 uA
     - +284 / +1430 uV
     - +0.60 and +0.62 %, 8.66 uA
     - dropped. The kit's threshold falls with L, so the sinks carried 1.5 times their
       current and the systematic offsets grew.
   * - 2. Two 12 um x 20 um (A1) and 6.6 um x 20 um (A2) in series a sink
     - 0.54 / 0.28 uA
     - +149 / +678 uV
     - +0.41 and +0.43 %, 8.36 uA
     - dropped. The wider devices still carried 1.3 times the current (the threshold
       falls with W as well).
   * - 3. Four units of the old size a sink, two stacks of two in series side by side
     - 0.41 / 0.23 uA
     - +26 / 0 uV
     - +0.24 and +0.25 %, 7.99 uA
     - best, but not in the product: it changes A1's and A2's device count after the core
       was drawn, and no 20-sample trim run shows its tc_box

In attempt 3 every sink is built from the unit it replaced (6 um x 20 um in A1, 3.3 um x
20 um in A2), so it keeps that unit's W/L, threshold and current at four times the area. That
halves the sinks' share at the input: A1's total goes from 0.565 to about 0.32 mV and A2's
from 3.87 to about 2.0 mV per sigma, by the table above. With nominal models the ideal trim at
27 C gives a box TC of 6.13 ppm/C from operating points at -20, 27 and 100 C, and A1's
offset reads +35, +26 and +12 uV there.

A few mismatch samples at 27 C (``offset_split`` with ``--trim-point-only``, code 16):

.. list-table::
   :header-rows: 1

   * - Sample
     - A1 before
     - A1 attempt 3
     - A2 before
     - A2 attempt 3
   * - 1
     - -233 uV
     - +955 uV
     - +2.0 mV
     - +1.6 mV
   * - 2
     - -1239 uV
     - -377 uV
     - -0.53 mV
     - +1.67 mV
   * - 3
     - -316 uV
     - -312 uV
     - -1.20 mV
     - +0.54 mV
   * - 4
     - +445 uV
     - +523 uV
     - -3.30 mV
     - -0.28 mV

The offsets are less the nominal +32 uV (before) and +26 uV (attempt 3) for A1. Sample 1 of
attempt 3 drew its sink units at about three sigma apart (a mean shift of +0.37 mV on the d
side and -0.38 mV on the o side), and four samples cannot give the sigma, so these figures
only show the scale of the terms.

What is left
------------

The trim bench was not run over the 20 samples on attempt 3. On commit de3e018 a sample's
search took over nine minutes of one core per code, because Newton from the untrimmed
nodeset failed at the neighbour codes (with the dummy collectors' emitters on a_sense, since
taken back, doc/failures/dummy-emitter-net.rst) and the gmin stepping that followed ran on, so 20 samples
would take hours on two cores. The terms bench's sweep and a DC temperature sweep from a
ramp's operating point stopped the same way, which is why ``offset_split`` takes one fresh
operating point a temperature. tc_box therefore stays open.

By the sigma table, A1 at 0.32 mV still costs about 9 ppm/C per sigma and A2 at 2.0 mV about 4
to 6, so a 20-sample run can still reach 30 ppm/C at its worst sample. The next steps, in
order of return:

* A1's sinks carry twice the input devices' current. Moving part of that current into the
  tail, or degenerating the sinks with rhigh, lowers their gm against the pair's. The
  amplifier's slew on pg after start-up rests on the sink current, so the startup and settle
  benches must follow such a change.
* A2's input pair runs at 21 nA a side for the Vbe loop's crossover, so every fold current
  reaches its input 2 to 6 times larger. More tail current with more capacitance on pv keeps
  the crossover and shrinks every term of A2 at once.
* Wider sinks in A2 also cut the width draw, which the split leaves in the rest.

On sample 3 of attempt 3 the supply ramp's operating point at 27 C stopped with "timestep
too small", where sample 3 before the change (another draw) ran through, and the Newton and
gmin fallback took about sixteen minutes to reach the working state. The series sinks add
eight nodes (sink_d_mid1 and the like in A1 and A2) with little capacitance on them, and those
are the first suspects if the ramp fails on more samples.

The sinks' extra devices change the order of the kit's draws, so a sample of attempt 3 is not
the same draw as the sample of the same number before it.
