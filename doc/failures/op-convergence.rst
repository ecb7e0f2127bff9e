Operating points that did not converge
======================================

Three things stood between ngspice and the operating point of the whole reference.

Nodes between off switches in the tap tree have no conductance but junction leakage, and
Newton could not settle them. Every deck now runs with rshunt=1e14, 10 fS from each node to
ground. At code 16, tt, 27 C the output moved by less than 10 uV against a run without it
(build/dbg, one instance, nominal models), while rshunt=1e12 moved it by 0.38 mV and was not
taken.

Newton also failed wherever the reference had to be solved from nothing at an awkward point,
and gmin and source stepping often failed after it. The psrr, noise and stability benches
now end with ngspice's transient operating point on a 10 us supply ramp
(optran 1 1 1 50n 150u 10u), which is how the circuit itself comes up. The settle and startup
decks keep ngspice's default, because their supplies are PWL sources, which the transient
operating point evaluates at time zero, so it returned the unpowered circuit. The trim bench
uses the supply ramp for its per-code operating points but not in its temperature and supply
sweeps, where a sweep point that fell back to the ramp failed. It starts
each DC sweep near 27 C and 1.2 V instead, and sweeps out to -20 C, 100 C, 1.14 V and 1.32 V
from there.

A DC sweep across an abrupt flip of the trim logic did not converge either. Sweeping the codes
in Gray order, with the one changing bit ramped over half a step, ran through, but gave false
solutions: in sample 1 at tt, codes 1, 2 and 5 read 0.4844, 0.4817 and 0.5078 V where fresh
operating points gave 0.4802, 0.4814 and 0.4852 V, in line with their neighbours. The trim
bench now takes one operating point a code, about 2.5 s each.

The operating point can also land on a second solution, in which a start-up pull-down stays
half on and A1 holds against it. At code 16 the stability bench once found it, with 7.2 uA and
vref 2.5 % low. Every deck now prints whether both start-up hold nodes are above 90 % of the
supply, and a figure is only printed from a released operating point. The single-instance
decks (stability, trim) also set those nodes to the supply as a nodeset.

Gmin stepping stalled at ss, -20 C
----------------------------------

In the whole run of the first cut the stability case at ss_m20C_1v14, code 31, never came out
of its operating point and was stopped by a 4-minute limit. Run alone (nominal models,
outside signoff), the same deck was still in gmin stepping after 200 s. Without the nodeset
on the start-up's hold nodes the operating point was found in 49 s, and with gmin stepping
skipped in 36 s. Most of the remaining time went into the 50 ns steps of the transient
operating point. A 9-case matrix (tt, ss and ff at codes 0, 16 and 31, nominal models, PTAT
loop broken) then gave:

.. list-table::
   :header-rows: 1

   * - optran
     - nodeset
     - Result
   * - 1 1 0 200n 150u 10u
     - hold nodes
     - ss code 31 still stalled after 150 s, ss code 16 landed with the start-up half on
   * - 1 1 0 200n 150u 10u
     - none
     - released working state in all 9 cases, 2 to 17 s each
   * - 1 0 0 200n 150u 10u
     - hold nodes
     - released at every case, 6 to 12 s, but ff landed in the low-current state (vref
       0.508 V at every code)

The buffer case at ss, code 16, then stalled in gmin stepping without a nodeset as well
(over 15 minutes inside signoff, over 120 s alone), while Newton followed by the transient of
the supply ramp (optran 1 0 0 200n 150u 10u) found it in 7 s. At tt, on the other hand, the
transient of that ramp failed with "timestep too small" on some decks, and with a 50 ns step
it took 25 to 80 s where gmin stepping had taken 3 s. The command benches (trim, stability)
therefore try a short list of settings in a corner's own order (``beicor/bench.py``): at ss
Newton and the 200 ns ramp first, elsewhere Newton and gmin stepping first, and a case whose
operating point fails is run again on the next one. The psrr, noise and settle decks keep
the setting that served them in the first cut's whole run (optran 1 1 0 50n 150u 10u). The
4-minute limit is gone: a case that does not converge ends on ngspice's own step and
iteration counts.

The trim bench's temperature and supply sweeps went wrong without the nodeset: in 9 of 20
samples at tt the first sweep point landed in a state with vref near 1.1 V. Each sweep now
starts from the search's own operating point at the chosen code, given as a nodeset on every
net of the instance, and all 20 samples at tt gave their figures (``signoff sim
signoff/beicor.toml trim --corner tt_27C_1v20``, 84 s for the 20 samples on 8 cores, with
gmin stepping still on in the search).
