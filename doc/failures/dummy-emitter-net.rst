Open emitter net of the dummy collectors
========================================

The 140 dummy collectors on node a have their emitters on one net of their own, ``dum_e``,
which nothing but junction leakage holds. Transients stopped with "timestep too small" in Q1
(``xq1_1``) at points where nothing in the circuit moved fast:

* the settle bench at ss_m20C_1v14, 10 us ramp in the 0.25 V range, at 14.4 us, with the
  start-up still holding the lines, node a at 9 mV and the core nearly off;
* the same bench's 1 ms ramp in the 0.50 V range at 832 us, at about 0.95 V of supply;
* the trim bench's supply-ramp operating point at ff_100C_1v32 (sample 1 of the whole run of
  a4c3b1a, where 15 of the 20 samples took the fallback, one to two minutes more each);
* the function deck at tt under the planted range-select fault, at 11.3 us, so the fault
  gave no figure instead of a failing one.

Maximum steps of 0.1, 0.2 and 0.5 us moved the failures around without removing them, and
gmin=1e-11 removed them but moved the 0.25 V output by 0.2 %. A 1 Gohm resistor from
``dum_e`` to node a in a copy of the 1 ms case let it run through, which placed the cause.

Attempts
--------

The dummies' emitters went to a_sense, A1's input behind the matched switch, which sits at node
a's voltage and carries no current, so the dummies passed none and each collector kept its
substrate junction on node a. The settle bench at ss_m20C_1v14 then read 0.22 to 0.89 % with
every case (commit de3e018). Emitters on bot ran through as well but put about 60 mV across
each dummy's base and emitter, 0.70 pA a unit (98 pA in all) from a to bot at ff, 100 C,
against 8.65 pA of substrate leak a unit.

With the emitters on a_sense, Newton and gmin stepping from nothing failed at ff_100C_1v32,
and the trim bench's first operating point took 352 s (8 s with the open net). The bases on
a_sense as well brought it to 129 s but stopped the supply-ramp transient in Q1 at tt and ss.
Worse, Newton from the nodeset of a neighbouring code failed too, and each of the trim
search's points then took three to four minutes through gmin stepping and the transient
(trim bench on the extracted core at tt, commit dfc47cc), against 4 to 5 s with the open net,
which put 61 trim runs out of CI's reach. The emitters are back on their open net, left out
of every nodeset (``FLOATING`` in beicor/bench.py).

What stays
----------

The start-up's hold nodes rise through a longer pull-up (0.5 um x 4 um) into a 75 fF MIM
each, so the pull-downs let go of pg and pv gradually instead of within nanoseconds. That let
the faulty copy's function deck run through at tt and fail as it should (-8.19 % in the
0.50 V range). A 0.5 um x 20 um pull-up was tried first, and at ss_m20C_1v14 it lost against
the second inverter's NMOS in the startup bench's trip deck, which then read the line as held
from its first point.

A transient that still stops is run again: a settle case with a quarter of its step, a final
operating point with the other first setting (doc/failures/settle-slow-ramp-timestep.rst).
An ``abstol`` of 1e-15 also let the 10 us case at ss run through with the open emitter net,
but it made every deck about 3.4 times slower (function deck at tt: 194 s against 57 s), so
the decks keep the default.
