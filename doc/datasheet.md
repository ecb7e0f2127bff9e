# BEICOR voltage reference

BEICOR is a curvature-corrected bandgap reference in current mode for the 1.2 V core rail of a
low-power microcontroller on IHP SG13G2. It drives 0.50 V or 0.25 V onto one pin for the ADC
and the brown-out comparator, is trimmed once at 27 C by a five-bit code, and is specified to
hold its output within 30 ppm/C from -20 to 100 C on under 10 uA. It is delivered as hard IP,
with its SPICE netlists for simulation at the top level.

The core (bipolars, precision resistors, tap selector with its decoder, and the three loop
amplifiers) is drawn, and the benches simulate it from its extracted netlist. The summer,
start-up and buffer are simulated from their schematics with estimated wire loads.

## How it works

The output is a current summed into a tapped resistor R_ref and copied to the pin by a unity-gain
buffer. Three currents make up the sum:

- a PTAT current, the base-emitter difference of Q1 (20 units at 12.5 nA each) and Q2 (160 units
  at 1.56 nA each) across R1. Loop amplifier A1 holds node a and the selected tap of R1 at the
  same voltage, and the PMOS gate line pg carries the result to every PTAT source.
- a CTAT current Vbe3/R2. Loop amplifier A2 forces the base-emitter voltage of Q3 (8 units, fed
  with the PTAT current) across R2 through the gate line pv.
- a small correction current I_NL, which leaves the sum. Q3 carries the PTAT current and Q4
  (27 units) half the output current, which is nearly constant, so Vbe3 - Vbe4 holds a T ln T
  term that cancels the curvature left in Vbe3. A3 holds the node e_nl at Vbe3, R_NL sits
  between e_nl and Q4, and the summer sinks one eighth of R_NL's current from R_ref.

The summer mirrors two pg units and two pv units into R_ref. Every precision resistor is built
from rhigh units of 4 um x 74 um (25.7 kohm), so the output depends on the ratios
R_ref/R1, R_ref/R2 and R2/R_NL and the resistors' own temperature coefficient drops out. The
ratio scripts fitted R2/R1 = 4.196 and R2/R_NL = -0.219 on ngspice extractions of npn13G2 at
Q3's bias and of the real pair's dVbe. Because the fitted R2/R_NL is negative, the correction
current is subtracted rather than added.

Range select is a transmission gate in the summer that passes either the top of R_ref (0.50 V)
or its midpoint (0.25 V) to the buffer input. No current flows through it. The buffer is a
PMOS-input two-stage Miller amplifier whose output stage is biased from a copy of the output
current, so it keeps its current in the 1 Mohm load at the cold, slow corner.

```
              pg, pv, pcas                        top / mid        sense
 +-----------+ ----------> +--------------+ ---------------> +--------+ --> vref
 |   core    |     pn      |    summer    |   range select   | buffer |     1 Mohm || 10 pF
 | Q1/Q2, R1 | <---------- | I_P + I_V    |                  +--------+
 | tap sel.  |     q4      | into R_ref   |
 | A1 to A3  |             | - I_NL       |
 |           |             +--------------+
 | Q3, Q4, R |
 +-----------+                 +----------+
        ^                      | start-up | pulls pg and pv low until copies of their
        +------ pg, pv ------- +----------+ currents pass (vdd - Vbe)/R_s
```

The drawn core measures 787.1 um x 488.6 um. In the CI run of a8ccc15 it had no DRC marker and
matched its schematic in LVS (836 devices and 15 ports).

![Drawn core](layout/core.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | core rail, 1.14 to 1.32 V |
| vss | ground | |
| vref | output | 0.50 V or 0.25 V, for a load of 1 Mohm in parallel with 10 pF (see the operating conditions) |
| range_high | input | high selects 0.50 V, low selects 0.25 V |
| trim4 to trim0 | input | five-bit binary trim code, 0 to 31, trim4 the most significant bit. A higher code gives a higher output |

The digital inputs are static CMOS levels referred to vdd and vss. They feed gates only (the
decoder in the core and the range inverter in the summer) and must be held at a rail while the
reference is in use. The testbenches drive each of them through 10 kohm.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply vdd | 1.14 to 1.32 V |
| Temperature | -20 to 100 C |
| Load on vref | 1 Mohm in parallel with 10 pF |
| Trim conditions | 27 C, 1.2 V, one code a range |

The buffer is compensated for this load. A lighter load is outside the operating conditions,
and with vref unloaded the buffer oscillates at ss_m20C_1v14 in the 0.25 V range.

The figures below are simulated at three corners: tt_27C_1v20 (typical, 27 C, 1.2 V),
ss_m20C_1v14 (slow MOS with worst-case resistors, capacitors and bipolars, -20 C, 1.14 V) and
ff_100C_1v32 (fast MOS with best-case passives, 100 C, 1.32 V).

## Electrical characteristics

Every figure comes from the CI run of a8ccc15 (`signoff run signoff/beicor.toml` on a clean
clone) unless its row names another run. In the source column, extracted means the core
simulated from its extracted netlist with the summer, start-up and buffer as schematics, which
is how every bench of this configuration runs. The sign-off table of that run calls these
figures "on the schematic", because three of the four cells are schematics. Nominal models
are used at each corner unless a row names samples. Typical is the nominal instance at
tt_27C_1v20, and where two figures are given the 0.50 V range comes first. Code 16 is the
untrimmed code.

| Parameter | Conditions | Min | Typ | Max | Unit | Specification's limit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Output error, untrimmed | code 16, both ranges, 3 corners | +0.25 | +0.25, +0.27 | +0.41 | % | -3 to +3 at typical, -4 to +4 at every corner | extracted | met |
| Spread before trim | 0.50 V range, 20 samples at tt, sigma/mean | | 0.790 | | % | at most 0.833 (3 sigma at most 2.5) | extracted | met |
| Output error after trim | 27 C, 1.14 to 1.32 V, both ranges, 3 corners x 20 samples | -0.167 | -0.027, -0.010 (1.2 V) | +0.141 | % | -0.4 to +0.4 | extracted | met |
| Box temperature coefficient after trim | -20 to 100 C, both ranges, 3 corners x 20 samples | 2.1 | 7.0, 4.2 | 102.8 | ppm/C | at most 30 | extracted | unmet (60 of 120 over) |
| Box temperature coefficient after trim, nominal | -20 to 100 C, both ranges, 3 corners | 4.2 | 7.0, 4.2 | 11.4 | ppm/C | at most 12 at typical (stretch) | extracted (ss and ff: note 1) | met |
| Trim span of R1, narrower side | 3 corners x 20 samples | 9.112 | 9.144 | 9.169 | % | at least 9 | extracted | met |
| Largest trim step of R1 | 3 corners x 20 samples | 0.591 | 0.590 | 0.596 | % | at most 0.6 | extracted | met |
| Supply current, with the 1 Mohm load | 0.50 V range, code 16, tt | | 8.12 | | uA | at most 10 (typical, 1.2 V, 27 C only) | extracted | met |
| Supply current at the other corners | as above, ss and ff | 5.83 (ss) | | 13.08 (ff) | uA | none | extracted (note 2) | |
| Supply rejection at 1 kHz | code 16, both ranges, 3 corners | 55.8 | 64.8, 72.5 | 72.5 | dB | at least 40 | extracted | met |
| Settling from 100 us after the ramp ends | 10 us and 1 ms supply ramps, both ranges, code 16, 3 corners | 0.0004 | 0.14, 0.19 (10 us ramp) | 0.39 | % of final | at most 1 | extracted | met |
| Settling at the crossings | 10 us and 1 ms ramps, both ranges, code 16, ss_100C_1v32 (passives wcs) and tt_100C_1v32 | 0.0010 | 0.040, 0.046 (tt, 10 us ramp) | 0.71 | % of final | at most 1 | extracted (note 5) | met |
| Settling at the high codes | 10 us ramp, 0.25 V range, codes 16 and 31, ss_m20C_1v14 | 0.29 | | 0.30 | % of final | at most 1 | extracted (note 6) | met |
| Core start-up, PTAT current within 1 % | zero-current state and 1 us, 10 us, 1 ms and 10 ms ramps, 3 corners | 0 | 73.6 to 76.1 | 109.3 | us | at most 50 | extracted (note 3) | unmet |
| Phase margin, buffer | 1 Mohm and 10 pF, codes 0, 16, 31 and the 0.25 V range, 3 corners | 65.1 | 71.7 to 81.2 | 89.5 | deg | at least 55 | extracted | met |
| Phase margin, PTAT loop | codes 0, 16 and 31, 3 corners | 61.3 | 61.6 to 61.7 | 63.1 | deg | at least 55 | extracted | met |
| Phase margin, Vbe loop | codes 0, 16 and 31, 3 corners | 62.7 | 64.7 | 68.1 | deg | at least 55 | extracted | met |
| Phase margin, Vbe loop, fast and cold | codes 0, 16 and 31, ff_m20C_1v14 (passives bcs) | 56.0 | | 56.0 | deg | at least 55 | extracted (note 5) | met |
| Phase margin, both core loops, core alone | codes 0, 16 and 31, 3 corners | 61.3 | 61.6 to 64.7 | 68.1 | deg | at least 55 | extracted (note 4) | met |
| Output noise density at 10 kHz | code 16, both ranges, 3 corners, from .noise | 0.43 | 0.95, 0.49 | 1.03 | uV/rtHz | at most 1 (stretch) | extracted | missed at ss (1.03) |
| Model against transistors | -20 to 100 C and 1.14 to 1.32 V, both ranges, trimmed codes, tt | | 0.135 | | mV | at most 0.5 | model against extracted | met |

Notes:

1. The nominal runs at ss and ff are `signoff sim signoff/beicor.toml trim --corner CORNER
   --samples 0` on commit a8ccc15 (`make datasheet-runs`), because a whole run makes the trim
   bench's nominal run at tt only. They read 8.6 and 7.0 ppm/C at ss_m20C_1v14 and 11.4 and 6.2
   ppm/C at ff_100C_1v32. The specification's stretch limit applies at typical
   alone.
2. Printed by the function bench at each corner in the same run. The specification gives the
   supply current at typical only, and the row judges that corner alone.
3. The 1 ms and 10 ms ramps read 0 us, since the PTAT current is settled when the ramp ends.
   A case whose transient stops with "timestep too small" runs once more with a quarter of
   its step; the 1 ms ramp at tt did so in this run.
4. From the CI run of a8ccc15 on signoff/core.toml, the drawn core with its own compensation
   and no summer, start-up or buffer.
5. From the CI run of a8ccc15 on signoff/crossings.toml. These crossings of the supply and
   temperature ranges are rows of that configuration. The 10 us ramp read 0.69 and 0.71 % at
   ss_100C_1v32 and 0.040 and 0.046 % at tt_100C_1v32, the 0.50 V range first.
6. From the CI run of a8ccc15 on signoff/settle_codes.toml, at the corner where the 0.25 V range
   settles latest.

Two limits are printed for information only and gate nothing: the box temperature coefficient
at typical (at most 12 ppm/C) and the noise density (at most 1 uV/rtHz), the specification's
stretch rows. The noise density misses its stretch limit at ss_m20C_1v14 in the 0.50 V range.

## Output over temperature

The first picture shows the trimmed output of the nominal instance from -20 to 100 C at each
corner's supply, after the trim search has picked each range's code at 27 C and 1.2 V. Its
box temperature coefficient is 7.0 and 4.2 ppm/C at tt, 8.6 and 7.0 ppm/C at ss and 11.4 and 6.2
ppm/C at ff (0.50 V range first). The second picture shows every mismatch sample of the CI run
of a8ccc15 after its own trim, as an error against the nominal output. Mismatch leaves each
sample with a slope of its own that a single trim at 27 C cannot take out, so the box
temperature coefficient spreads from 2.1 to 102.8 ppm/C and 60 of the 120 figures exceed the
specification's 30 ppm/C. On the schematic most of that spread was traced to the mismatch
of A1's and A2's fold sinks (failure note "Trimmed box TC spread over mismatch"). Why the
drawn core spreads further has not been measured.

![Output after trim, nominal models](datasheet/vref_temperature.png)

![Output error after trim, mismatch samples](datasheet/vref_samples.png)

## Trim and range select

R1 is a Kelvin string of a fixed base and 31 equal segments, each with the area of one rhigh
unit, so that every step carries a unit's mismatch and no more. A static decoder in the core
turns trim4 to trim0 into 32 select lines, and exactly one NMOS switch joins its tap to A1's
input. A1's other input reaches node a through one equal switch that is always on, so the gate
currents of the two switches cancel. A1 senses the tap, so no switch carries the PTAT current
and switch resistance never enters the output. A higher code selects a shorter R1, a larger
PTAT current and a higher output. Code 16 is the untrimmed code.

The trim is made once for each range at 27 C and 1.2 V:

1. Select the range with range_high and set code 16.
2. Measure vref and work out the code from the error. One code moves the output by about
   0.30 %, since about half of the output follows the PTAT current.
3. Measure that code and its two neighbours, and keep the code whose output lies nearest the
   nominal 0.50 V or 0.25 V. The output rises with the code, so once the nearest measured code
   has both neighbours measured it is the nearest of all 32.
4. Repeat in the other range. The system stores both codes and applies the one that belongs
   to the selected range.

The trim bench follows the same procedure, with one shortcut that silicon does not have: it
reads all 32 tap voltages of the string from one operating point at code 16 and predicts every
code's output from them before it measures the best code and its neighbours. The picture
shows that prediction at each corner with the nominal models, and the codes that the search
measured in both ranges. The transfer runs from -4.2 % at code 0 to +5.2 % at code 31 at tt,
and a step moves the output by 0.26 % at the low codes and 0.35 % at the high ones. The
nominal instance trims to code 15 at tt and ff and to code 14 at ss. Over the 20 samples of the CI run the
chosen codes lie between 9 and 21, so the range leaves at least 9 codes of margin at each end,
and a sample can take different codes in the two ranges.

![Trim transfer](datasheet/trim_transfer.png)

Range select is a transmission gate with an inverter in the summer. It passes the top of
R_ref (0.50 V) or its midpoint (0.25 V) to the buffer, and no current flows through it, so both
ranges share the same summed current. The two ranges can still want different codes, because
the buffer's offset and the switch leakage are not scaled with the range.

## Start-up and settling

Both core loops have a stable state with no current, where pg and pv sit at vdd. The start-up
pulls both gate lines low until a small PMOS copy of each line's current passes a trip current
taken from (vdd - Vbe)/R_s on rhigh. That reference follows the core current over the
resistor corners, so one trip point serves every corner. Once the copies win, the
pull-downs' gates sit 0.4 to 0.7 V above their sources and only leakage stays on the lines.
The start-up needs no pin and no clock. Its released node also drives a switch in A2 that holds
A2's mirror line at pv until both lines are let go, so that A2 can pull pv either way from the
release on. In the CI run of a8ccc15 the trip lay at 0.33 to 0.39 of the working PTAT current
at tt, 0.36 to 0.44 at ss and 0.32 to 0.38 at ff on pg (codes 31 to 0), and at 0.29, 0.77 and
0.45 on pv. The pv figure at ss is not settled: the run of 2dd32d4
read 0.24 there from a starting point 2 uV away, and the project keeps it open.

After release, A1 winds up while node a and the tap charge, and the PTAT current and the output
overshoot before the loop takes them back. From a 10 us supply ramp at code 16 the output
peaked at 699 mV at tt (36 us after the ramp began), 663 mV at ss and 586 mV at ff, and came
within 1 % of its value at the end of the run 70, 92 and 43 us after the ramp ended (91 us at
ss from the zero-current state). On the 1 ms and 10 ms ramps the PTAT current was settled when
the ramp ended at every corner. A circuit that uses vref should not rely on it for about the
first 100 us after the supply has reached its final value. While the output is far from its
final value, A2 adds up to twice its tail current again from a replica pair, so that it moves
pv up to three times faster. The settling row of the specification (within 1 % of final
100 us after a 10 us or a 1 ms ramp) is read at its worst from 100 us after the ramp to the
end of the run. It is met with 0.39 % at worst at the three corners, 0.71 % at the crossings
ss_100C_1v32 and tt_100C_1v32 (note 5) and 0.30 % at codes 16 and 31 in the 0.25 V range at
ss_m20C_1v14 (note 6). On copies of the bench's decks over codes 0, 16 and 31 in both ranges
the worst was 0.82 %, at ss_100C_1v32, code 0, in the 0.25 V range, where the Vbe loop's tail
still moves the tap (failure note "Late settling of the 0.25 V range at ss, -20 C from the
higher trim codes"). The start-up row (the PTAT current within 1 % in 50 us) is not met: the
fast ramps and the zero-current state took up to 76.1 us at tt, 109.3 us at ss and 54.2 us at
ff.

The picture shows the 10 us ramp case of that run at each corner, with the PTAT string
voltage (node b against bot), which follows the PTAT current.

![Start-up from a 10 us supply ramp](datasheet/startup.png)

## Supply rejection and noise

The supply rejection is taken with a small signal on vdd through 1 ohm, at code 16 with the
specified load, one range at a time, linearised at the DC state that Newton converges to from
the supply ramp's end point. At 1 kHz the specification's 40 dB is met with 55.8 dB at worst
(ff, 0.50 V range). The rejection is flat up to a few hundred hertz and falls above about
1 kHz, to 26.0 dB at worst near 20 kHz (ss, 0.50 V range) and 32.9 dB near 250 kHz (ss,
0.25 V range), before it rises again above about 500 kHz. Supply noise between about 10 kHz and 500 kHz therefore reaches vref with only about
30 dB of rejection, and a consumer that is sensitive there should filter vref or its supply.
The curves are the psrr bench's own sweeps in the CI run of a8ccc15, and the plot script checks
them against the bench's 1 kHz figures.

![Supply rejection](datasheet/psrr.png)

The noise density is the ngspice .noise estimate at the same kind of operating point, code 16,
with the specified load. At 10 kHz it is 0.81 to 1.03 uV/rtHz in the 0.50 V range and 0.43 to
0.53 uV/rtHz in the 0.25 V range over the corners. The 0.50 V range misses the
specification's stretch limit of 1 uV/rtHz at ss_m20C_1v14, which gates nothing. The 0.25 V range taps R_ref at its midpoint, so it carries about half the noise of
the 0.50 V range. Below about 1 kHz flicker noise takes over and the density rises to 4.9 to
6.8 uV/rtHz at 10 Hz in the 0.50 V range. Above about 20 kHz it falls to near 0.2 uV/rtHz. The
curves are the noise bench's own sweeps in the CI run of a8ccc15, checked against its 10 kHz
figures.

![Output noise density](datasheet/noise.png)

## Design limits

The core runs legs of about 250 nA, so the design rests on two limits of its own besides the
specification's rows. They are targets of the architecture and not rows of the
specification.

Leakage. At 100 C every junction and switched-on gate on a core node is a current that moves
the output. No p+ junction in an n-well at vdd and no switched-on gate may touch the R1 string,
the tap, node a or node bot, except two matched pairs whose currents cancel: the selected
switch with the always-on switch on node a, and the drains of the cascodes that feed a and b.
The 140 dummy collectors on node a leak like Q2's 160 collectors on bot (about 1.3 nA at
100 C), so that leak cancels in dVbe. For every high-impedance core node (string and tap, a,
bot, c3, e, e_nl, q4, top, mid) the leakage not matched on the other leg must stay under
0.03 % of the node's current at ff, 100 C, 1.32 V, about 100 pA on the PTAT leg, and the
start-up may leave at most 50 pA on each gate line. The leakage bench (`make leakage`) has run
on the schematic only (commit f4ea74a). There node a against bot read 3.0, -0.9 and 21.1 pA at
tt, ss and ff, inside the limit, but at ff_100C_1v32 the string, e_nl and top carried 0.078 %,
0.078 % and 0.056 % of their currents unmatched, over it. The released start-up left 4.2 and
5.2 pA on pg and pv at tt, 1.3 and 2.1 pA at ss and 23.6 and 18.1 pA at ff in the CI run of
a8ccc15, inside its limit.

Headroom. The headroom budget is set at ss, -20 C, 1.14 V, where the core nodes may sit at up
to 0.70 V under two PMOS devices of about 0.15 V each, and the folded-cascode outputs of A1 to
A3 must leave every input device at least 0.1 V. The buffer's tail needs about 0.2 V at a
0.50 V input. At ff, 100 C, 1.32 V the budget puts A1's inputs near 0.40 V with its pair in
weak inversion. No bench prints these margins, so they are not measured as figures. A lack of
headroom at ss_m20C_1v14 would show in the function, trimmed output and loop gain figures
there, which read +0.41 %, within 0.16 % and 48.9 to 52.1 dB.

## Behavioural model

The behavioural model for simulation at the top level is written in Verilog-A for OpenVAF as
model/beicor.va, with the IP's pins, and doc/model.rst describes its equations, its parameters
and how to load it. It gives vref against temperature, range, trim code and supply. The model
bench takes the structure from the design files and the device behaviour (Vg0 and eta of Q3,
the pair's dVbe, the amplifiers' offsets, the line term, and the buffer's offset, input
current, output resistance and bandwidth) from block simulations at the run's corner, then
compares the model with the transistors from -20 to 100 C and from 1.14 to 1.32 V in both
ranges at the trimmed codes. In the CI run of a8ccc15 the largest difference was 0.135 mV at
tt (0.50 V range, 100 C), against the specification's 0.5 mV. The same bench read 0.109 mV at
ss and 0.325 mV at ff on commit cd6a6cb, where the row is not judged. The model carries no
supply current, and its line term holds from 1.14 to 1.32 V only.

## Open items

Nothing in this datasheet is signed off. In the CI run of a8ccc15 signoff/beicor.toml ended
SIGNOFF OPEN, with every failed row on the project's pending list. signoff/core.toml ended
SIGNOFF PASS, signoff/crossings.toml, which holds the settling and Vbe loop rows at three
crossings, SIGNOFF PASS, and signoff/settle_codes.toml, which holds the settling row at codes
16 and 31, SIGNOFF PASS. The rows of the specification that are not met are:

| Row | Specification's limit | Best figure (run) | Reason |
|---|---|---|---|
| tc_box | at most 30 ppm/C | 2.1 to 102.8 ppm/C, 60 of 120 figures over (CI run of a8ccc15) | Mismatch, above all in the fold sinks of A1 and A2, leaves each sample a slope that the trim at 27 C does not remove. Three sizing attempts are recorded in the failure note "Trimmed box TC spread over mismatch", and the best of them is not in the product |
| core_startup | at most 50 us | 51.1 to 109.3 us (CI run of a8ccc15) | A1 winds up while node a and the tap charge, and the loop then needs tens of microseconds to recover (failure notes "PTAT current overshoots after the current-trip start-up lets go" and "PTAT loop start-up time", eleven attempts) |

The project also keeps these items of its own open:

| Item | Where it stands | Reason |
|---|---|---|
| Loop gain of the core loops, 60 dB | 43.9 to 44.1 dB (PTAT) and 45.2 to 45.8 dB (Vbe) at tt, 48.9 to 52.1 dB at ss, 35.0 to 36.0 dB at ff (CI run of a8ccc15) | The gate leakage of the PMOS devices on pg and pv acts as a conductance on the lines (failure note "Gate leakage on the gate lines limits the loop gain"). Two-stage amplifiers were tried and dropped |
| Systematic offset of A3, 0.1 mV | -0.21 to -0.24 mV at tt, -0.23 to -0.30 mV at ss and -2.9 mV at ff (startup bench, CI run of a8ccc15); -0.23 to -1.01 mV at tt from -20 to 100 C (model bench, CI run of a8ccc15) | A1 and A2 stay under 0.05 mV, and the buffer under 0.014 mV at tt and ss and at -0.10 to -0.11 mV at ff (0.50 V range). The model carries A3's offset as a parameter |
| Leakage limit of the core nodes | over at ff_100C_1v32 on the string, e_nl and top (schematic) | See the design limits above. Not yet run on the extracted core |
| Crossings outside the locked corners | run on the schematic only | With the passives at bcs the startup and leakage benches gave no figure. At ff, -20 C, 1.14 V the trip falls to 0.22 to 0.27 of the working current on pg. Start-up time is missed there as at tt and ss |
| Trip point on pv at ss | 0.77 of the working current (CI runs of d03a749, b2ab882 and a8ccc15), 0.24 in the run of 2dd32d4 | The DC sweep of the lone start-up on pv lands on either side of its hold state from starting points 2 uV apart |
| Own rule decks inside the sign-off | `make own-rules` runs them on the drawn core in CI, with no marker | signoff's kind analog takes no decks of the project's own, so they cannot run inside `signoff run` |
| CI time, 30 minutes | 108 minutes for the whole CI run of a8ccc15 on a machine shared with other simulations, 55 of them for the reference's benches; 67 for that of b2ab882 and 58 for that of 77bf881 alone | The trim bench's 61 runs on the extracted core take 19 to 24 minutes of it |

Three planted faults guard the design: the range select gate in a circuit (caught by
function_typical), the cascode of Q4's Vbe feed with its gate on vdd (caught by
model_agreement, 1.85 mV), and a slip in Q1's row list in the layout script (caught by LVS).

## Pictures

The pictures in doc/datasheet/ are drawn by `make datasheet-plots` (beicor/plots.py) from the
run folders of `signoff run` and `signoff sim`. It fails on a missing or unreadable input
instead of drawing a gap, and checks each swept curve against the figure that its bench
printed. A whole run makes the trim bench's nominal run at tt only, so `make datasheet-runs`
adds the nominal runs at ss and ff. The pictures of this revision come from these runs:

| Picture | Runs |
|---|---|
| vref_temperature, trim_transfer | CI run of a8ccc15 at tt, and `signoff sim signoff/beicor.toml trim --samples 0` at ss and at ff on commit a8ccc15, as `make datasheet-runs` runs it |
| vref_samples, startup, psrr, noise | CI run of a8ccc15 |
