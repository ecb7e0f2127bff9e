Open emitter net of the dummy collectors
========================================

The 140 dummy collectors on node a had their emitters on one net of their own, ``dum_e``,
which nothing but junction leakage held. Transients stopped with "timestep too small" in Q1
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

Fix
---

The dummies' emitters are on a_sense, A1's input behind the matched switch, which sits at
node a's voltage and carries no current, so the dummies pass none. Emitters on bot ran through
as well but put about 60 mV across each dummy's base and emitter, 0.70 pA a unit (98 pA in
all) from a to bot at ff, 100 C, against 8.65 pA of substrate leak a unit.

The start-up's hold nodes now rise through a longer pull-up (0.5 um x 4 um) into a 75 fF MIM
each, so the pull-downs let go of pg and pv gradually instead of within nanoseconds. A
0.5 um x 20 um pull-up was tried first, and at ss_m20C_1v14 it lost against the second
inverter's NMOS in the startup bench's trip deck, which then read the line as held from its
first point. That
alone let the faulty copy's function deck run through at tt and fail as it should (-8.19 %
in the 0.50 V range).

An ``abstol`` of 1e-15 also let the 10 us case at ss run through with the open emitter net,
but it made every deck about 3.4 times slower (function deck at tt: 194 s against 57 s), so
the decks keep the default.

With both changes the settle bench at ss_m20C_1v14 reads 0.22 to 0.89 % (the 10 us ramp in
the 0.25 V range is the worst), every case with a figure.
