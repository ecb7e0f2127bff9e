Start-up lost on a slow supply ramp
===================================

In the startup bench at tt (10 ms ramp), the reference did not start: 200 us after the ramp
the PTAT string still carried 0.8 mV against 59.8 mV. From the zero-current state it took
88.7 us and after the 1 us ramp 55.7 us, both over the 50 us limit.

Cause: the start-up releases pg once node a passes the threshold of an lv NMOS, about
0.25 V at tt. On a slow ramp the pull-down acts while the supply is still low, node a creeps
past that threshold with Q1 at a few nanoamperes, and the start-up lets go. At that current
A1's tail has almost nothing, so the loop cannot pull itself up, and the core rests in a
low-current state.

Fix: the start-up now releases each line on a PMOS copy of its current against
(vdd - Vbe)/R_s, and takes hold of the line again whenever the copy falls below that trip, so
there is no latch that a slow ramp can set early. On the 1 ms and 10 ms ramps the PTAT string
is within 1 % of its final value when the ramp ends at tt_27C_1v20 and ff_100C_1v32 (startup
bench, commit 431661e).
