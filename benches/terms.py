#!/usr/bin/env python3
"""Terms bench: branch currents, junction voltages, offsets and leakage of one instance from -20 to 100 C."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "spice"))

import leakage  # noqa: E402
import resistors  # noqa: E402
import trim as trim_bench  # noqa: E402
from beicor import bench, kit, ratios, terms  # noqa: E402
from beicor.probes import Probe, ProbeError, insert  # noqa: E402
from beicor.settle import SettleError, read_columns  # noqa: E402

TRIM_C = 27
LOW_C, HIGH_C = -20, 100
REPORT_C = (-20, 0, 27, 50, 70, 100)

# the feeds and branch currents of the sum; leakage.LEAKS gives the rest
FEEDS = leakage.FEEDS[:6] + [
    Probe("top", "topp", "summer", r"xtop_pc\d", 0, count=2),
    Probe("top", "topv", "summer", r"xtop_vc\d", 0, count=2),
    Probe("top", "sink", "summer", "xnl_s", 0, count=1),
    Probe("r_ref", "refin", "r_array", "xrefh1", 0, count=1),
    Probe("r2", "r2in", "r_array", "xr2_1", 0, count=1),
    Probe("r_nl", "nlin", "r_array", "xnl1", 0, count=1),
]
# current into each device at its probed terminal, by name in beicor.terms
BRANCHES = {"ptat": "feedb", "top_ptat": "topp", "top_vbe": "topv", "sink": "sink",
            "r_ref": "refin", "r2": "r2in", "r_nl": "nlin"}
NODES = {"vref": "v(vref)", "sense": "v(xdut.sense)", "top": "v(xdut.top)", "mid": "v(xdut.mid)",
         "a": "v(xdut.xcore.a)", "a_sense": "v(xdut.xcore.a_sense)", "tap": "v(xdut.xcore.tap)",
         "b": "v(xdut.xcore.b)", "bot": "v(xdut.xcore.bot)", "c3": "v(xdut.xcore.c3)", "e": "v(xdut.xcore.e)",
         "e_nl": "v(xdut.xcore.e_nl)", "q4": "v(xdut.q4)", "pg": "v(xdut.pg)", "pv": "v(xdut.pv)",
         "pn": "v(xdut.pn)", "supply_ua": "-i(vsup) * 1e6"}
LEAK_NODES = ("a", "bot", "string", "c3", "e", "e_nl", "q4", "top")
AMPLIFIERS = ("a1_offset", "a2_offset", "a3_offset", "buffer")


def state_lines(tag):
    return ["let core_ua = -i(vsup) * 1e6", "let vref_v = v(vref)",
            "let string_v = v(xdut.xcore.b) - v(xdut.xcore.bot)",
            "let released = v(xdut.released) gt 0.9 * v(vdd)",
            f'echo "{tag} $&core_ua $&vref_v $&string_v $&released"']


def first_deck(env, netlist, code, supply):
    return "\n".join([f"* terms: operating point at code {code}, 27 C",
                      trim_bench.circuit(env, netlist, code, 1, supply), ".control", bench.RAMP,
                      f"option temp={TRIM_C}", "op", *state_lines("state"), "print all > nodes_terms.txt",
                      ".endc", ".end", ""])


def sweep_deck(env, netlist, code, supply, start, columns, reltol):
    lines = [f"* terms: code {code} from {LOW_C} to {HIGH_C} C",
             trim_bench.circuit(env, netlist, code, 1, supply), start, ".control", "set wr_singlescale",
             f"option reltol={reltol}",
             bench.FROM_NODESET, f"option temp={TRIM_C}", "op", *state_lines("state")]
    names = " ".join(f"c{index}" for index in range(len(columns)))
    for name, (first, last, step) in (("hot", (TRIM_C, HIGH_C, 1)), ("cold", (TRIM_C, LOW_C, -1))):
        lines.append(f"dc temp {first} {last} {step}")
        for index, parts in enumerate(columns):
            lines.append(f"let c{index} = {parts[0]}")
            lines += [f"let c{index} = c{index} {'-' if part.startswith('-') else '+'} {part.lstrip('-')}"
                      for part in parts[1:]]
        lines.append(f"wrdata {name}_terms.txt {names}")
    # fresh operating points at the ends, against a sweep that walked into another state
    for temp in (HIGH_C, LOW_C):
        lines += [f"option temp={temp}", "op", *state_lines(f"spot{temp}")]
    return "\n".join(lines + [".endc", ".end", ""])


def states(log, tag):
    rows = leakage.rows(log, tag, 4)
    if len(rows) != 1:
        raise bench.BenchError(f"the log has {len(rows)} '{tag}' lines, not one")
    core, vref, string, released = rows[0]
    if released != 1.0 or core < 1.0 or string < 0.03 or abs(vref / 0.5 - 1) > 0.1:
        raise bench.BenchError(f"{tag}: not the working state (supply {core:.3f} uA, vref {vref:.5f} V, "
                               f"string {string * 1e3:.2f} mV, released {released:g})")
    return vref


def spot(log, tag):
    """A fresh operating point's output, or nan where Newton failed and the transient behind it
    did not start the reference (at ss, -20 C it did not)."""
    try:
        return states(log, tag)
    except bench.BenchError:
        return float("nan")


def read_sweep(folder, columns):
    hot = read_columns(folder / "hot_terms.txt", len(columns) + 1)
    cold = read_columns(folder / "cold_terms.txt", len(columns) + 1)
    table = np.concatenate([cold[::-1][:-1], hot])
    if not np.allclose(np.diff(table[:, 0]), 1.0):
        raise bench.BenchError("the sweep's temperatures are not 1 C apart")
    # every point must be the working state: a sweep can walk into the zero-current state
    names = list(NODES)
    vref = table[:, 1 + names.index("vref")]
    string = table[:, 1 + names.index("b")] - table[:, 1 + names.index("bot")]
    lost = table[(np.abs(vref / 0.5 - 1) > 0.1) | (string < 0.03), 0]
    if len(lost):
        raise bench.BenchError(f"the sweep left the working state at {lost.min():g} C")
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=int(os.environ.get("BEICOR_TERMS_CODE", trim_bench.UNTRIMMED)))
    # A DC sweep point stops within reltol of the previous point's solution. One npn13G2 on a
    # current source lagged a fresh operating point by up to 50 uV at 1e-4, but the whole
    # reference in 1 C steps agreed with 1e-5 within 1.2 uV up to 80 C, and at 1e-5 the sweeps
    # left the working state near 85 C at tt and ss (at 1e-6 they stopped).
    parser.add_argument("--reltol", type=float, default=float(os.environ.get("BEICOR_TERMS_RELTOL", 1e-4)))
    args = parser.parse_args()
    code = args.code

    try:
        env = bench.environment()
        folder = Path(env["SIGNOFF_DIR"])
        supply = float(env["SIGNOFF_VDD"])
        netlist, found = insert(Path(env["SIGNOFF_NETLIST"]).read_text(), leakage.LEAKS + FEEDS)
        paths = {probe: [f"i(v.{leakage.PATHS[probe.subckt]}.{name})" for name, _ in found[probe]]
                 for probe in leakage.LEAKS + FEEDS}
        columns = [[expression] for expression in NODES.values()]
        layout = {name: index for index, name in enumerate(NODES)}
        for probe in leakage.LEAKS + FEEDS:
            # signed as the current into the node, as probes.injected() gives it
            sign = "" if probe.rail else "-"
            layout[probe.group] = len(columns)
            columns.append([f"{sign}{path}" for path in paths[probe]])

        log = bench.run(first_deck(env, netlist, code, supply), folder, "terms_op", strict=False)
        states(log, "state")
        start = bench.nodeset(folder / "nodes_terms.txt")
        log = bench.run(sweep_deck(env, netlist, code, supply, start, columns, args.reltol), folder, "terms_sweep",
                        strict=False)
        states(log, "state")
        spots = {temp: spot(log, f"spot{temp}") for temp in (HIGH_C, LOW_C)}
        table = read_sweep(folder, columns)

        # the characterisation deck brings its own start-up file, as make resistors runs it
        os.environ.pop("SPICE_USERINIT_DIR", None)
        model_temps, vbe3, dvbe = resistors.extract(env["SIGNOFF_PROCESS"], folder / "characterisation",
                                                    ratios.rhigh_length(resistors.UNIT_W, 283e3))
        built = terms.built_ratios(Path(env["SIGNOFF_NETLIST"]).read_text(), code)
    except (bench.BenchError, ProbeError, SettleError, kit.KitError, terms.TermsError, OSError) as problem:
        print(f"terms: {problem}", file=sys.stderr)
        return 1

    temps = table[:, 0]
    column = {name: table[:, index + 1] for name, index in layout.items()}
    # into the node for every group, then the branch currents as they flow into their devices
    into = {probe.group: column[probe.group] for probe in leakage.LEAKS + FEEDS}
    sweep = {name: column[name] for name in NODES}
    sweep.update({name: -into[group] for name, group in BRANCHES.items()})
    for name in ("ptat", "top_ptat", "top_vbe"):
        sweep[name] = into[BRANCHES[name]]
    model_vbe3 = np.interp(temps, model_temps, vbe3)
    model_dvbe = np.interp(temps, model_temps, dvbe)
    try:
        model, parts = terms.split(temps, sweep, model_vbe3, model_dvbe, built)
    except terms.TermsError as problem:
        print(f"terms: {problem}", file=sys.stderr)
        return 1

    # the PTAT share of the output, which a trim at 27 C scales
    ptat = sweep["top"] / sweep["r_ref"] * sweep["top_ptat"]
    rows = {"temp": temps, "model": model, **sweep, **{f"term_{name}": parts[name] for name in terms.ORDER},
            **{f"into_{probe.group}": into[probe.group] for probe in leakage.LEAKS + FEEDS},
            "model_vbe3": model_vbe3, "model_dvbe": model_dvbe}
    header = list(rows)
    np.savetxt(folder / "terms.csv", np.column_stack([rows[name] for name in header]), delimiter=",",
               header=",".join(header), comments="")

    at = {temp: int(np.argmin(np.abs(temps - temp))) for temp in REPORT_C}
    print(f"# code {code}, a = R_ref/R2 {built.a:.5f}, b = R_ref/R1 {built.b:.5f}, R_ref/R_NL {built.r_nl:.4f}, "
          f"copy 1/{built.copy}, p {built.p:.4f}")
    print(f"# spot operating points: vref {spots[LOW_C]:.6f} V at {LOW_C} C, {spots[HIGH_C]:.6f} V at {HIGH_C} C; "
          f"sweep {sweep['vref'][0]:.6f} and {sweep['vref'][-1]:.6f} V")
    print("# " + " ".join(f"{temp:>10d}C" for temp in REPORT_C))
    scaled = [("vref mV", sweep["vref"], 1e3), ("model mV", model, 1e3), ("top mV", sweep["top"], 1e3),
              ("I_P nA", sweep["ptat"], 1e9), ("I_a nA", into["feeda"], 1e9), ("I_V nA", sweep["r2"], 1e9),
              ("I_NL nA", sweep["r_nl"], 1e9), ("copy nA", sweep["sink"], 1e9), ("I_Rref nA", sweep["r_ref"], 1e9),
              ("I_C3 nA", into["feedc"], 1e9), ("Q4 feed nA", into["feedq"], 1e9),
              ("Vbe3 mV", sweep["c3"], 1e3), ("model Vbe3 mV", model_vbe3, 1e3),
              ("dVbe mV", sweep["a"] - sweep["bot"], 1e3), ("model dVbe mV", model_dvbe, 1e3),
              ("V(e) mV", sweep["e"], 1e3), ("V(e_nl) mV", sweep["e_nl"], 1e3), ("V(q4) mV", sweep["q4"], 1e3),
              ("A1 tap-a_sense uV", sweep["tap"] - sweep["a_sense"], 1e6),
              ("A2 c3-e uV", sweep["c3"] - sweep["e"], 1e6), ("A3 c3-e_nl uV", sweep["c3"] - sweep["e_nl"], 1e6),
              ("buffer vref-sense uV", sweep["vref"] - column["sense"], 1e6)]
    # each current against the model's, both through the instance's own R_ref
    r_ref = sweep["top"] / sweep["r_ref"]
    expected = {"I_P": (sweep["ptat"], built.b * model_dvbe / r_ref),
                "I_V": (sweep["r2"], built.a * model_vbe3 / r_ref),
                "I_NL copy": (sweep["sink"], -terms.model_curvature(temps, model_dvbe, built) / r_ref),
                "I_Rref": (sweep["r_ref"], model / r_ref)}
    for label, (measured, modelled) in expected.items():
        scaled.append((f"{label} / model - 1 %", measured / modelled - 1, 100))
    for node in LEAK_NODES:
        leak = sum(into[probe.group] for probe in leakage.LEAKS if probe.node == node)
        scaled.append((f"leak {node} pA", leak, 1e12))
    for label, values, scale in scaled:
        print(f"# {label:22s}" + " ".join(f"{values[at[temp]] * scale:11.4f}" for temp in REPORT_C))

    print("# term, uV at " + ", ".join(f"{temp} C" for temp in REPORT_C) + "; after a 27 C trim: slope ppm/C, box uV")
    total = np.zeros_like(temps)
    for name in ["model"] + list(terms.ORDER):
        values = model if name == "model" else parts[name]
        total = total + values
        after = terms.trimmed(temps, values - (0.5 if name == "model" else 0), ptat)
        print(f"# {name:14s}" + " ".join(f"{values[at[temp]] * 1e6:11.2f}" for temp in REPORT_C)
              + f"   {terms.slope_ppm(temps, after):8.2f} {(after.max() - after.min()) * 1e6:9.2f}")
    after = terms.trimmed(temps, total - 0.5, ptat) + 0.5
    residue = np.max(np.abs(total - sweep["vref"]))
    print(f"# terms add up to vref within {residue * 1e9:.3f} nV")
    # the trim bench's grid, every 10 C from -20 C
    grid = np.isin(temps, np.arange(LOW_C, HIGH_C + 1, 10))
    print(f"box_ppm = {ratios.box_ppm(temps[grid], sweep['vref'][grid]):.4f}")
    print(f"box_trimmed_ppm = {ratios.box_ppm(temps, after):.4f}")
    print(f"box_model_ppm = {ratios.box_ppm(temps, terms.trimmed(temps, model - 0.5, ptat) + 0.5):.4f}")
    # the same with the four amplifiers' offsets taken out
    offsets = sum(parts[name] for name in AMPLIFIERS)
    print(f"box_ideal_amplifiers_ppm = {ratios.box_ppm(temps, terms.trimmed(temps, total - offsets - 0.5, ptat) + 0.5):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
