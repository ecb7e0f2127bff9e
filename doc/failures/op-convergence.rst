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

* The dummies' emitters are one open net, ``dum_e`` (spice/core.spice,
  doc/failures/dummy-emitter-net.rst).
* A first operating point is the transient of a 10 us supply ramp from the unpowered circuit,
  300 us long in 50 ns steps (``RAMP`` in beicor/bench.py), whose last point ngspice takes as
  the operating point. At a hot corner and at the ff process it is Newton and gmin stepping
  from nothing, with the same ramp behind them (``NEWTON_FIRST``), and a deck that lands
  outside the working state tries the other. The benches check the state they land in (core
  current, vref, the start-up's released node and the PTAT string). With the first cut's
  start-up and amplifiers, the ramp alone found the working state at tt and ss in 11 to 15 s,
  and gmin stepping stalled at ss. With the current-trip start-up and the mirror-at-top
  amplifiers, the ramp alone stopped with "timestep too small" at ff_100C_1v32 (psrr deck,
  startup bench's final state), while Newton from nothing converged there (psrr at ff, 25 s).
  With 200 ns steps the ramp stopped at ff and at tt.
* Every later operating point of the same circuit starts Newton from a nodeset on every net of
  the instance but ``dum_e`` (``FROM_NODESET``), then gmin stepping from the nodeset, and the
  ramp's transient last: the stability bench takes one base point per code and range, and its
  eleven loop cases start from those (2 min 12 s for the whole bench at tt with the first
  cut's amplifiers, against over 30 minutes). A trim code other than the nodeset's gets the
  decoder's levels for that code in its nodeset, from the decoder simulated alone, and then
  converges by Newton (4 to 5 s at tt).
* At ff_100C_1v32 the trim bench's sweeps started at 30 C and 1.32 V from the nodeset taken at
  27 C and 1.2 V. Newton failed there, and the transient fallback from the failed iterate ran
  7 minutes to "timestep too small" in every sample. The supply sweeps now start from the
  search's own solution at 1.2 V and step to the corner's supply in 20 mV steps, and the
  temperature sweeps start from that last point.
* The startup and settle benches run one deck a case, each a transient from the unpowered
  circuit (``uic``) with no transient operating point in front of it: with an optran setting
  in the deck, ngspice runs the operating-point transient before a later ``tran`` too, which
  powered up the copies that had to start from nothing. The six-instance settle deck also
  stopped with "timestep too small" at the start-up's release, while one instance a deck ran
  through.

* On the extracted core the ramp alone stopped with "timestep too small" at a dummy collector
  on node a in the trim bench's first operating point, in 4 of 8 samples at tt and 1 of 4 at
  ss, and each failure cost 80 to 660 s before the fallback. Newton first, with the same ramp
  behind it, reached the working state in all 12, so ``FIRST_OP`` is ``NEWTON_FIRST`` at every
  corner now and the ramp alone is the fallback. The trim bench runs that ramp to 150 us only
  and finishes with Newton from its nodeset (35 s and 2.6 s against 64 s for the 300 us ramp
  in sample 2 at tt, outputs 4 uV apart).
* ngspice's cost of an iteration grows with the number of nodesets. The extracted core has
  1641 nets under the instance, most of them the HBTs' and resistors' own substrate and
  thermal nodes and the joints of the resistor strings, and Newton from all of them took
  32 iterations and 3.7 s of loading. The nodeset now holds the 203 named nets
  (``held`` in beicor/bench.py): the same 32 iterations in 0.9 s, so a search point takes
  2 to 3 s where it took 5 s.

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
