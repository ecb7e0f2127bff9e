Start-up released before the loop inputs had charged
=====================================================

A start-up that released each line once a unit copy on the line passed a weak NMOS sink left
the reference at a third of its current for more than 100 us at tt. A1's input devices
(60 um x 30 um each) hold about 15 pF on the tap and on a_sense. With a third of the unit
current, nodes a and tap took over 100 us to charge, and while a was still below the tap A1
drove pg the wrong way.

Fix: the start-up now watches node a for pg and node e for pv, and keeps pulling until the
watched node passes an NMOS threshold. The lines are pulled well past their operating points,
the large gates charge from several microamperes, and the loops then take the currents back.
At tt the output is within 1 % about 45 us after the end of a 10 us ramp (the dbg transient of
the function deck at tt, one instance). This needs a and e as core ports, which the
architecture's port list does not have; doc/departures.rst records it.

Later, the start-up went back to a current copy, now against a trip current from
(vdd - Vbe)/R_s at about a third of the working current, because watching node a let go at a
few nanoamperes on slow ramps and at ff, 100 C ("Start-up lost on a slow supply ramp"), and
its gate on node a was leakage that no other device matched. a and e are core ports no more.
The inputs still charge after the release, and what that costs is in "PTAT current overshoots
after the current-trip start-up lets go".
