#!/usr/bin/env python3
"""Box TC of one sample after an ideal 27 C trim, split by the threshold draws of its amplifiers and mirrors."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import trim as trim_bench  # noqa: E402
from beicor import bench, ratios, terms  # noqa: E402
from beicor.settle import SettleError  # noqa: E402

BOLTZMANN_Q = 8.617333e-5
# the kit's local threshold spread, V um
AVT = {"nmos": 3.9e-3, "pmos": 2.2e-3}

# Each amplifier's devices with the sign that a current error at fixed terminal voltages takes
# at the input, in groups. The input pair's own threshold counts directly. The cascodes, the
# width and length draws and a sink made of several units in series are left to the rest,
# the measured offset less the modelled groups.
STAGE = [("in", ["xin_p"], -1), ("in", ["xin_n"], +1),
         ("sources", ["xsrc_d1", "xsrc_d2", "xsrc_d3", "xsrc_d4", "xsrc_d5"], +1),
         ("sources", ["xsrc_o1", "xsrc_o2", "xsrc_o3", "xsrc_o4", "xsrc_o5"], -1),
         ("sinks", ["xsink_d", "xsink_d1", "xsink_d2", "xsink_d3", "xsink_d4"], -1),
         ("sinks", ["xsink_o", "xsink_o1", "xsink_o2", "xsink_o3", "xsink_o4"], +1)]
# The buffer's loads are stacks of twenty segments, which this split does not model, so their
# share stays in the buffer's rest.
BUFFER = [("in", ["xin1", "xin2"], -1), ("in", ["xfb1", "xfb2"], +1)]
AMPLIFIERS = {
    "a1": ("xdut.xcore.xa1", "loop_amp_ptat", STAGE, "v(xdut.xcore.tap)", "v(xdut.xcore.a_sense)"),
    "a2": ("xdut.xcore.xa2", "loop_amp_vbe", STAGE, "v(xdut.xcore.e)", "v(xdut.xcore.c3)"),
    "a3": ("xdut.xcore.xa3", "loop_amp_nl", STAGE, "v(xdut.xcore.e_nl)", "v(xdut.xcore.c3)"),
    "buffer": ("xdut.xbuffer", "buffer", BUFFER, "v(vref)", "v(xdut.sense)"),
}
# mirror units whose ratio errors reach the output, (subckt, instance, path)
UNITS = {name: (subckt, path.split(".")[-1], path) for name, subckt, path in [
    ("pa", "core", "xdut.xcore.xpa_src"), ("pb", "core", "xdut.xcore.xpb_src"),
    ("pc", "core", "xdut.xcore.xpc_src"), ("pe1", "core", "xdut.xcore.xpe1_src"),
    ("pe2", "core", "xdut.xcore.xpe2_src"), ("top_p1", "summer", "xdut.xsummer.xtop_p1"),
    ("top_p2", "summer", "xdut.xsummer.xtop_p2"), ("top_v1", "summer", "xdut.xsummer.xtop_v1"),
    ("top_v2", "summer", "xdut.xsummer.xtop_v2")]}
NODES = {"vref": "v(vref)", "tap": "v(xdut.xcore.tap)", "bot": "v(xdut.xcore.bot)", "b": "v(xdut.xcore.b)",
         "e": "v(xdut.xcore.e)"}
TRIM_C = 27
TEMPS = (27, -20, 100)


def areas(netlist):
    """{(subckt, instance): (kind, threshold sigma in V)} for every MOS line of the netlist."""
    found, subckt = {}, ""
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1].lower()
        if not words or words[0][0] not in "xX":
            continue
        kind = next((word[-4:].lower() for word in words if word.lower() in ("sg13_lv_nmos", "sg13_lv_pmos")), None)
        size = dict(word.split("=", 1) for word in words if "=" in word)
        if kind and "w" in size and "l" in size:
            area = float(size["w"].rstrip("u")) * float(size["l"].rstrip("u"))
            found[(subckt, words[0].lower())] = (kind, AVT[kind] / math.sqrt(area))
    return found


def devices(netlist):
    """{key: (path, kind, sigma)} for every device of the split, and each amplifier's stages cut
    down to the devices that its subckt holds."""
    sizes = areas(netlist)
    table, stages = {}, {}
    for amp, (prefix, subckt, groups, _, _) in AMPLIFIERS.items():
        stages[amp] = []
        for group, names, sign in groups:
            names = [name for name in names if (subckt, name) in sizes]
            for name in names:
                table[f"{amp}.{name}"] = (f"{prefix}.{name}",) + sizes[(subckt, name)]
            if names:
                stages[amp].append((group, names, sign))
    for name, (subckt, instance, path) in UNITS.items():
        if (subckt, instance) not in sizes:
            raise bench.BenchError(f"no device {instance} in {subckt}")
        table[name] = (path,) + sizes[(subckt, instance)]
    return table, stages


def vector(path, kind, field):
    return f"@n.{path}.nsg13_lv_{kind}[{field}]"


def columns(table):
    names = list(NODES) + [f"{amp}_{side}" for amp in AMPLIFIERS for side in ("p", "n")]
    expressions = list(NODES.values()) + [node for amp in AMPLIFIERS.values() for node in amp[3:]]
    return names, expressions


def deck(env, netlist, code, table, temp, setting):
    # One deck a temperature, each from the first operating point that the benches take there.
    # After a ramp's operating point, a later op in the same deck converged to the unpowered
    # circuit, and Newton from the 27 C nodeset or a DC sweep from the ramp's point went into
    # gmin stepping for minutes on this revision.
    names, expressions = columns(table)
    lines = [f"* split: code {code} at {temp} C", trim_bench.circuit(env, netlist, code, 1), ".control",
             setting, f"option temp={temp}", "op"]
    lines += [f"let c{index} = {expression}" for index, expression in enumerate(expressions)]
    lines.append(f'echo "point {temp} ' + " ".join(f"$&c{index}" for index in range(len(expressions))) + '"')
    if temp == TRIM_C:
        for key, (path, kind, _) in table.items():
            lines += [f"let {field} = {vector(path, kind, field)}" for field in ("delvto", "factuo", "gm", "ids")]
            lines.append(f'echo "draw {key} $&delvto $&factuo $&gm $&ids"')
    return "\n".join(lines + [".endc", ".end", ""]), names


def points(log, count, expected=len(TEMPS)):
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == "point" and len(words) == count + 2:
            rows.append([float(word) for word in words[1:]])
    if len(rows) != expected:
        raise bench.BenchError(f"{len(rows)} operating points in the log, not {expected}")
    return np.array(sorted(rows))


def draws(log, table):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "draw" and words[1] in table:
            found[words[1]] = tuple(float(word) for word in words[2:])
    missing = sorted(set(table) - set(found))
    if missing:
        raise bench.BenchError(f"no draw read for {missing[:3]}")
    return found


def relative(key, draw):
    """A device's current error over its own current at 27 C, at fixed terminal voltages."""
    delvto, factuo, gm, ids = draw[key]
    return (-abs(gm) * delvto + abs(ids) * (factuo - 1)) / abs(ids)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=16)
    parser.add_argument("--trim-point-only", action="store_true",
                        help="print the offsets at 27 C and stop, without the box TC")
    args = parser.parse_args()
    temps = (TRIM_C,) if args.trim_point_only else TEMPS
    try:
        env = bench.environment()
        folder = Path(env["SIGNOFF_DIR"])
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
        table, stages = devices(netlist)
        built = terms.built_ratios(netlist, args.code)
        logs = []
        for temp in temps:
            # the ramp alone stopped with 'timestep too small' at -20 C on the tt models
            first = bench.FIRST_OP
            for attempt, setting in enumerate((first, bench.other_op(first))):
                text, names = deck(env, netlist, args.code, table, temp, setting)
                log = bench.run(text, folder, f"split_{temp}_{attempt}", strict=False)
                try:
                    row = points(log, len(names), 1)[0]
                except bench.BenchError:
                    continue
                if abs(row[1] / 0.5 - 1) <= 0.1:
                    break
            logs.append(log)
        draw = draws(logs[0], table)
        data = points("\n".join(logs), len(names), len(temps))
    except (bench.BenchError, terms.TermsError, SettleError, OSError) as problem:
        print(f"offset_split: {problem}", file=sys.stderr)
        return 1

    temps = data[:, 0]
    sweep = {name: data[:, index + 1] for index, name in enumerate(names)}
    if args.trim_point_only:
        for amp in AMPLIFIERS:
            print(f"offset_{amp}_uv = {(sweep[f'{amp}_p'][0] - sweep[f'{amp}_n'][0]) * 1e6:.2f}")
        print(f"vref_v = {sweep['vref'][0]:.6f}")
        return 0
    string = sweep["b"] - sweep["bot"]
    lost = temps[(string < trim_bench.WORKING_STRING_V) | (np.abs(sweep["vref"] / 0.5 - 1) > 0.1)]
    if len(lost) or not np.isclose(temps, TRIM_C).any():
        print(f"offset_split: no working state at {lost} C, or no point at {TRIM_C} C", file=sys.stderr)
        return 1

    # the ideal trim scales the PTAT share of the output, 2 b (V(tap) - V(bot))
    ptat = 2 * built.b * (sweep["tap"] - sweep["bot"])
    vt = BOLTZMANN_Q * (temps + 273.15)
    gains = {"a1": 2 * built.b, "a2": built.a, "a3": built.d, "buffer": 1.0}
    at = {temp: int(np.argmin(np.abs(temps - temp))) for temp in (-20, TRIM_C, 100)}

    contributions = {}
    print(f"# code {args.code}; per amplifier: offset in uV at {temps[at[-20]]:g}, {TRIM_C} and {temps[at[100]]:g} C, "
          "then each group's own draw and the kit's sigma at 27 C, in uV at the input")
    for amp, (_, _, _, plus, minus) in AMPLIFIERS.items():
        measured = sweep[f"{amp}_p"] - sweep[f"{amp}_n"]
        gm_in = sum(abs(draw[f"{amp}.{name}"][2]) for group, names, _ in stages[amp] if group == "in"
                    for name in names) / 2
        parts, sigma = {}, {}
        for group, names, sign in stages[amp]:
            for name in names:
                key = f"{amp}.{name}"
                error = relative(key, draw) * abs(draw[key][3])
                parts[group] = parts.get(group, 0.0) + sign * error / gm_in
                sigma[group] = sigma.get(group, 0.0) + (abs(draw[key][2]) * table[key][2] / gm_in) ** 2
        parts["rest"] = measured[at[TRIM_C]] - sum(parts.values())
        contributions[f"{amp}_total"] = gains[amp] * measured
        for group, value in parts.items():
            contributions[f"{amp}_{group}"] = gains[amp] * value * np.ones_like(temps)
        print(f"# {amp:7s} " + " ".join(f"{measured[at[temp]] * 1e6:8.1f}" for temp in at)
              + "  " + " ".join(f"{group}={value * 1e6:.1f}/{math.sqrt(sigma[group]) * 1e6:.1f}"
                                if group in sigma else f"{group}={value * 1e6:.1f}" for group, value in parts.items()))

    # Mirror ratios: the Q1/Q2 feeds, Q3's feed, the summer's pv and pg copies. Each unit's error is
    # taken at 27 C and held over temperature, which leaves out the drift of its gm/Id.
    error = {name: relative(name, draw) for name in UNITS}
    contributions["feed_a_b"] = 2 * built.b * vt * (error["pa"] - error["pb"])
    contributions["feed_q3"] = built.a * vt * error["pc"]
    contributions["pv_copy"] = built.a * sweep["e"] * ((error["top_v1"] + error["top_v2"]) - (error["pe1"] + error["pe2"])) / 2
    contributions["pg_copy"] = ptat * ((error["top_p1"] + error["top_p2"]) / 2 - error["pb"])

    trimmed = terms.trimmed(temps, sweep["vref"] - 0.5, ptat) + 0.5
    box = ratios.box_ppm(temps, trimmed)
    print(f"# ideal trim at 27 C: box {box:.2f} ppm/C, output {sweep['vref'][at[TRIM_C]]:.5f} V before trim")
    print("# output terms after the ideal trim, end-to-end slope in ppm/C of 0.5 V")
    for name, values in contributions.items():
        after = terms.trimmed(temps, values, ptat)
        print(f"slope_{name} = {terms.slope_ppm(temps, after):.3f}")
    # a constant offset of an input group, held over temperature, costs what slope_AMP_GROUP gives
    known = sum(contributions[f"{amp}_total"] for amp in AMPLIFIERS) + sum(
        contributions[name] for name in ("feed_a_b", "feed_q3", "pv_copy", "pg_copy"))
    print(f"box_ppm = {box:.3f}")
    print(f"box_without_split_ppm = {ratios.box_ppm(temps, terms.trimmed(temps, sweep['vref'] - known - 0.5, ptat) + 0.5):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
