Departures from the architecture
================================

The first cut on transistors follows the architecture's numbers, with the departures below.

.. list-table::
   :header-rows: 1

   * - Block
     - Architecture
     - First cut
     - Reason
   * - Loop amplifiers
     - Folding devices biased in strong inversion with long L, NMOS mirror under the cascodes
     - The folding sources are the mirror, with their gate line closed through the d-side
       cascode onto a cascoded NMOS sink, and PMOS leak devices on that line in A1 and A2. A1's
       sinks carry 1.5 unit currents so that the PTAT loop recovers quickly after a slow supply
       ramp. A3 is A2 with small mirror sources, a 1000 um2 input pair and no leak devices,
       adaptive bias or wake switch
     - The PMOS gates on pg and pv leak nA at ff, 100 C, and this arrangement cancels that
       current in the amplifier (failure note "Gate leakage on the gate lines limits the loop
       gain"). The mirror line is local to each amplifier and comes down with the core current
   * - A2 and A3 bias
     - PTAT tail
     - Tail and sinks from half a pv unit. A2's tail about 40 nA and A3's about 80 nA at tt
     - A2's mirror line must follow the pv units over temperature for the leak match to hold,
       and A2's small tail keeps the Vbe loop's crossover below node e's pole
   * - A2's large signal
     - Not given
     - A replica pair adds twice the excess of one side over twice the other to A2's tail, and
       a PMOS switch holds A2's mirror line at pv until the start-up has released both lines
     - After a 10 us ramp hot and at 1.32 V, A2 slewed pv at 1 mV/us from a mirror line left at
       vdd, and the output settled far too late (failure note "Vbe loop at the crossings")
   * - Loop compensation
     - At the gate lines, by the matched PMOS devices on them
     - The same, plus 22 pF of cap_cmim on each line inside A1 and A2, and eight 5.4 pF
       capacitors in all on pv
     - Moving the folding sources off pg and pv took their capacitance off the lines
   * - Core loops' DC gain
     - At least 60 dB
     - 44 to 46 dB at tt, 42 to 52 dB at ss and 18 to 36 dB at ff
     - The gate leak on pg and pv acts as a conductance that bounds a single-stage amplifier's
       gain, and two-stage amplifiers tried in this revision failed (failure note "Gate
       leakage on the gate lines limits the loop gain"). It stays on signoff/pending
   * - Summer
     - Two pg units and one pv unit into R_ref
     - Two pg units and two pv units into R_ref, with e fed by two pv units
     - The Vbe current is split over two units, so each pv unit carries half of it. The sum is
       the same
   * - Curvature cell
     - I_NL enters the sum through the pv sources, R_NL from e to q4, Q4 16 units
     - I_NL leaves the sum. R_NL (26 units) hangs from its own node e_nl, which a third
       amplifier A3 (A2 without its leak devices) holds at Vbe3 with eight small PMOS units on
       the line pn. The summer copies one of those units into an NMOS mirror that sinks from
       R_ref. Q4 has 27 units (p = 3.375)
     - The fit on the pair's real dVbe gives R2/R_NL = -0.219 (doc/curvature.rst), and the
       architecture asks for I_NL out of the sum when the ratio is negative. R_NL is eight
       times smaller than the ratio and the copy one unit in eight, to save resistor area. p
       is raised by 1.5 so that R_NL's current keeps one direction from -20 to 100 C
   * - Core and summer ports
     - core (... pg pv pcas q4 top mid), summer (vdd vss pg pv pcas ...)
     - pn follows pv in both, and the core and the start-up share released
     - The I_NL line runs from the core to the summer, and the start-up's release drives A2's
       wake switch
   * - Buffer output stage
     - Biased from a copy of the output current (finding R1)
     - Five pg and five pv copies of 2 um x 10 um, about 2.5 times the output current
     - Short copies keep the buffer's gate area on pg and pv small; their ratio to the core
       units needs no precision
   * - Buffer first stage
     - Tail from pg
     - Tail from one small pg copy and one small pv copy; load mirror of 5 um x 200 um NMOS
       drawn as twenty 5 um x 10 um segments; leak devices on the mirror node
     - The tail then tracks the output stage's current, and the segmented load shares the
       output device's threshold, so the output stage sits at the mirror's voltage from -20
       to 100 C. The leak devices return the load's gate current to the mirror node
   * - Dummy collectors on node a
     - 140 units with collector, base and emitter on node a
     - Collector and base on node a, the 140 emitters on one open net (dum_e)
     - With all three terminals on one net, ngspice's Newton did not converge on even one
       npn13G2, and with 140 of them no operating point of the whole reference converged by
       Newton. The open emitter changes each unit's leak into node a by under 1 % (0.585
       against 0.580 pA at tt, 27 C and 8.579 against 8.573 pA at ff, 100 C, node a at 0.54 V),
       so the balance with Q2's collectors holds (doc/failures/op-convergence.rst). Emitters
       on a_sense or on bot were tried and taken back (doc/failures/dummy-emitter-net.rst)
