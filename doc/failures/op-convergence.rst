Operating points that did not converge
======================================

Symptom
-------

Operating points of the whole reference took 10 to 300 s each, gmin stepping stalled for
more than 30 minutes in the two-instance psrr, noise and settle decks at ss_m20C_1v14, the
stability bench at tt ran past its 30-minute limit, and the trim bench's sweeps landed in
false states (vref near 0.92 V or 1.05 V at 1.2 V and 27 C). The whole CI run did not finish
in two hours.

Causes
------

Three things, each measured on one instance of the reference at tt, 27 C, code 16, outside
signoff (ngspice 45, the kit's models):

1. **The 140 dummy collectors on node a.** With collector, base and emitter all on node a, a
   single npn13G2 driven by a voltage source did not converge in Newton at all; its three
   junctions sit at exactly zero bias. With the 140 dummies in the core, Newton failed even
   from a nodeset on every net taken from the converged solution. With their emitters on one
   open net (collector and base still on a), one device converges at once, and the whole
   reference converges by Newton from a full nodeset in 2.2 s (3.3 s with the deck's parsing).
   The open emitter moves each unit's leak by under 1 %: 0.585 against 0.580 pA at tt, 27 C,
   and 8.579 against 8.573 pA at ff, 100 C, with node a held at 0.54 V.
2. **Newton from nothing, and gmin stepping.** Without a nodeset, Newton does not converge on
   the whole reference, dynamic and true gmin stepping and source stepping fail after it
   (9 s of the 20 s of a default operating point at tt), and at ss gmin stepping stalled for
   minutes. A plain operating point then fell back on ngspice's transient without a ramp, and
   landed in a false state with 14.4 uA and vref 0.573 V: node e near 1.09 V, A2's input
   pair out of its common-mode range. A transient started from that state with every node
   given as its initial condition went back to the working state (vref 0.49804 V after
   300 us), so the state is a DC solution that the circuit does not hold.
3. **The nodeset on a floating net.** A nodeset on the dummies' open emitter net, which only
   junction leakage holds, made Newton fail again; left out, Newton converges.

A nodeset from one trim code does not carry Newton to another code: the decoder and two
selector switches flip, and Newton failed with or without the decoder's nets in the nodeset.
Gmin stepping from the nodeset converges there in about 7 s, to the value that the supply
ramp gives (0.499442 V at code 17 both ways).

Fix
---

* The dummies' emitters are one open net, ``dum_e`` (spice/core.spice).
* A first operating point is the transient of a 10 us supply ramp from the unpowered circuit,
  300 us long in 200 ns steps (``optran 0 0 0 200n 300u 10u``): no Newton from nothing, no
  gmin stepping. About 15 s for one instance at tt. With 500 ns steps it took 11 s at tt, but
  the trim deck at ss, 27 C did not finish in 200 s. At tt and ss it reaches the working state;
  at ff_100C_1v32 it reaches the low-current state of the first cut's start-up, which is a
  design failure of the start-up (doc/failures/current-trip-startup-op.rst), not of the solver.
* Every later operating point of the same circuit starts Newton from a nodeset on every net of
  the instance but ``dum_e`` (``beicor/bench.py``), then gmin stepping from the nodeset, and the
  ramp's transient last: the stability bench takes one supply ramp per code and range, and its
  eleven loop cases start from those (2 min 12 s for the whole bench at tt, against over 30
  minutes). A trim code other than the nodeset's gets the decoder's levels for that code in its
  nodeset, from the decoder simulated alone, and then converges by Newton (4 to 5 s at tt).
* At ff_100C_1v32 the trim bench's sweeps start at 30 C and 1.32 V from the nodeset taken at
  27 C and 1.2 V. Newton failed there, and the transient fallback from the failed iterate ran
  7 minutes to "timestep too small" in every sample. Gmin stepping from the nodeset solves it,
  and the whole check deck took 54 s (sample 1, ff_100C_1v32).
* The trim bench's temperature and supply sweeps start at 27 C and 1.2 V from the chosen
  code's own operating point as a nodeset and step out from there.
* The startup deck keeps ngspice's default operating point, since its zero-state copy must
  start from nothing in the transient and a transient operating point would power it up.

Supply ramp with the mirror-at-top loop amplifiers
--------------------------------------------------

With the loop amplifiers' mirrors at the top (commit 62d60bb and after), the supply-ramp
transient alone (``optran 0 0 0``) stopped with "timestep too small, trouble with xq1_1" on
all four of the stability bench's base points at tt and at -20 C in the offsets deck at tt,
while a plain transient of the same 10 us ramp settled. With Newton and gmin stepping ahead of
the ramp (``optran 1 1 0 200n 300u 10u``) the working state was found at every corner and
temperature that was run. The offsets deck uses that setting throughout, and the stability
bench tries it first for its base points and falls back on the plain ramp. At ff Newton from
a base point's nodeset failed once the Tian probe was in and the ramp behind it ended in the
low-current state, so the loop decks also allow gmin stepping from the nodeset
(``optran 1 1 0 500n 300u 10u``), which reached the working state. The trim and
leakage benches and the psrr and noise decks still use the plain ramp. They were not run on
this revision, except psrr at tt, which was stopped after 9 minutes in its operating point.

Earlier attempts, kept for the record
-------------------------------------

* ``rshunt=1e14`` (10 fS from each node to ground) stays in every deck; it moved the output by
  under 10 uV, where 1e12 moved it by 0.38 mV.
* DC sweeps across trim codes (Gray order, one bit ramped over half a step) gave false
  solutions at codes 1, 2 and 5 in sample 1 at tt, so the trim bench takes one operating
  point a code.
* Gmin stepping first at tt and the supply ramp first at ss, with retries on the next setting,
  kept each case under a few minutes but left the stability bench past 30 minutes at tt and
  the trim sweeps in false states; the cause was the dummies and the Newton start.
