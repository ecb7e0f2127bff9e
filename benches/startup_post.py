#!/usr/bin/env python3
"""Start-up bench, after ngspice: settling of every case, current on pg and pv, trip ratio."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from beicor.settle import SettleError, read_columns, settle_time  # noqa: E402

COLUMNS = 13
TRIP_COLUMNS = 10

# case: (column, quantity, end of the supply ramp in s)
CASES = {
    "zero": (1, "string", 0.0),
    "e": (8, "e", 0.0),
    "ramp_1u": (3, "string", 1e-6),
    "ramp_10u": (4, "string", 10e-6),
    "ramp_1m": (5, "string", 1e-3),
    "ramp_10m": (6, "string", 10e-3),
}
E_COLUMNS = {"zero": 7, "ramp_1u": 9, "ramp_10u": 10, "ramp_1m": 11, "ramp_10m": 12}
# trip sweep: lift, g_ok, v_ok, current into pg and pv, unit currents
G_OK, V_OK, LEAK_PG, LEAK_PV, UNIT_G, UNIT_V, CODE0, CODE31, WORK_V = range(1, 10)


def values(log, name):
    return [float(item) for item in re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)]


def check_final(log):
    """Final values of the three operating points (codes 16, 0 and 31)."""
    released = values(log, "op_released")
    core = values(log, "op_core_ua")
    vref = values(log, "op_vref_v")
    if len(released) != 3 or len(core) != 3 or len(vref) != 3:
        raise SettleError(f"expected three operating points, found released {released}, "
                          f"supply {core} uA, vref {vref} V")
    # a pull-down still on, or no current, is a second DC solution and not the final state
    for code, flag, supply, output in zip((16, 0, 31), released, core, vref):
        if flag != 1.0 or supply < 1.0 or abs(output / 0.5 - 1) > 0.25:
            raise SettleError(f"code {code}: operating point is not the working state (start-up released "
                              f"{flag:g}, supply {supply:g} uA, vref {output:g} V)")
    final = {"string": values(log, "op_string_v"), "e": values(log, "op_e_v")}
    if len(final["string"]) != 1 or len(final["e"]) != 1 or len(values(log, "op_vdd_v")) != 1:
        raise SettleError("operating point lines for string, e or vdd missing")
    if final["string"][0] <= 0.01:
        raise SettleError(f"operating point has {final['string'][0]:g} V across R1's string")
    return {key: value[0] for key, value in final.items()}, values(log, "op_vdd_v")[0]


def case_settle(table, column, final, start):
    # a non-uic run starts at zero, and the ramps end on a sample or just before one
    seconds = settle_time(table[:, 0], table[:, column], final, start)
    if math.isinf(seconds):
        return seconds, abs(table[-1, column] / final - 1) * 100
    return seconds, None


def trip_current(table, flag, unit, supply, line):
    """Core unit current on the lone start-up's line where its detector takes hold of it again."""
    level = table[:, flag]
    if level[0] < 0.9 * supply:
        raise SettleError(f"the lone start-up does not release {line} at its working value ({level[0]:g} V)")
    below = np.nonzero(level < supply / 2)[0]
    if below.size == 0:
        raise SettleError(f"the lone start-up never trips on its {line} ramp")
    k = below[0]
    fraction = (level[k - 1] - supply / 2) / (level[k - 1] - level[k])
    return table[k - 1, unit] + fraction * (table[k, unit] - table[k - 1, unit])


def trip_ratios(table, supply):
    """Trip current over the working current of a core unit: pg at codes 0 and 31, pv."""
    trip_g = trip_current(table, G_OK, UNIT_G, supply, "pg")
    trip_v = trip_current(table, V_OK, UNIT_V, supply, "pv")
    ratios = {}
    for name, trip, column in (("pg, code 0", trip_g, CODE0), ("pg, code 31", trip_g, CODE31),
                               ("pv, code 16", trip_v, WORK_V)):
        working = table[0, column]
        if not working > 0:
            raise SettleError(f"no working unit current for {name}")
        ratios[name] = trip / working
    return ratios


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = (folder / "run.log").read_text()
        table = read_columns(folder / "startup.txt", COLUMNS)
        sweep = read_columns(folder / "trip.txt", TRIP_COLUMNS)
        final, supply = check_final(log)
    except (OSError, SettleError) as problem:
        print(f"startup: {problem}", file=sys.stderr)
        return 1
    status = 0

    for case, (column, quantity, start) in CASES.items():
        try:
            seconds, left = case_settle(table, column, final[quantity], start)
            if case in E_COLUMNS:
                vbe_seconds, _ = case_settle(table, E_COLUMNS[case], final["e"], start)
                print(f"# {case}: Vbe loop (node e) within 1 % after {vbe_seconds * 1e6:.1f} us")
        except SettleError as problem:
            print(f"startup: case {case}: {problem}", file=sys.stderr)
            status = 1
            continue
        if left is not None:
            # still off its operating point when the run ends: report the whole run after the ramp
            print(f"# {case}: still {left:.2f} % off its operating point when the run ends")
            seconds = table[-1, 0] - start
        print(f"# {case}: {'PTAT string' if quantity == 'string' else 'node e'} within 1 %")
        print(f"settle_us = {seconds * 1e6:.3f}")

    # current of the released start-up into each line, at the working pg and pv
    for line, column in (("pg", LEAK_PG), ("pv", LEAK_PV)):
        print(f"# start-up current into {line}: {sweep[0, column] * 1e12:+.3f} pA")
        print(f"pulldown_pa = {abs(sweep[0, column]) * 1e12:.3f}")

    try:
        ratios = trip_ratios(sweep, supply)
    except SettleError as problem:
        print(f"startup: {problem}", file=sys.stderr)
        return 1
    for name, ratio in ratios.items():
        print(f"# trip ratio, {name}")
        print(f"{'trip_ratio_pv' if name.startswith('pv') else 'trip_ratio'} = {ratio:.4f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
