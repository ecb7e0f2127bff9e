#!/usr/bin/env python3
"""Start-up bench: the core from the zero-current state and from supply ramps, with the start-up's trip and leakage."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from beicor import bench  # noqa: E402
from beicor.settle import SettleError, read_columns, settle_time  # noqa: E402
from beicor.trip import TripError, trip_point, unit_at  # noqa: E402

CODE = 16
TRIP_CODES = (0, 16, 31)
# after the ramp ends, the run goes on well past the 50 us that the row allows, so that a core
# resting in a wrong state reads as a long settling time and not as a pass
TAIL = 250e-6

# case: (supply ramp in s, largest step in s). The zero-current state is a 10 ns step from the
# unpowered circuit: the gate lines follow the supply through their capacitors to the rail.
CASES = {
    "zero": (10e-9, 0.5e-6),
    "ramp_1u": (1e-6, 0.5e-6),
    "ramp_10u": (10e-6, 0.5e-6),
    "ramp_1m": (1e-3, 2e-6),
    "ramp_10m": (10e-3, 2e-6),
}


def circuit(env, cells, supply, code):
    return bench.ramped(env, cells, supply, code, True)


def final_deck(env, cells, code, setting, start=""):
    """The powered reference at one code, and the nets the trip deck needs."""
    return f"""* start-up: final state at code {code}
{circuit(env, cells, 'dc {vdd}', code)}
{start}
.control
{setting}
op
{bench.OP_CHECK}
let e_v = v(xdut.xcore.e)
let pg_v = v(xdut.pg)
let pv_v = v(xdut.pv)
let pcas_v = v(xdut.pcas)
let a_v = v(xdut.xcore.a)
echo "op_e_v = $&e_v"
echo "op_pg_v = $&pg_v"
echo "op_pv_v = $&pv_v"
echo "op_pcas_v = $&pcas_v"
echo "op_a_v = $&a_v"
let a1_mv = (v(xdut.xcore.tap) - v(xdut.xcore.a_sense)) * 1e3
let a2_mv = (v(xdut.xcore.c3) - v(xdut.xcore.e)) * 1e3
let a3_mv = (v(xdut.xcore.c3) - v(xdut.xcore.e_nl)) * 1e3
let buffer_mv = (v(vref) - v(xdut.sense)) * 1e3
echo "op_a1_mv = $&a1_mv"
echo "op_a2_mv = $&a2_mv"
echo "op_a3_mv = $&a3_mv"
echo "op_buffer_mv = $&buffer_mv"
.endc
.end
"""


def case_deck(env, cells, case, step=None):
    ramp, largest = CASES[case]
    step = step or largest
    # Every case starts unpowered, with every node at 0 V (uic): an operating point would find
    # the working state. Each supply ramp ends on a time point, so the settling time starts there.
    supply = f"pwl(0 0 {ramp:g} {{vdd}})"
    return f"""* start-up: case {case}
{circuit(env, cells, supply, CODE)}
.control
set wr_singlescale
save v(xdut.xcore.b) v(xdut.xcore.bot) v(xdut.xcore.e) v(vref) v(xdut.pg) v(xdut.pv) v(vdd)
tran {step / 4:g} {ramp + TAIL:g} 0 {step:g} uic
meas tran lines_pg find v(xdut.pg) at={ramp:g}
meas tran lines_pv find v(xdut.pv) at={ramp:g}
meas tran lines_vdd find v(vdd) at={ramp:g}
echo "ramp_end $&lines_vdd $&lines_pg $&lines_pv"
let string_v = v(xdut.xcore.b) - v(xdut.xcore.bot)
let e_v = v(xdut.xcore.e)
let vref_v = v(vref)
wrdata case.txt string_v e_v vref_v
.endc
.end
"""


def trip_deck(env, cells, state, vdd):
    """The start-up alone on two driven gate lines, with a core unit and its cascode on each line.

    The working lines hold both detectors released. Each line is then swept up towards vdd, with
    the other at its working value, until its detector takes hold again; the unit current there
    is the trip current.
    """
    working = state[CODE]
    low = min(state[code]["pg"] for code in TRIP_CODES) - 0.02
    unit = "w=8u l=40u as=2.32p ad=2.32p ps=16.58u pd=16.58u"
    cascode = "w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u"
    return f"""* start-up: trip points and leakage of the start-up alone
.include {env['SIGNOFF_HEADER']}
{cells}
.options method=gear reltol=1e-4 rshunt=1e14
vsup vdd 0 dc {{vdd}}
vline_g line_g 0 dc {working['pg']:.6f}
vline_v line_v 0 dc {working['pv']:.6f}
vprobe_g line_g trip_pg dc 0
vprobe_v line_v trip_pv dc 0
xtrip vdd 0 trip_pg trip_pv trip_released startup

* core units on the driven lines
vcas cas 0 dc {working['pcas']:.6f}
xunit_g_src unit_g_mid line_g vdd vdd sg13_lv_pmos {unit}
xunit_g_cas unit_g_d cas unit_g_mid vdd sg13_lv_pmos {cascode}
vdrain_g unit_g_d 0 dc {working['a']:.6f}
xunit_v_src unit_v_mid line_v vdd vdd sg13_lv_pmos {unit}
xunit_v_cas unit_v_d cas unit_v_mid vdd sg13_lv_pmos {cascode}
vdrain_v unit_v_d 0 dc {working['e']:.6f}

.control
set wr_singlescale
op
let into_pg_pa = i(vprobe_g) * 1e12
let into_pv_pa = i(vprobe_v) * 1e12
let hold_g_v = v(xtrip.hold_g)
let hold_v_v = v(xtrip.hold_v)
let released_v = v(trip_released)
echo "lone_line_pa $&into_pg_pa $&into_pv_pa"
echo "lone_state $&hold_g_v $&hold_v_v $&released_v"
dc vline_g {low:.6f} {vdd:g} 0.5m
let hold = v(xtrip.hold_g)
let unit_a = i(vdrain_g)
wrdata trip_g.txt hold unit_a
dc vline_v {working['pv'] - 0.02:.6f} {vdd:g} 0.5m
let hold = v(xtrip.hold_v)
let unit_a = i(vdrain_v)
wrdata trip_v.txt hold unit_a
.endc
.end
"""


def final_state(env, cells, folder, code, near=""):
    work = folder / f"final_{code}"
    work.mkdir(parents=True, exist_ok=True)
    start = bench.first_nodeset(circuit(env, cells, "dc {vdd}", code), work, "high", near)
    log = bench.run(final_deck(env, cells, code, bench.FROM_NODESET, start), work, "final")
    value = final_values(log, code)
    print(f"# code {code}: supply {value['core_ua']:.3f} uA, vref {value['vref_v']:.5f} V, PTAT string "
          f"{value['string_v'] * 1e3:.2f} mV, pg {value['pg_v']:.4f} V, pv {value['pv_v']:.4f} V")
    print(f"op_core_ua = {value['core_ua']:.4f}")
    print(f"op_vref_v = {value['vref_v']:.6f}")
    # systematic input offsets of the loop amplifiers and the buffer, nominal models
    offsets = {name: bench.values(log, f"op_{name}_mv") for name in ("a1", "a2", "a3", "buffer")}
    if any(len(found) != 1 for found in offsets.values()):
        raise bench.BenchError(f"code {code}: the final deck lacks an offset: {offsets}")
    print(f"# code {code}: offsets A1 {offsets['a1'][0]:+.4f}, A2 {offsets['a2'][0]:+.4f}, "
          f"A3 {offsets['a3'][0]:+.4f}, buffer {offsets['buffer'][0]:+.4f} mV")
    for name, found in offsets.items():
        print(f"{name}_offset_mv = {found[0]:.4f}")
    return {"string": value["string_v"], "e": value["e_v"], "vref": value["vref_v"], "pg": value["pg_v"],
            "pv": value["pv_v"], "pcas": value["pcas_v"], "a": value["a_v"]}, start


def final_values(log, code):
    """The final deck's operating-point values, once they are the working state."""
    names = ("core_ua", "vref_v", "released", "string_v", "e_v", "pg_v", "pv_v", "pcas_v", "a_v")
    found = {name: bench.values(log, f"op_{name}") for name in names}
    if any(len(value) != 1 for value in found.values()):
        raise bench.BenchError(f"code {code}: the final deck lacks a value: {found}")
    value = {name: found[name][0] for name in names}
    # a released start-up with current and output is not enough: the low-current state also has
    # them, and only the PTAT string tells it apart (about 60 mV against under a millivolt)
    if (value["released"] != 1.0 or value["core_ua"] < 1.0 or value["string_v"] < 0.03
            or abs(value["vref_v"] / bench.NOMINAL["high"] - 1) > 0.1):
        raise bench.BenchError(f"code {code}: operating point is not the working state (supply "
                               f"{value['core_ua']:g} uA, vref {value['vref_v']:g} V, PTAT string "
                               f"{value['string_v']:g} V, start-up released {value['released']:g})")
    return value


def trip(env, cells, folder, state, vdd):
    work = folder / "trip"
    work.mkdir(parents=True, exist_ok=True)
    log = bench.run(trip_deck(env, cells, state, vdd), work, "trip")
    lines = {words[0]: words[1:] for words in map(str.split, log.splitlines())
             if words and words[0] in ("lone_line_pa", "lone_state")}
    try:
        into_pg, into_pv = map(float, lines["lone_line_pa"])
        hold_g, hold_v, released = map(float, lines["lone_state"])
    except (KeyError, ValueError):
        raise bench.BenchError(f"the trip deck lacks its leakage or state line: {lines}") from None
    if min(hold_g, hold_v, released) < 0.9 * vdd:
        raise bench.BenchError(f"the lone start-up is not released on the working lines "
                               f"(hold_g {hold_g:g} V, hold_v {hold_v:g} V, released {released:g} V)")
    sweep_g = read_columns(work / "trip_g.txt", 3)
    sweep_v = read_columns(work / "trip_v.txt", 3)
    line_g, trip_g = trip_point(sweep_g[:, 0], sweep_g[:, 1], sweep_g[:, 2], vdd)
    line_v, trip_v = trip_point(sweep_v[:, 0], sweep_v[:, 1], sweep_v[:, 2], vdd)
    ratios = {code: trip_g / unit_at(sweep_g[:, 0], sweep_g[:, 2], state[code]["pg"]) for code in TRIP_CODES}
    ratio_v = trip_v / unit_at(sweep_v[:, 0], sweep_v[:, 2], state[CODE]["pv"])
    return into_pg, into_pv, (line_g, trip_g, ratios), (line_v, trip_v, ratio_v)


def case_settling(env, cells, folder, case, final):
    work = folder / case
    work.mkdir(parents=True, exist_ok=True)
    try:
        log = bench.run(case_deck(env, cells, case), work, "case")
    except bench.BenchError as problem:
        # on the extracted core the slow ramps stopped with "timestep too small" at a dummy
        # collector, at one step size and not at another, as in the settle bench
        # (doc/failures/settle-slow-ramp-timestep.rst)
        if "imestep too small" not in str(problem):
            raise
        step = CASES[case][1] / 4
        print(f"# {case}: run again with steps of at most {step * 1e6:g} us")
        log = bench.run(case_deck(env, cells, case, step), work, "case")
    table = read_columns(work / "case.txt", 4)
    start = CASES[case][0]
    ends = [line.split()[1:] for line in log.splitlines() if line.startswith("ramp_end")]
    if len(ends) != 1 or len(ends[0]) != 3:
        raise bench.BenchError("the case deck lacks its ramp_end line")
    supply, pg, pv = map(float, ends[0])
    print(f"# {case}: at the end of the ramp, vdd {supply:.3f} V, pg {pg:.3f} V, pv {pv:.3f} V")
    result = {}
    for column, name in ((1, "string"), (2, "e"), (3, "vref")):
        seconds = settle_time(table[:, 0], table[:, column], final[name], start)
        left = abs(table[-1, column] / final[name] - 1) * 100
        result[name] = (seconds, left)
    return result, table[-1, 0] - start


def main():
    try:
        env = bench.environment()
        vdd = float(env["SIGNOFF_VDD"])
    except (bench.BenchError, ValueError) as problem:
        print(f"startup: {problem}", file=sys.stderr)
        return 1
    folder = Path(env["SIGNOFF_DIR"])
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    status = 0

    # final states
    # code 16 from the supply ramp, the others by Newton from its nodeset
    state, near = {}, ""
    for code in sorted(TRIP_CODES, key=lambda code: code != CODE):
        try:
            state[code], start = final_state(env, cells, folder, code, near)
            near = near or start
        except bench.BenchError as problem:
            print(f"startup: {problem}", file=sys.stderr)
            status = 1
    if CODE not in state:
        return 1

    # start-up alone
    if all(code in state for code in TRIP_CODES):
        try:
            into_pg, into_pv, pg_trip, pv_trip = trip(env, cells, folder, state, vdd)
        except (bench.BenchError, SettleError, TripError) as problem:
            print(f"startup: {problem}", file=sys.stderr)
            status = 1
        else:
            for line, current in (("pg", into_pg), ("pv", into_pv)):
                print(f"# released start-up, current from {line} into the block: {current:+.3f} pA")
                print(f"pulldown_pa = {abs(current):.3f}")
            line_g, trip_g, ratios = pg_trip
            print(f"# pg trips at {line_g:.4f} V, {trip_g * 1e9:.2f} nA in a core unit")
            for code, ratio in ratios.items():
                print(f"# trip ratio at code {code}, trip over the working PTAT unit current")
                print(f"trip_ratio = {ratio:.4f}")
            line_v, trip_v, ratio_v = pv_trip
            print(f"# pv trips at {line_v:.4f} V, {trip_v * 1e9:.2f} nA in a core unit")
            print(f"trip_ratio_pv = {ratio_v:.4f}")

    # cases
    for case in CASES:
        try:
            result, length = case_settling(env, cells, folder, case, state[CODE])
        except (bench.BenchError, SettleError) as problem:
            print(f"startup: case {case}: {problem}", file=sys.stderr)
            status = 1
            continue
        seconds, left = result["string"]
        if math.isinf(seconds):
            # still off the final state when the run ends: the whole run after the ramp counts
            print(f"# {case}: PTAT string still {left:.2f} % off its final value when the run ends")
            seconds = length
        notes = [f"{name} {value[0] * 1e6:.1f} us" if math.isfinite(value[0]) else f"{name} {value[1]:.2f} % off at the end"
                 for name, value in result.items() if name != "string"]
        print(f"# {case}: PTAT string within 1 % after {seconds * 1e6:.1f} us; {', '.join(notes)}")
        print(f"settle_us = {seconds * 1e6:.3f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
