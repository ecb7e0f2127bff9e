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
     - Folding devices biased in strong inversion with long L
     - Folding devices are half-unit PMOS (4 um x 40 um) on pg
     - A separate fold bias line came up too slowly (doc/failures/fold-bias-line.rst). Their
       share of A1's offset is about 0.06 mV sigma
   * - Summer
     - Two pg units and one pv unit into R_ref
     - Two pg units and two pv units into R_ref, with e fed by two pv units
     - The Vbe current is split over two units, so each pv unit carries half of it. The sum is
       the same
   * - Curvature cell
     - I_NL enters the sum through the pv sources, R_NL from e to q4, Q4 16 units
     - I_NL leaves the sum. R_NL (26 units) hangs from its own node e_nl, which a third
       amplifier A3 (a copy of A2) holds at Vbe3 with eight small PMOS units on the line pn.
       The summer copies one of those units into an NMOS mirror that sinks from R_ref. Q4 has
       27 units (p = 3.375)
     - The fit on the pair's real dVbe gives R2/R_NL = -0.219 (doc/curvature.rst), and the
       architecture asks for I_NL out of the sum when the ratio is negative. R_NL is eight
       times smaller than the ratio and the copy one unit in eight, to save resistor area. p
       is raised by 1.5 so that R_NL's current keeps one direction from -20 to 100 C
   * - Core and summer ports
     - core (... pg pv pcas q4 top mid), summer (vdd vss pg pv pcas ...)
     - pn follows pv in both
     - The I_NL line runs from the core to the summer
   * - Buffer output stage
     - Biased from a copy of the output current (finding R1)
     - Biased from four pg units and five pv units, about 1.7 uA at tt
     - Not built yet; the pv share tracks 1/R like the output current, but the copy itself is
       still to come. It stays on the pending list
   * - Dummy collectors on node a
     - 140 units with collector, base and emitter on node a
     - Collector and base on node a, the 140 emitters on one open net (dum_e)
     - With all three terminals on one net, ngspice's Newton did not converge on even one
       npn13G2, and with 140 of them no operating point of the whole reference converged by
       Newton. The open emitter changes each unit's leak into node a by under 1 % (0.585
       against 0.580 pA at tt, 27 C and 8.579 against 8.573 pA at ff, 100 C, node a at 0.54 V),
       so the balance with Q2's collectors holds (doc/failures/op-convergence.rst)
