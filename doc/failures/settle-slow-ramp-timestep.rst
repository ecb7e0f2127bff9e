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
Two ways out are still to be tried: slower edges on the hold nodes (a small capacitor or
longer inverter devices), or one deck a case as the startup bench has.

Note also that when the transient stops, the deck still prints ``error_pct`` for the 1 ms cases,
with the value left over from the last 10 us case, because a failed ``meas`` keeps no value and
``worst`` is not reset. signoff discards such a run on the ngspice error, but the deck should
print nothing for a case whose measures failed.
