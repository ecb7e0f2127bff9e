Gate current of the start-up's line copies
==========================================

The first cut's current-trip start-up watched each gate line through a PMOS copy of
0.5 um x 17 um. Ported as it was, the released start-up put 58 pA into pg and 43 pA into pv at
ff_100C_1v32, against the 50 pA that the pull-downs may leave on a line (startup bench, trip
deck with the start-up alone on the working line voltages, before commit 431661e). With the
copy's gate moved off the line, pg saw 5 pA, so 53 pA was the copy's gate current, about
6 pA per um2 at 0.49 V of gate drive. Moving the pull-down off the line instead left 53 pA.

Fix: each copy is now 0.3 um x 10 um, the same W/L in 3 um2. The startup bench then reads
22.9 pA into pg and 17.8 pA into pv at ff_100C_1v32, 4.2 and 5.2 pA at tt_27C_1v20 (commit
431661e). The trip current moved from 0.41 to 0.36 of the working PTAT current at ff, code 16.
