Transients stalled in the bipolar thermal node
==============================================

With the kit's default selft=1, every npn13G2 carries a thermal node. The function, settle
and startup transients stopped with "timestep too small" in one of Q1, Q3 or Q4 within a
few microseconds of the supply ramp, while the core currents were still near zero, and small
unrelated edits moved the failure from one device to another. The operating point also met
"the temperature limiting function received NaN" at every cold start.

Fix: every npn13G2 instance has selft=0. A unit carries at most a few hundred nanoamperes at
about 0.6 V, so it dissipates under 0.1 uW and would heat by well under a millikelvin. The
function bench at tt gave the same output with and without it (-0.169 % in the 0.50 V range),
and with it the transient ran through.

The drawn core met the same trap again. Magic's netlist names every npn13G2 with its geometry
only, so the extracted units ran with the kit's self-heating on. In the first whole run on the
extracted core (commit f1df4c7), the function deck at tt_27C_1v20 stopped at 10.2 us with "the
temperature limiting function received NaN" and "timestep too small" in a dummy collector, and
both outputs read -100 %. beicor/reduce.py, which writes the netlist that the benches
simulate, now gives every npn13G2 selft=0 as the schematic does.
