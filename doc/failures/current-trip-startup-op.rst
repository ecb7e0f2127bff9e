Operating points with the current-trip start-up
===============================================

The start-up that releases pg and pv once a PMOS copy of the PTAT current passes
(vdd - Vbe)/R_s was built on its own branch (``startup``) and started the core at every corner
and ramp of its own bench. With it, the function transient at ff_100C_1v32 reached the working
state in both ranges for the first time (-2.95 % and -2.66 % at code 16, together with the
one-hot selector; ``signoff sim signoff/beicor.toml function --corner ff_100C_1v32``).

Merged with the rest, the benches that start from an operating point broke down. At tt the
trim bench's first operating point failed in all 20 samples ("Transient op failed, timestep
too small" on the 200 ns ramp), and a 50 ns ramp found it in 27 s instead of 3 s. The psrr
deck at ff_100C_1v32 ran 9 minutes and then failed, and a stability case at ss_m20C_1v14
found its first operating point in 49 s but stayed in the second one, after the Tian probe's
reset, for over 7 minutes. A single instance on the kit's plain models solved in 11 to 19 s,
so the extra states of the start-up's logic and the trip comparator during the supply ramp
are the likely cause. It was not found within this revision.

The merge was therefore taken out again, and the first cut's start-up stays, with its known
faults (doc/failures/startup-slow-ramp.rst, core_startup and the ff rows on signoff/pending).
The branch keeps the block and its bench. Before it comes back, every bench's operating point
must solve on it at the three corners in seconds, for example by giving the comparator's
logic a defined state at every supply, or by taking the benches' operating points from a
transient that ends in the working state.
