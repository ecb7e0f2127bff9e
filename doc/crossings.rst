Crossings
=========

The locked corners pair slow process with cold and low supply, and fast process with hot and
high supply. The crossings below take the combinations that those corners leave out, and tt
with every passive at its worst-case and best-case model. Each block's shortest benches ran
once at each crossing on the schematic (the core as a schematic, nominal models, no mismatch):

``signoff sim benches/outside_ci.toml function startup leakage --corner ss_100C_1v14,ff_m20C_1v14,ff_100C_1v14,tt_27C_1v20_passives_wcs,tt_27C_1v20_passives_bcs -j 2``

on commit de3e018 (the design of this revision, before the final operating points of the
startup and leakage benches had their fallback), 38 minutes in all. The function deck reads
the output error in both ranges and the supply current with the 1 Mohm load. The startup bench
reads the time for the PTAT string to come within 1 % of its final value from the
zero-current state and the 1 us and 10 us supply ramps (the 1 ms and 10 ms ramps settled before
they ended everywhere), and the trip current over the working PTAT unit current at codes 0, 16
and 31 for pg and at code 16 for pv. The leakage bench reads the largest unmatched share of a
core node's current and node a against node bot.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Output error
     - Supply
     - PTAT settling
     - Trip ratio pg (pv)
     - Leakage
   * - ss, 100 C, 1.14 V
     - +0.53, +0.56 %
     - 7.71 uA
     - 43.9 to 48.2 us
     - 0.34 to 0.40 (0.47)
     - a minus bot 3.8 pA (0.0016 %); q4 -0.051 %
   * - ff, -20 C, 1.14 V
     - +0.37, +0.38 %
     - 9.55 uA
     - 57.7 to 59.8 us
     - 0.22 to 0.27 (0.15)
     - a minus bot 15.1 pA (0.0076 %); e_nl -0.043 %, top 0.038 %
   * - ff, 100 C, 1.14 V
     - +0.37, +0.41 %
     - 12.86 uA
     - 34.5 to 41.8 us
     - 0.25 to 0.30 (0.36)
     - a minus bot 21.2 pA (0.0053 %); top 0.054 %, e_nl 0.048 %
   * - tt, 27 C, passives wcs
     - +0.47, +0.48 %
     - 6.44 uA
     - 69.6 to 72.1 us
     - 0.32 to 0.39 (0.29)
     - a minus bot 2.6 pA (0.0016 %); top 0.025 %
   * - tt, 27 C, passives bcs
     - +0.38, +0.40 %
     - 10.62 uA
     - no figure
     - no figure
     - no figure

Every crossing meets the output rows (function_corners, at most 4 %), and at 27 C and 1.2 V
the supply row (at most 10 uA) is met with the worst-case passives. The others are outside
that row's corner, and the best-case passives draw 10.62 uA at tt.

What the crossings found:

* With the passives at bcs, the startup and leakage benches' first operating point (the
  supply-ramp transient) stopped with "timestep too small" in Q1, so neither gave a figure.
  The final operating points of the startup and settle benches now try the other setting
  when the first one stops (beicor/bench.py, doc/failures/settle-slow-ramp-timestep.rst). The
  leakage bench has no such fallback yet, and the crossing was not run again.
* At ff, -20 C and 1.14 V the trip falls to 0.22 to 0.27 of the working PTAT current on pg and
  0.15 on pv, under the 0.33 to 0.44 that the locked corners give. The trip reference is
  (vdd - Vbe)/R_s, which is lowest with a low supply and a cold Vbe, but its share of the
  ratio was not measured. The start-up still releases into the working state there, and the
  output is met.
* The PTAT settling misses core_startup's 50 us at ff, -20 C (59.8 us) and with the passives
  at wcs (72.1 us), as at the locked corners tt and ss (signoff/pending).
* At ss and ff, 100 C the leak of node a and node bot is 0.30 to 0.54 % of the PTAT current
  each, and the two cancel to 0.002 to 0.005 % (3.8 to 21.2 pA), inside the 0.03 % budget.
  The largest unmatched shares are top at 0.054 % and e_nl at 0.048 % at ff, 100 C, 1.14 V,
  over that budget, and q4 at -0.051 % at ss, 100 C.

Two rows of the specification sit at crossings that this run did not take: the settling after a
10 us ramp to 1.32 V, hot at slow and typical MOS, and the Vbe loop's margin fast and cold.
Both are rows of signoff/crossings.toml, which CI runs on the extracted core; the datasheet
gives their figures, and the failure note "Vbe loop at the crossings" what failed there first
and how A2 was changed.
