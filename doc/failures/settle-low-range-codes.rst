Late settling of the 0.25 V range at ss, -20 C from the higher trim codes
=========================================================================

Symptom
-------

With the error taken at its worst from 100 us after a 10 us supply ramp to the end of the run,
the settle bench read 0.905 % at code 16 and 1.001 % at code 31 in the 0.25 V range at
ss_m20C_1v14 (``signoff sim signoff/settle_codes.toml settle`` on the circuits of commit
69be1b5, extracted core), against 1 %. The 0.50 V range read 0.523 % at code 16. The
specification's row names no code, so it binds at every code from 0 to 31.

What happens
------------

The figures in this note come from copies of the settle bench's case and final decks with the
inner nets saved and the blocks replaced: the extracted core of commit 69be1b5, the summer,
start-up and buffer as schematics, a 10 us ramp, the worst error from 100 us to 200 us after
the ramp against the operating point of the same circuit. Where that operating point did not
finish in 4 minutes, the end of a run 500 us long stood in for it (it agreed within 0.002 %
where both exist).

At ss_m20C_1v14, code 16, 0.25 V range, 100 us after the ramp:

.. list-table::
   :header-rows: 1

   * - Net
     - Against its final value
     - Effect on vref
   * - Buffer output less its input (vref - sense)
     - +2.93 mV
     - +1.17 %
   * - Buffer lift node
     - 11 mV low, rising at 0.44 mV/us
     - the cause of the line above
   * - pg and pv (PTAT and Vbe loops)
     - +0.88 mV and -0.21 mV
     - -0.33 % at the tap (sense)
   * - pn (curvature loop)
     - 0.849 V against 0.783 V
     - under 0.05 %

lift carries the gates of the leak devices (1540 um2 then), whose channels sit on the buffer's
mirror node. While lift rises their capacitance pushes current into the mirror node, and the
buffer's offset follows lift's slope, about 7 mV for each mV/us. lift's two stacks carry one
load current, so lift settles with a time constant near 30 us. The buffer's error is in volts,
so the 0.25 V range reads about twice the 0.50 V range's percentage. The core's tail at the
tap pulls the other way and hid part of it, and the bench's worst reading came 10 us later
(0.905 %), as the tap recovered. pn comes down from vdd at 1 to 2 mV/us, because from above
A3's input error is held to Vbe3 - Vbe4, a few mV.

Attempts
--------

Each change was run on the same deck copies. Error figures are worst from 100 us after the ramp,
in %, 0.25 V range unless named.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
     - Where it broke
   * - lift's stacks as single devices of 1 um x 20 um (2 um x 20 um, 1 um x 10 um,
       2 um x 40 um and 4 um x 40 um tried for the match)
     - 0.405 and 0.442 at ss_m20C_1v14, codes 16 and 31
     - lift 37 to 50 mV higher than the stacks give, and the buffer's offset at ff_100C_1v32
       +1.15 mV (+0.06 before). No size matched lift at both ss_m20C_1v14 and ff_100C_1v32:
       the nearest read -1.28 and +0.76 mV there
   * - No leak devices
     - 0.597 at ss_m20C_1v14, lift settled 100 us after the ramp
     - The leak match is gone (not run at ff)
   * - Two stack pairs on lift at twice the current, with pn held at pv until release (a PMOS
       of 0.5 um x 2 um in the start-up, gate on released)
     - 0.13 to 0.45 at ss_m20C_1v14, every code and both ranges; at most 0.31 at tt_27C_1v20,
       0.13 at ff_100C_1v32 and tt_100C_1v32
     - 1.036 and 0.985 at ss_100C_1v32, code 0. There the tap still moves with the Vbe loop's
       tail, the buffer trails it by about 1 mV, and the slow lift had cancelled that before
   * - As above, with A2's tail and its replica's on A1's PTAT bias line, 0.65, 0.85, 1.0 and
       1.1 um wide
     - 0.26 to 0.39 at ss_100C_1v32 (0.85 um); Vbe loop margin at ff_m20C_1v14 63.2, 60.5, 57.5
       and 56.2 deg
     - 1.34 to 1.82 at ss_m20C_1v14, codes 16 and 31, since the Vbe loop crosses over lower
       when cold and its ringing adds to the PTAT loop's tail
   * - Load mirror and lift stacks 10 um x 100 um, output device twice as wide, leak devices
       halved, pn held at pv
     - 0.41 and 0.57 at ss_m20C_1v14, 0.74 at ss_100C_1v32 code 0
     - The shorter load moved the buffer's systematic offset at ff_100C_1v32 apart in the two
       ranges, -0.07 mV in the 0.25 V range and -0.41 mV in the 0.50 V range
   * - 5 um wide loads as in the repair, with two stack pairs on lift and pn held at pv
     - 0.567 at ss_m20C_1v14, 0.989 at ss_100C_1v32 code 0
     - The buffer's offset at ff_100C_1v32 rose to +0.40 and +0.18 mV
   * - The repair with pn held at pv until release
     - 0.152 to 0.557 at ss_m20C_1v14 and 0.543 to 0.759 at ss_100C_1v32 (codes 0, 16 and 31,
       both ranges)
     - In the stability bench at ff_100C_1v32 the Vbe loop read a loop gain of 0.125 at DC
       (code 16) after ngspice's own operating point before the AC sweep had needed gmin
       stepping, as A2's wake switch did when it was gated from hold_v (failure note "Vbe loop
       at the crossings"). That operating point was not inspected. Without the hold the same
       bench read 68.1 deg there. The
       hold moved the worst at ss_m20C_1v14, code 31, only from 0.315 to 0.152 % (both with
       740 um2 of leak devices), so it is out

Repair
------

The load mirror, and the lift stacks with it, are 5 um x 200 um (twenty 5 um x 10 um segments)
instead of 10 um x 200 um, and the output device is 3.95 um wide, so that it keeps the load's
current density. The mirror node then carries half the gate, and the buffer follows a moving
tap closely. The loads leak half as much, so the leak devices shrink to 708 um2, and lift, with
under a third of the gate it had, settles within a few microseconds. pn still comes down from
vdd, which costs under 0.2 % at the worst code.

On the deck copies with the buffer of commit a8ccc15 (the core and the other blocks as in
69be1b5, which a8ccc15 leaves unchanged), the worst error from 100 us after the 10 us ramp,
over codes 0, 16 and 31 and both ranges, was:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (code 16, 0.25 and 0.50 V ranges)
     - Repair, codes 0, 16 and 31, both ranges
   * - ss_m20C_1v14
     - 0.905, 0.523
     - 0.271 to 0.568
   * - tt_27C_1v20
     -
     - 0.100 to 0.219
   * - ff_100C_1v32
     -
     - 0.013 to 0.051
   * - ss_100C_1v32
     - 0.245, 0.371
     - 0.594 to 0.820
   * - tt_100C_1v32
     - 0.650, 0.306
     - 0.036 to 0.054
   * - ff_m20C_1v14
     -
     - 0.064 to 0.135

ss_100C_1v32 is now the nearest to the limit, at code 0. There the tap itself still moves with
the Vbe loop's tail 100 us after the ramp (pv 1.5 mV off), and the buffer no longer hides it.
The narrower loads run at twice the current density, and the buffer's systematic offset at
ff_100C_1v32, code 16, moved apart in the two ranges: +0.23 mV in the 0.25 V range and +0.004 mV
in the 0.50 V range with 740 um2 of leak devices, against +0.06 and -0.07 mV before. 708 um2
puts them at +0.12 and -0.11 mV. The buffer's phase margin at ff_100C_1v32, code 0, fell from
70.5 to 65.1 deg (signoff sim of the stability bench).

In the whole CI run of a8ccc15, on a machine shared with other simulations, two first
operating points of the stability bench took 25 minutes (ss_m20C_1v14, code 0) and 17 minutes
(ff_m20C_1v14 in signoff/crossings.toml, code 31), against a time-out of 30. Both started from
code 16's nodeset, failed gmin stepping and then ran their transient. Newton and the ramp from
the same nodeset, without gmin stepping, took 2.7 minutes for the first, and that is now the
first try of every bench from a neighbouring nodeset (beicor/bench.py). ``signoff sim`` of the
stability bench then read the same margins (the PTAT and Vbe loops at ss_m20C_1v14 62.7 to
63.1 deg, the Vbe loop at ff_m20C_1v14 55.98 to 56.02 deg), and the settle and psrr benches at ss_m20C_1v14 the
same figures as before the change.
