Settle transient stopped on the 1 ms ramp at tt
===============================================

With the current-trip start-up (commit 4d7c689), the settle deck at tt_27C_1v20 stopped with
"Timestep too small; time = 0.000644465, timestep = 1.25e-18: trouble with
xsl.xcore.xq4.xq4_1", which is Q4 of the 1 ms ramp copy in the 0.25 V range, at about 0.77 V of
supply. The operating points of both powered copies were the working state (6.03 uA, vref
0.49802 V and 0.24905 V, 59.8 mV on the PTAT string), and the 10 us cases had read 0.033 %
and 0.038 % 100 us after their ramp before the run stopped. The same deck at ff_100C_1v32 ran
through (0.019 % at worst), and the startup bench's 1 ms ramp at tt, one instance in the
0.50 V range with steps of at most 2 us, ran through as well.

At ss_m20C_1v14 the same deck stopped at 14.7 us in Q1 of the 10 us ramp copy in the 0.50 V
range, before any case had a figure.

One instance in the 0.25 V range on the same 1 ms ramp at tt (the startup bench's case deck
with the range pin low, steps of at most 1 us) runs through. Its start-up lets go of both lines
once, at 640 us and 0.77 V of supply, which is where the settle deck stopped, and it does not
switch back and forth. So the start-up's release edge, a few nanoseconds long, is where the
six-instance transient loses its step, and the cause is numerical rather than a second state.
The settle bench is now a command bench (benches/settle.py) with one deck a case, each a
transient of one instance from the unpowered circuit, and each range's final value from an
operating point of its own, in the working state. A case whose transient fails prints no
figure.

With the dummy collectors' emitters on a_sense and the gradual release, the 1 ms ramp in the
0.25 V range at tt_27C_1v20 still stopped at 641.7 us, at the release (settle bench, commit
c792fbc, schematic), while the same case at 0.5 us steps ran through and read 0.0026 %. A case
whose transient stops with "timestep too small" now runs once more with steps of a quarter of
its own, and says so in its log. The final operating points fall back to the other first
setting (beicor/bench.py) when the first one stops or lands outside the working state, as the
startup bench's did at tt with the passives at bcs.

On the extracted core the startup bench's slowest ramp stopped the same way, at a dummy
collector on node a: the 10 ms ramp at 5.0 ms at tt and 7.4 ms at ss, and the 1 ms ramp at
515 us at ff (whole CI run of commit 2dd32d4). The bench exits with an error when any case
fails, so core_startup had no figure at any corner. Its cases now run once more with a quarter
of their step as well.
