Verilog-A model
===============

``model/beicor.va`` describes BEICOR at its pins: the output against temperature, range, trim
code and supply. It is written as the sum that the circuit makes, three currents into R_ref
and a unity-gain buffer, so that each parameter is a quantity of the design or of a block that
can be measured on its own. OpenVAF compiles it for ngspice, and the model bench compares it
with the transistors at every run.

Equations
---------

The model computes the current of each leg from the junction voltages, the resistors and the
amplifiers' input offsets, all at the circuit's temperature T (dT = T - 300.15 K):

.. code-block:: text

   R1(code) = r1_base + (31 - code) r1_segment
   dVbe     = VT ln 8 (pair0 + pair1 dT + pair2 dT^2)
   I_P      = (dVbe + A1(T)) / R1(code)
   Vbe3     = vg0 - (vg0 - vbe3_ref) T / t_ref - (eta - 1) VT ln(T / t_ref) + VT ln(R1(code_ref) / R1(code))
   I_V      = (Vbe3 - A2(T)) / r2
   I_NL     = (VT ln(p I_P / I_C4) - A3(T)) / r_nl,   I_C4 = feed_p I_P + feed_v I_V + I_NL
   top      = r_ref (m_p I_P + m_v I_V - I_NL / n_copy + I_in(T)) (1 + line (V(vdd) - vdd_ref))
   sense    = top in the 0.50 V range, k_low top in the 0.25 V range
   vref     = sense + offset(T), through one pole at f_bw and r_out

A1, A2, A3, the buffer's offset and its input current I_in are each c0 + c1 dT + c2 dT^2. The
equation for I_NL is implicit, because Q4 carries the current of R_NL as well as its feed, and
the model solves it by ten fixed-point steps (R_NL's current is a few percent of Q4's, so three
would do). The range and the code are read from the pins against half of vdd.

Every resistor is rhigh, so only ratios of resistors enter the output, and their common
temperature coefficient cancels. It does not cancel in Vbe3, because Q3 runs on one PTAT unit,
dVbe/R1(T), and R1 falls with temperature. The model therefore fits Vbe3 at Q3's real bias in
the core, so that eta is the effective one with the resistor's coefficient in it, and moves
Vbe3 by VT ln(R1(code_ref)/R1(code)) when the code changes Q3's bias. The same fit in the ratio
script (doc/curvature.rst) set R2/R_NL, so the model and the design rest on one description of
the curvature.

The buffer's input current is the gate current of its PMOS input pair (about 0.2 nA at tt,
27 C). It flows through the range gate into the selected tap and from there through the lower
part of R_ref, so in either range it adds to the sum. Left out, it put the model 0.11 to 0.14 mV
low at tt.

Pins and parameters
-------------------

The pins are those of the top, ``spice/beicor.spice``:

.. list-table::
   :header-rows: 1

   * - Pin
     - Model
   * - vdd, vss
     - Supply, read for the line term and as the reference of every pin. No supply current.
   * - vref
     - Output through r_out
   * - range_high
     - Above vdd/2 selects 0.50 V
   * - trim4 .. trim0
     - Binary trim code, each bit above vdd/2 counts

Every parameter is a module parameter. The defaults are the design's structure and the
devices' values at tt_27C_1v20 from the model bench (commit 6bc8da3).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Default
     - Taken from
   * - r_ref, k_low
     - R_ref and the share of it below the midpoint tap
     - 565.70 kohm, 0.5
     - Design: 22 units
   * - r2
     - R2
     - 1163.67 kohm
     - Design: 45 units and a trim piece
   * - r_nl
     - R_NL
     - 668.55 kohm
     - Design: 26 units
   * - r1_base, r1_segment
     - R1 below tap 31, and one segment
     - 251.06 kohm, 1.630 kohm
     - Design: 9 units and a trim piece, segment shape
   * - m_p, m_v, feed_p, feed_v
     - PTAT and Vbe units into R_ref and into Q4, against the units that set I_P and I_V
     - 2, 1, 1, 0.5
     - Summer and core schematics
   * - n_copy
     - I_NL units in the core for the one copied out of R_ref
     - 8
     - Summer and core schematics
   * - p
     - Q4 units over Q3 units
     - 3.375
     - Design: 27 and 8
   * - vg0, eta, vbe3_ref, t_ref, code_ref
     - Vbe3 at Q3's bias, at the reference code
     - 1.00416 V, 2.6419, 567.68 mV, 300.15 K, 16
     - Core, V(c3)
   * - pair0, pair1, pair2
     - dVbe of one Q1 unit and one Q2 unit over VT ln 8
     - 1.02379, 1.69e-4/K, 1.71e-8/K2
     - Core, V(a) - V(bot)
   * - a1_o*, a2_o*, a3_o*
     - Input offsets of A1 (tap against a, the selector switch in it), A2 (c3 against e) and A3
       (c3 against e_nl)
     - 31, -27 and -184 uV at 27 C
     - Core
   * - line, vdd_ref
     - Relative change of the output per volt of supply, and the supply of the fit
     - -0.44 ppm/mV, 1.2 V
     - Core, V(top) from 1.14 to 1.32 V
   * - buffer_high_o*, buffer_low_o*
     - Buffer offset without load, at a 0.50 V and a 0.25 V input
     - 57 and 52 uV at 27 C
     - Buffer
   * - buffer_high_i*, buffer_low_i*
     - Current out of the buffer's input
     - 212 and 215 pA at 27 C
     - Buffer
   * - r_out, f_bw
     - Output resistance and closed-loop bandwidth
     - 118 ohm, 33.0 kHz
     - Buffer

Where the parameters come from
------------------------------

The model bench (``benches/model.py``, row model_agreement) extracts every parameter at the
run's corner. None of them is read from vref, V(top) or V(sense) over temperature, the curves that
the model is compared with. It separates the structure of the design from the behaviour of the
devices, so that a slip in a circuit moves the transistors and not the model:

* The structure is the design's. The unit counts, shapes and p come from
  ``spice/resistors.py`` run afresh (its characterisation at typical and the ratio fit, which
  reproduce ``spice/resistors.spice``), and the mirror units from ``spice/summer.spice`` and
  ``spice/core.spice``. Each rhigh shape (unit, segment and the two trim pieces) is simulated
  alone at the corner, because rhigh's head resistance does not follow the res corner and the
  segments are wider than a unit.
* The core is simulated inside the whole reference at code 16 and read at its own nodes: Vbe3,
  dVbe and the three offsets from -20 to 100 C in 10 C steps, and V(top) from 1.14 to 1.32 V at
  27 C for the line term. It cannot run alone, and its loop amplifiers balance the gate leakage
  of every PMOS on pg and pv, the buffer's included. With the buffer left out, A2's offset moved
  from -26 to -224 uV at 27 C (doc/failures/model-core-without-buffer.rst).
* The buffer is simulated alone, its gate lines held at the core's pg and pv at each
  temperature, loaded by 1 Mohm and 10 pF: offset and input current at 0.50 V and 0.25 V
  inputs, output resistance from a 1 uA step of load, and the -3 dB frequency of an AC run. The
  offset is taken back to no load, since the model drops its own load current across r_out.

The trim code of each range comes from the trim search of the trim bench on the transistors of
the same run, at 27 C and 1.2 V.

What the model leaves out
-------------------------

Split on the schematic with the terms bench (``make terms CODE=16 CORNER=tt_27C_1v20``, commit
6bc8da3), the terms that the model does not carry amount to the following at the output in the
0.50 V range, at -20, 27 and 100 C:

.. list-table::
   :header-rows: 1

   * - Term
     - Output (uV)
     - Cause
   * - pv_copy
     - +50, +6, -11
     - The summer's pv units sit at V(top), the core's at V(e), and their output conductance
       gives them different currents
   * - pg_copy and string
     - +13, +4, -36
     - The same for the pg units, and leakage into the R1 string when hot
   * - nl_junctions
     - -3, -17, -49
     - Q3 and Q4 do not follow VT ln of their current ratio exactly
   * - nl_copy
     - -12, -18, -23
     - The summer's I_NL copy runs 5 to 9 % above one eighth

Together they are about +50 uV at -20 C and -120 uV at 100 C, which is what the model bench
finds. They grow with leakage, so the hot end at ff is the model's weakest point. Because they
rise or fall steadily with temperature, the model's box TC after trim reads 2 to 6 ppm/C below the
transistors' (temperature records below), so the model is no substitute for the trim bench on
the temperature coefficient. The model also
leaves out the supply current, start-up, noise and the dynamics of the loops. Its line term is
fitted from 1.14 to 1.32 V and holds only there.

Use
---

Compile once, then load the library before the netlist is read:

.. code-block:: text

   openvaf model/beicor.va -o beicor.osdi

.. code-block:: text

   * BEICOR from its model
   .control
   pre_osdi beicor.osdi
   .endc
   .include beicor_model.spice
   nref vdd 0 vref range_high trim4 trim3 trim2 trim1 trim0 beicor_model
   rload vref 0 1meg
   cload vref 0 10p

``beicor_model.spice`` holds a ``.model beicor_model beicor`` line with the parameters, for
example the one that the model bench writes into its run folder at each corner. Without it,
``.model beicor_model beicor`` alone takes the defaults above. An ``osdi beicor.osdi`` line in
``.spiceinit`` loads the library as well. The device name starts with N, as every OSDI device
does in ngspice.

Agreement
---------

The model bench runs the model and the transistors over the same points: -20 to 100 C in 10 C
steps at the corner's supply, at each range's trimmed code, both ranges, with 1 Mohm and 10 pF
on the output. Its figure is the largest difference, and the specification holds it to 0.5 mV
at typical. ``signoff sim signoff/beicor.toml model --corner CORNER --samples 0`` on commit
cd6a6cb (through ``make model-runs``), extracted core, nominal models:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - 0.50 V range, model - transistors at -20 / 30 / 100 C (uV)
     - 0.25 V range (uV)
     - Over supply at 27 C, largest (mV)
     - error_mv
   * - tt_27C_1v20
     - 15, 15
     - -68.5 / +37.8 / +137.2
     - -29.6 / +12.6 / +52.9
     - 0.032, 0.008
     - 0.137
   * - ss_m20C_1v14
     - 14, 14
     - -60.2 / +37.9 / +109.0
     - -26.8 / +16.3 / +42.7
     - 0.033, 0.012
     - 0.109
   * - ff_100C_1v32
     - 15, 15
     - -70.6 / +69.2 / +324.5
     - -37.8 / +18.2 / +134.0
     - 0.056, 0.015
     - 0.325

The row is judged at tt only. The bench takes about two minutes at each corner, most of it in
the trim search.

The planted fault ``tests/faults/q4_feed_cascode.patch`` puts the gate of the cascode in Q4's
Vbe feed on vdd, so Q4 loses half of its feed. The trim search then picks code 17 in both ranges
and hides the 1.8 mV at 27 C, but the model keeps the design's feed and reads 1.69 to 1.85 mV
above the transistors in the 0.50 V range and 0.83 to 0.92 mV in the 0.25 V range, so
error_mv is 1.85 mV (model bench at tt_27C_1v20 with the patch applied, commit c162c06). The
slips in the core move the model's figure far less: one Q4 unit short lifts the output by 0.08
to 0.12 mV and one R_NL unit shorted lowers it by 0.02 to 0.07 mV (the model's own equations
with p = 26/8 and R_NL at 25 units), both well inside the 0.5 mV of the row.

Records
-------

Longer runs of the model are make targets outside CI. Each runs the model bench at the three
corners first where build/model has no run yet (``make model-runs`` runs them again), then the
model with each corner's parameters, and writes its table below.

All codes
~~~~~~~~~

.. records: codes

Made by ``make model-codes`` (vref at every code, 27 C and 1.2 V) from the model bench runs of
commit cd6a6cb, with the parameters that each run extracted at its corner. The whole table is in
build/model/codes.csv.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Code 0 (mV)
     - Code 16 (mV)
     - Code 31 (mV)
     - Step (% of code 16)
     - Trimmed code
     - Model - transistors at the searched codes (mV)
   * - tt_27C_1v20
     - high
     - 480.700
     - 501.279
     - 524.359
     - 0.236 to 0.334
     - 15
     - 0.030 (codes 14, 15, 16)
   * - tt_27C_1v20
     - low
     - 240.374
     - 250.663
     - 262.203
     - 0.236 to 0.334
     - 15
     - 0.008 (codes 14, 15, 16)
   * - ss_m20C_1v14
     - high
     - 481.709
     - 502.277
     - 525.342
     - 0.236 to 0.333
     - 14
     - 0.031 (codes 13, 14, 15, 16)
   * - ss_m20C_1v14
     - low
     - 240.879
     - 251.163
     - 262.695
     - 0.235 to 0.333
     - 14
     - 0.012 (codes 13, 14, 15, 16)
   * - ff_100C_1v32
     - high
     - 481.373
     - 501.970
     - 525.076
     - 0.236 to 0.334
     - 15
     - 0.045 (codes 14, 15, 16)
   * - ff_100C_1v32
     - low
     - 240.691
     - 250.989
     - 262.542
     - 0.236 to 0.334
     - 15
     - 0.013 (codes 14, 15, 16)

.. end of records: codes

Temperature
~~~~~~~~~~~

.. records: temperature

Made by ``make model-temperature`` (vref from -20 to 100 C at the trimmed code and the corner's
supply) from the model bench runs of commit cd6a6cb, with the parameters that each run extracted at
its corner. The whole table is in build/model/temperature.csv.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Code
     - vref at -20 / 27 / 100 C (mV)
     - Box TC, model (ppm/C)
     - Box TC, transistors (ppm/C)
     - Model - transistors (mV)
   * - tt_27C_1v20
     - high
     - 15
     - 499.965 / 499.882 / 499.684
     - 4.68
     - 8.11
     - 0.137
   * - tt_27C_1v20
     - low
     - 15
     - 250.008 / 249.965 / 249.944
     - 2.40
     - 4.91
     - 0.053
   * - ss_m20C_1v14
     - high
     - 14
     - 499.655 / 499.508 / 499.271
     - 6.40
     - 9.22
     - 0.109
   * - ss_m20C_1v14
     - low
     - 14
     - 249.850 / 249.778 / 249.699
     - 5.05
     - 7.37
     - 0.043
   * - ff_100C_1v32
     - high
     - 15
     - 500.523 / 500.515 / 500.222
     - 5.39
     - 11.59
     - 0.324
   * - ff_100C_1v32
     - low
     - 15
     - 250.276 / 250.262 / 250.205
     - 2.41
     - 8.07
     - 0.134

.. end of records: temperature

Supply
~~~~~~

.. records: supply

Made by ``make model-supply`` (vref from 1.14 to 1.32 V at 27 C and the trimmed code) from the model
bench runs of commit cd6a6cb, with the parameters that each run extracted at its corner. The whole
table is in build/model/supply.csv.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Code
     - vref at 1.14 / 1.32 V (mV)
     - Slope (mV/V)
     - Error against nominal (%)
     - Model - transistors (mV)
   * - tt_27C_1v20
     - high
     - 15
     - 499.895 / 499.855
     - -0.218
     - -0.029 to -0.021
     - 0.032
   * - tt_27C_1v20
     - low
     - 15
     - 249.971 / 249.952
     - -0.109
     - -0.019 to -0.011
     - 0.008
   * - ss_m20C_1v14
     - high
     - 14
     - 499.508 / 499.485
     - -0.131
     - -0.103 to -0.098
     - 0.033
   * - ss_m20C_1v14
     - low
     - 14
     - 249.778 / 249.767
     - -0.065
     - -0.093 to -0.089
     - 0.012
   * - ff_100C_1v32
     - high
     - 15
     - 500.600 / 500.515
     - -0.470
     - +0.103 to +0.120
     - 0.056
   * - ff_100C_1v32
     - low
     - 15
     - 250.304 / 250.262
     - -0.235
     - +0.105 to +0.122
     - 0.014

.. end of records: supply
