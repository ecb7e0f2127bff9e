PTAT current overshoots after the current-trip start-up lets go
================================================================

Symptom
-------

With the start-up that releases on a copy of the line current, the core starts at every
corner and ramp, but at tt_27C_1v20 the PTAT current of the fast cases needs about 62 us after
the ramp to stay within 1 %, against the 50 us of core_startup. The slow ramps (1 ms and
10 ms) are settled when the ramp ends.

What happens
------------

Figures from the startup bench's zero-current deck (10 ns supply step, one instance, code 16)
at tt_27C_1v20 on commit 431661e, with more nets saved:

.. list-table::
   :header-rows: 1

   * - Time
     - What the circuit does
   * - 0 to 3 us
     - The pull-downs bring pg from 1.2 V to 0.72 V. pcas, which the summer's weak diode sets,
       is still above 0.9 V, so the cascodes carry almost nothing.
   * - 3 us
     - The pg detector lets go with pg at 0.721 V, about 10 mV above its final 0.710 V.
   * - 4 to 14 us
     - Node a charges at about 60 mV/us. The tap follows it through R1 and A1's input gate
       about 0.1 V behind, so A1 sees a large error and pulls pg down all the while.
   * - 20 us
     - pg reaches 0.684 V and the PTAT string 77.0 mV against 59.8 mV, 29 % high.
   * - 20 to 64 us
     - The PTAT loop takes the current back with a time constant of about 12 us, and the string
       stays within 1 % from 63.8 us on.

So the time is spent in A1 winding up while its inputs charge, and in the loop's own recovery,
not in the start-up. Changes to the start-up move the figure little:

.. list-table::
   :header-rows: 1

   * - Start-up
     - Release (time, pg)
     - Peak of the PTAT string
     - Within 1 %
   * - Detector nodes with 7 um x 7 um MIM (committed)
     - 2.7 us, 0.721 V
     - 77.0 mV at 20.4 us
     - 63.8 us
   * - Without the detector capacitors
     - 1.2 us, 0.825 V, then pulled again at 8 us
     - approached from below
     - 80.6 us
   * - 14 um x 14 um MIM
     - 4.6 us, 0.653 V
     - 123.4 mV at 12.8 us
     - 64.3 us
   * - Committed, and pcas pulled down with pg
     - 2.7 us, 0.716 V
     - 75.9 mV at 19.2 us
     - 62.2 us

Without the capacitors the detector lets go before its reference current has risen (the 20
Mohm string charges the reference node in a few microseconds), and the core then creeps up at
a third of its current. A deeper pull charges the inputs sooner but leaves a larger error for
the loop to remove.

Fix
---

Not found in the start-up. The overshoot comes from A1's windup during the charge of node a
and the tap, and the tail from the PTAT loop's closed-loop time constant, so the remedy lies in
the core (for example less lag between node a and the tap while they charge, or a faster
PTAT loop). core_startup stays on signoff/pending with the figures of the startup bench.

A later measurement found that much of the wind-up was A1's own mirror line, which starts at
vdd and comes down only as A1's bias does. Tying that line to pg until the start-up
releases takes that part away, and "PTAT loop start-up time" records it with the reason it
is not in the netlist yet.
