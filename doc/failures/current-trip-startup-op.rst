Operating points with the current-trip start-up
===============================================

The start-up that releases pg and pv once a PMOS copy of each line's current passes
(vdd - Vbe)/R_s was first built on its own line and started the core at every corner and ramp
of its own bench. Merged with the rest, the benches that start from an operating point broke
down: at tt the trim bench's first operating point failed in all 20 samples ("Transient op
failed, timestep too small" on the ramp's transient in 200 ns steps), the psrr deck at
ff_100C_1v32 ran 9 minutes and failed, and a stability case at ss_m20C_1v14 took over 7
minutes after the Tian probe's reset. The merge was taken out again.

Cause
-----

Two things. Newton from nothing and gmin stepping do not converge on the whole reference
(see "Operating points that did not converge"), which the benches now avoid by taking a first
operating point from a supply ramp and later ones from a full nodeset. And the ramp's
transient, in 200 ns steps, cannot follow the start-up's release: the detector's inverters
switch the pull-downs off within a few nanoseconds. On the ramp operating points, the start-up
deck's final state at ff_100C_1v32 (one instance, ``optran 0 0 0 200n 300u 10u``) still
stopped with "Transient op failed, timestep too small" in Q1 at codes 0, 16 and 31, while a
plain transient of the same 10 us ramp ran through and reached the working state (73.3 mV on
the PTAT string). The start-up alone, with its lines pulled up through 1 Mohm and no line
capacitance, failed in the same way, and ran through with 30 pF on each line.

Fix
---

The ramp's transient takes 50 ns steps (``bench.POWER_UP`` and the ramp lines of the settle,
psrr and noise decks). The same deck then finds the working state at ff_100C_1v32 in about
75 s (10.09 uA, vref 0.48672 V, 73.33 mV on the string). The 200 ns ramp with a 30 us supply
ramp did not finish within 3 minutes and was stopped.

On this port (commit 431661e) the startup bench finds the released working state at codes 0,
16 and 31 at tt_27C_1v20 and ff_100C_1v32, and the function bench at ff_100C_1v32 reads
-2.95 % and -2.65 % with 73.3 mV on the string, where the first cut's start-up rested in the
low-current state (-6.0 % and +112 %).
