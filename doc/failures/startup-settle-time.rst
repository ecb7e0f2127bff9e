PTAT loop start-up time
=======================

Symptom
-------

core_startup allows 50 us from the end of the supply ramp until the PTAT string stays within
1 % of its final value. On commit de3e018 the startup bench read 62.8, 62.9 and 61.5 us at
tt_27C_1v20 for the zero-current state and the 1 us and 10 us ramps, and the last whole run
read 84.1 to 86.0 us at ss_m20C_1v14. The 1 ms and 10 ms ramps settle before they end.

What sets the time
------------------

We reran the startup bench's zero-current deck (10 ns supply step, code 16) on de3e018 with
the inner nets saved. At tt the start-up lets go of pg at 3.1 us with pg at 0.716 V, 7 mV
above its final 0.709 V, so the release point is not the problem. The time goes into three
things that follow it:

.. list-table::
   :header-rows: 1

   * - Time at tt (ss)
     - What the circuit does
   * - 3 to 16 us (7 to 28 us)
     - Node a and node b charge at 40 to 80 mV/us from the unit current. Node b also carries
       Q2's 160 base-emitter junctions and the R1 string, so it charges about 1.5 times
       slower than node a, and the tap lags a by 50 to 90 mV (100 mV at ss).
   * - 8 to 18 us (14 to 30 us)
     - A1's mirror line starts at vdd, where the mirror sources' gate capacitance takes it
       with the supply. It comes down only as fast as A1's d-side sink can pull it, and that
       sink waits for nbias, which a half unit on pg charges over about 10 us (20 us at ss).
       All the while the o-side sink pulls the same charge out of pg, and the tap's lag
       adds to it. pg falls from 0.718 V to 0.654 V (0.634 V to 0.581 V at ss).
   * - 18 us (36 us)
     - Node a reaches its Vbe, node b keeps charging at the raised current, and the PTAT
       string peaks at 134 mV against 60.3 mV (85 mV against 50.5 mV at ss).
   * - 18 to 63 us (36 to 85 us)
     - The loop takes the current back with a time constant of 7 to 12 us, undershoots by
       3 % (1.6 % at ss), and creeps back to within 1 %.

So the figure is set by A1's wind-up and the loop's recovery from it. Slewing pg into its
compensation is not what limits it: pg moves about 60 mV in all, and the loop's own time
constant, about 10 us, needs 45 us to take a 2.2-fold overshoot back to 1 %. The PTAT
string's own RC (R1 into node bot) is well under a microsecond.

Attempts
--------

One change an attempt, each from the zero-current deck with the inner nets saved, on
de3e018 with the change applied. The figure is the time after the supply step until the PTAT
string stays within 1 %.

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss
     - What we saw
   * - None (de3e018)
     - 62.8 us, peak 134 mV
     - 84.9 us, peak 85 mV
     -
   * - MIM of 36 um x 36 um from node a to vss, about 1.9 pF, to match node b's charge
     - 60.8 us, peak 139 mV
     - stops with "timestep too small" in Q1 at 3.5 us
     - The tap now leads node a, but pg still falls by 54 mV: most of the wind-up is A1's
       mirror line, not its input error
   * - A1's mirror line (pm) tied to pg by a PMOS switch on hold_g while pg is pulled
     - 47.1 us, peak 79 mV
     - 70.2 us, peak 75 mV
     - pg stays at 0.724 V until the tap's lag sets in, then falls to 0.682 V. The startup
       bench read 47.1, 46.9 and 56.8 us at tt, but at ss the final state's first operating
       point (10 us supply ramp, 50 ns steps) stopped with "timestep too small" in Q1, and
       so did a 0.5 um x 5 um switch. Without the switch that point converges
   * - As above, and pcas held on pg as well
     - 46.9 us
     - 69.4 us
     - nbias still comes up only after the release. Not kept, since it needs a port for a
       gain of 0.2 us
   * - pm held on pg until a copy of the unit current has charged 24 um x 24 um of MIM
     - 56.5 us, no overshoot
     - not run
     - With pm on pg, A1 is a diode whose level follows nbias, and while nbias comes up it
       lifts pg by 36 mV. The string then approaches from 49 % low at 20 us
   * - The same with 14 um x 14 um of MIM
     - 55.8 us, peak 63 mV
     - not run
     - The hold ends at 9.5 us, before the tap's lag, which then winds A1 up as before
   * - The same, with a second detector on pg that pulls pg again during the hold below
       about the working current
     - 52.3 us, peak 68 mV
     - not run
     - The second detector, a 0.3 um x 27 um copy against the trip, never pulls: pg still
       rises to 0.754 V
   * - pm tied to pg, with the MIM on node a
     - 45.9 us, from below
     - not settled at 90 us, 47 % low
     - Dropped with the MIM
   * - pm tied to pg, and a 0.5 um x 10 um PMOS from vdd into node a and into node b while
       pg is pulled
     - 48.6 us, 8 % over at 27 us
     - 65.0 us, 1.7 % over at 51 us
     - Nodes a and b have charged when the start-up lets go, but the loop still needs 40 us
       with A1's bias coming up. Not kept, since it puts two more devices and two ports on
       the PTAT legs
   * - PMOS switch with its gate on det_g
     - 60.9 us, peak 86 mV
     - 85.3 us
     - det_g passes the switch's threshold long before the release, so pm goes back to
       0.82 V
   * - PMOS pull-down on pm, gate on hold_g
     - 54.9 us, from below
     - transient stops
     - pm is pulled to 0.58 V, and A1 then lifts pg by 40 mV after the release
   * - NMOS switch from pm to pg, gate on released_b (best, de9aa33)
     - 46.4 us, peak 81 mV
     - see below
     - The switch conducts less at pg's level, so pm sits 0.1 V above pg during the pull
       instead of on it, but the final state's first operating point at ss converges

Best attempt
------------

The best of these ties A1's mirror line to pg through an NMOS switch (xtie_m) in the
start-up whose gate is released_b, so the line comes down with pg and A1 cannot wind pg down
while its own bias comes up. Once released, the gate sits at vss, 0.6 to 0.8 V below the
line, and the switch adds junction leakage only. It needs pm as a new port of the core and of
the start-up, and it is commit de9aa33.

Figures from the startup bench (every case at code 16), commit de9aa33:

.. list-table::
   :header-rows: 1

   * - Corner
     - Zero state
     - 1 us ramp
     - 10 us ramp
     - 1 ms and 10 ms ramps
   * - tt_27C_1v20
     - 46.4 us
     - 46.3 us
     - 57.1 us
     - settled at the end of the ramp
   * - ss_m20C_1v14
     - 83.0 us
     - 82.6 us
     - 82.7 us
     - settled at the end of the ramp

At tt the trip ratios (0.393, 0.359 and 0.328 at codes 0, 16 and 31) are those of de3e018,
and the current from pg into the released start-up is 4.1 pA against 4.2 pA. At ss the bench
ends with an error after the cases, because the pv trip sweep's first point, 20 mV below the
working pv, lands in the held state and the next point does not. The trip deck without the
switch does the same, so this is the sweep's start and not the switch.

The settle bench at ss_m20C_1v14 on de9aa33 read 0.241 % and 0.960 % on the 10 us ramps and
0.216 % on the 1 ms ramp in the 0.50 V range, but the 1 ms ramp in the 0.25 V range stopped
with "timestep too small" in Q1 at 831 us, about where the start-up lets go. The same deck
without the switch runs through. A gain of 4 to 16 us at tt and 2 us at ss does not pay for a
settle case that no longer runs, so the switch was taken out again, and the netlists are
those of de3e018.

Still open
----------

With the switch, the 10 us ramp at tt and every fast case at ss still stay over 50 us. At ss
the NMOS switch, with 0.35 to 0.5 V of gate drive at pg's level, hardly pulls the line, and
the gain there is 1 to 3 us. The PMOS switch pulled the line onto pg and gave 70.2 us at ss in the zero-current
deck, so a switch that passes pg's level at ss without stopping the first operating point's
ramp and the settle bench's slow ramp (a PMOS with a gentler gate than hold_g, or both
devices as a transmission gate) is the first thing to try next.

Beyond that, what is left is the charge of node a and node b at the working current (about
13 us at tt and 20 us at ss), A1's wind-up from the tap's lag during that charge, and the
loop's recovery at a time constant of 7 to 12 us. Holding A1 past the release needs its bias
up first, and nbias comes from a half unit on pg that takes about 10 us to charge the tail
and sink gates. A faster A1 bias (a larger share of the unit current into nbias during
start-up) and a lower release point at ss are the next steps after that.
