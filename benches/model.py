#!/usr/bin/env python3
"""Model bench: the Verilog-A model's parameters from block simulations, then model against transistors."""

import contextlib
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "spice"))

import resistors  # noqa: E402
import trim as trim_bench  # noqa: E402
from beicor import bench, eta, kit, model, ratios, tc, trim  # noqa: E402
from beicor.settle import SettleError  # noqa: E402

VERILOG_A = ROOT / "model" / "beicor.va"
RANGES = ("high", "low")
LOW_C, HIGH_C, STEP_C = -20, 100, 10
GRID = np.arange(LOW_C, HIGH_C + 1, STEP_C, dtype=float)
SUPPLIES = trim_bench.SUPPLIES
REPORT_C = (-20, 30, 100)
LOAD_OHMS = 1e6

# quantities of the core block, each a column of its temperature sweep
CORE = {"c3": "v(xdut.xcore.c3)",
        "dvbe": "v(xdut.xcore.a) - v(xdut.xcore.bot)",
        "a1": "v(xdut.xcore.tap) - v(xdut.xcore.a)",
        "a2": "v(xdut.xcore.c3) - v(xdut.xcore.e)",
        "a3": "v(xdut.xcore.c3) - v(xdut.xcore.e_nl)",
        "top": "v(xdut.top)",
        "sense": "v(xdut.sense)",
        "vref": "v(vref)",
        "pg": "v(xdut.pg)",
        "pv": "v(xdut.pv)",
        "ptat": "v(xdut.xcore.b) - v(xdut.xcore.bot)"}


# design structure

def design_values(folder):
    """spice/resistors.py's design, from its own characterisation at typical."""
    # the characterisation deck brings its own start-up file, as make resistors runs it
    saved = os.environ.pop("SPICE_USERINIT_DIR", None)
    try:
        r1_length = ratios.rhigh_length(resistors.UNIT_W, 283e3)
        temps, vbe3, dvbe = resistors.extract("tt", folder / "design", r1_length)
        fit = eta.fit_vbe(temps, vbe3)
        return ratios.design(temps, vbe3, fit, resistors.UNIT_W, resistors.UNIT_L, dvbe=dvbe)
    finally:
        if saved is not None:
            os.environ["SPICE_USERINIT_DIR"] = saved


def shapes(design):
    """(width, length) of each rhigh shape that the design builds."""
    return {"unit": (resistors.UNIT_W, resistors.UNIT_L),
            "segment": (design.segment_width, design.segment_length),
            "base_trim": (resistors.UNIT_W, design.r1_base_fraction_length),
            "r2_trim": (resistors.UNIT_W, design.r2_fraction_length)}


def resistor_deck(env, sizes):
    lines = ["* model: each rhigh shape of the design at 27 C", f".include {env['SIGNOFF_HEADER']}",
             ".options method=gear reltol=1e-4 rshunt=1e14"]
    for name, (width, length) in sizes.items():
        lines += [f"i{name} 0 {name} dc 1u", f"x{name} {name} 0 0 rhigh w={resistors.um(width)} l={resistors.um(length)}"]
    lines += [".control", f"option temp={model.T_REF_C:g}", "op"]
    lines += [f'echo "ohms {name} $&v({name})"' for name in sizes]
    return "\n".join(lines + [".endc", ".end", ""])


def resistor_ohms(env, folder, design):
    sizes = shapes(design)
    log = bench.run(resistor_deck(env, sizes), folder, "resistors")
    ohms = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "ohms":
            ohms[words[1]] = float(words[2]) * 1e6
    if sorted(ohms) != sorted(sizes):
        raise bench.BenchError(f"resistors: the log gives {sorted(ohms)}, not every shape")
    return ohms


# transistors at the trimmed codes

def transistor_sweeps(env, netlist, folder, codes):
    """{range: (temps, vref)} over temperature and {range: (supplies, vref)} at 27 C, as the trim bench runs them."""
    temperature, supply = {}, {}
    for name, code in codes.items():
        start = bench.nodeset(folder / f"nodes_{name}_{code}.txt")
        bench.run(trim_bench.supply_deck(env, netlist, name, code, start), folder, f"supply_{name}")
        start = bench.nodeset_lines(bench.raw_last_point(folder / f"corner_{name}.raw"))
        bench.run(trim_bench.temperature_deck(env, netlist, name, code, start), folder, f"temperature_{name}")
        sweep = np.concatenate([trim_bench.working_sweep(folder / f"cold_{name}.txt")[::-1],
                                trim_bench.working_sweep(folder / f"hot_{name}.txt")])
        temperature[name] = (sweep[:, 0], sweep[:, 1])
        rows = np.concatenate([trim_bench.working_sweep(folder / f"low_supply_{name}.txt")[::-1],
                               trim_bench.working_sweep(folder / f"high_supply_{name}.txt")[1:]])
        supply[name] = (rows[:, 0], rows[:, 1])
    return temperature, supply


# core block: read at its own nodes inside the whole reference at the untrimmed code

def core_circuit(env, netlist, supply):
    return trim_bench.circuit(env, netlist, model.REFERENCE_CODE, 1, supply)


CORE_STATE = ["let core_ua = -i(vsup) * 1e6", "let top_v = v(xdut.top)",
              "let string_v = v(xdut.xcore.b) - v(xdut.xcore.bot)",
              "let released = v(xdut.released) gt 0.9 * v(vdd)",
              'echo "core_state $&core_ua $&top_v $&string_v $&released"']


def core_supply_deck(env, netlist, start):
    vdd = float(env["SIGNOFF_VDD"])
    step = 0.02 if vdd >= trim_bench.TRIM_VDD else -0.02
    return "\n".join([f"* model: core block at code {model.REFERENCE_CODE} over supply, 27 C",
                      core_circuit(env, netlist, trim_bench.TRIM_VDD), start,
                      ".control", "set wr_singlescale", "set filetype=ascii", bench.FROM_NODESET,
                      f"option temp={trim_bench.TRIM_TEMP}", "op", *CORE_STATE,
                      f"dc vsup {trim_bench.TRIM_VDD} {SUPPLIES[0] - 0.001} {-trim_bench.SUPPLY_STEP}",
                      trim_bench.PTAT, "wrdata core_low_supply.txt v(xdut.top) ptat",
                      f"dc vsup {trim_bench.TRIM_VDD} {SUPPLIES[-1] + 0.001} {trim_bench.SUPPLY_STEP}",
                      trim_bench.PTAT, "wrdata core_high_supply.txt v(xdut.top) ptat",
                      f"dc vsup {trim_bench.TRIM_VDD} {vdd + step / 20} {step}", "write core_corner.raw all",
                      ".endc", ".end", ""])


def core_temperature_deck(env, netlist, start):
    lines = [f"* model: core block at code {model.REFERENCE_CODE} over temperature",
             core_circuit(env, netlist, float(env["SIGNOFF_VDD"])), start,
             ".control", "set wr_singlescale", bench.FROM_NODESET]
    names = " ".join(CORE)
    for tag, (first, last, step) in (("hot", (30, HIGH_C, STEP_C)), ("cold", (20, LOW_C, -STEP_C))):
        lines.append(f"dc temp {first} {last} {step}")
        lines += [f"let {name} = {expression}" for name, expression in CORE.items()]
        lines.append(f"wrdata core_{tag}.txt {names}")
    return "\n".join(lines + [".endc", ".end", ""])


def core_state(log):
    rows = [line.split() for line in log.splitlines() if line.startswith("core_state ")]
    if len(rows) != 1 or len(rows[0]) != 5:
        raise bench.BenchError("core block: no operating point line in the log")
    core, top, string, released = (float(word) for word in rows[0][1:])
    if released != 1.0 or core < 1.0 or string < trim_bench.WORKING_STRING_V or abs(top / 0.5 - 1) > 0.1:
        raise bench.BenchError(f"core block: not the working state (supply {core:.3f} uA, top {top:.5f} V, "
                               f"string {string * 1e3:.2f} mV, released {released:g})")
    return core, top


def core_block(env, netlist, folder):
    """The core block's sweeps: {quantity: values} over temperature, and (supplies, top) at 27 C."""
    start = bench.nodeset(folder / f"nodes_high_{model.REFERENCE_CODE}.txt")
    log = bench.run(core_supply_deck(env, netlist, start), folder, "core_supply")
    core_state(log)
    low = model.table(folder / "core_low_supply.txt", 3)
    high = model.table(folder / "core_high_supply.txt", 3)
    rows = np.concatenate([low[::-1], high[1:]])
    if np.min(rows[:, 2]) < trim_bench.WORKING_STRING_V:
        raise bench.BenchError("core block: the supply sweep left the working state")

    start = bench.nodeset_lines(bench.raw_last_point(folder / "core_corner.raw"))
    bench.run(core_temperature_deck(env, netlist, start), folder, "core_temperature")
    columns = 1 + len(CORE)
    hot = model.table(folder / "core_hot.txt", columns)
    cold = model.table(folder / "core_cold.txt", columns)
    sweep = np.concatenate([cold[::-1], hot])
    values = {name: sweep[:, 1 + index] for index, name in enumerate(CORE)}
    temps = sweep[:, 0]
    model.same_points(temps, GRID, "core block")
    if np.min(values["ptat"]) < trim_bench.WORKING_STRING_V:
        raise bench.BenchError("core block: the temperature sweep left the working state")
    return temps, values, (rows[:, 0], rows[:, 1])


# buffer block: the buffer alone on the core's gate lines, loaded as in use

def buffer_deck(env, netlist, temps, core):
    lines = ["* model: buffer alone, its gate lines at the core block's voltages",
             f".include {env['SIGNOFF_HEADER']}", netlist,
             ".options method=gear reltol=1e-4 rshunt=1e14",
             f"vsup vdd 0 dc {env['SIGNOFF_VDD']}", "vpg pg 0 dc 0.7", "vpv pv 0 dc 0.7",
             "vin inp 0 dc 0.5 ac 1", "xbuf vdd 0 pg pv inp out buffer",
             f"rload out 0 {LOAD_OHMS:g}", "cload out 0 10p", "iload out 0 dc 0", ".control"]
    for index, temp in enumerate(temps):
        lines += [f"option temp={temp:g}", f"alter vpg dc={core['pg'][index]:.9g}",
                  f"alter vpv dc={core['pv'][index]:.9g}"]
        for name, share in (("high", 1.0), ("low", 0.5)):
            lines += [f"alter vin dc={share * core['top'][index]:.9g}", "op", "let offset = v(out) - v(inp)",
                      "let input = i(vin)", f'echo "buffer_point {name} {temp:g} $&offset $&input"']

    # output resistance and bandwidth at 27 C and the 0.50 V input
    at = int(np.argmin(np.abs(np.asarray(temps) - model.T_REF_C)))
    lines += [f"option temp={model.T_REF_C:g}", f"alter vpg dc={core['pg'][at]:.9g}",
              f"alter vpv dc={core['pv'][at]:.9g}", f"alter vin dc={core['top'][at]:.9g}"]
    for load in (0, 1):
        lines += [f"alter iload dc={load}u", "op", "let drop = v(out) - v(inp)", f'echo "buffer_load {load}e-6 $&drop"']
    lines += ["alter iload dc=0", "ac dec 20 100 100meg", "let gain = mag(v(out))", "wrdata buffer_ac.txt gain"]
    return "\n".join(lines + [".endc", ".end", ""])


def buffer_block(env, netlist, folder, temps, core):
    """{range: (offset, input current)} over GRID with no load, the output resistance and the bandwidth."""
    grid = {key: np.interp(GRID, temps, core[key]) for key in core}
    log = bench.run(buffer_deck(env, netlist, GRID, grid), folder, "buffer")
    points = {name: {} for name in RANGES}
    loads = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "buffer_point" and words[1] in points:
            points[words[1]][float(words[2])] = (float(words[3]), float(words[4]))
        elif len(words) == 3 and words[0] == "buffer_load":
            loads[float(words[1])] = float(words[2])
    for name in RANGES:
        if sorted(points[name]) != sorted(GRID.tolist()):
            raise bench.BenchError(f"buffer: points at {sorted(points[name])} C only in the {name} range")
    if len(loads) != 2:
        raise bench.BenchError("buffer: no output at both loads")
    r_out = model.output_resistance(list(loads), list(loads.values()))
    response = model.table(folder / "buffer_ac.txt", 2)

    # The offsets were taken under the 1 Mohm load, and the model drops its own load current
    # across r_out, so the model's offset is the unloaded one.
    found = {}
    for name, share in (("high", 1.0), ("low", 0.5)):
        offset = np.array([points[name][temp][0] for temp in GRID])
        output = share * grid["top"] + offset
        found[name] = (offset + r_out * output / LOAD_OHMS, np.array([points[name][temp][1] for temp in GRID]))
    return found, r_out, model.bandwidth(response[:, 0], response[:, 1])


# the model in ngspice

def compile_model(folder):
    target = folder / "beicor.osdi"
    try:
        done = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError:
        raise bench.BenchError("openvaf is not on PATH") from None
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise bench.BenchError(f"openvaf failed on {VERILOG_A.name} (openvaf.log)")
    return target


def model_deck(osdi, card, code, high, supply, analyses):
    """The Verilog-A model with its pins and load as the transistors have them, then analyses."""
    return "\n".join([f"* model: Verilog-A at code {code}, {'0.50' if high else '0.25'} V range",
                      ".control", f"pre_osdi {osdi}", ".endc", card,
                      trim_bench.pin_sources(code, int(high), supply),
                      "nmodel vdd 0 vref range trim4 trim3 trim2 trim1 trim0 beicor_model",
                      f"rload vref 0 {LOAD_OHMS:g}", "cload vref 0 10p",
                      ".control", "set wr_singlescale", *analyses, ".endc", ".end", ""])


def run_model(folder, osdi, card, code, high, supply):
    """(supplies, vref) at 27 C and (temps, vref) at the supply, from the Verilog-A model."""
    work = folder / f"model_{'high' if high else 'low'}"
    work.mkdir(exist_ok=True)
    analyses = [f"option temp={trim_bench.TRIM_TEMP}",
                f"dc vsup {SUPPLIES[0]} {SUPPLIES[-1] + 0.001} {trim_bench.SUPPLY_STEP}",
                "wrdata model_supply.txt v(vref)", f"alter vsup dc={supply}",
                f"dc temp {LOW_C} {HIGH_C} {STEP_C}", "wrdata model_temperature.txt v(vref)"]
    bench.run(model_deck(osdi, card, code, high, supply, analyses), work, "model")
    supplies = model.table(work / "model_supply.txt", 2)
    temps = model.table(work / "model_temperature.txt", 2)
    return (supplies[:, 0], supplies[:, 1]), (temps[:, 0], temps[:, 1])


def at_temps(temps, values, scale=1e6, wanted=REPORT_C):
    return " ".join(f"{values[int(np.argmin(np.abs(temps - temp)))] * scale:+.1f}" for temp in wanted)


def extract(env, netlist, folder):
    """Every model parameter at this run's corner, and what the comment lines report."""
    design = design_values(folder)
    ohms = resistor_ohms(env, folder, design)
    parameters = model.structure(design, ohms, (ROOT / "spice" / "summer.spice").read_text(),
                                 (ROOT / "spice" / "core.spice").read_text())

    temps, core, (supplies, tops) = core_block(env, netlist, folder)
    vdd = float(env["SIGNOFF_VDD"])
    fit = model.vbe3(temps, core["c3"])
    parameters.update(t_ref=model.T_REF_C + eta.KELVIN, code_ref=model.REFERENCE_CODE,
                      vg0=fit["vg0"], eta=fit["eta"], vbe3_ref=fit["vbe3_ref"])
    parameters.update(model.pair(temps, core["dvbe"]))
    for name in ("a1", "a2", "a3"):
        for order, value in enumerate(model.polynomial(temps, core[name], what=f"{name} offset")):
            parameters[f"{name}_o{order}"] = value
    parameters.update(vdd_ref=vdd, line=model.line_coefficient(supplies, tops, vdd))

    buffer, r_out, f_bw = buffer_block(env, netlist, folder, temps, core)
    for name in RANGES:
        offset, current = buffer[name]
        for order, value in enumerate(model.polynomial(GRID, offset, what=f"buffer {name} offset")):
            parameters[f"buffer_{name}_o{order}"] = value
        for order, value in enumerate(model.polynomial(GRID, current, what=f"buffer {name} input current")):
            parameters[f"buffer_{name}_i{order}"] = value
    parameters.update(r_out=r_out, f_bw=f_bw)

    notes = [f"# design: R_ref {parameters['r_ref'] / 1e3:.3f} k, R2 {parameters['r2'] / 1e3:.3f} k, "
             f"R_NL {parameters['r_nl'] / 1e3:.3f} k, R1 {model.r1(parameters, 0) / 1e3:.3f} k at code 0 "
             f"less {parameters['r1_segment']:.1f} ohm a code, p {parameters['p']:.4f}, m_P {parameters['m_p']:g}, "
             f"m_V {parameters['m_v']:g}, copy 1/{parameters['n_copy']:g}",
             f"# core block at code {model.REFERENCE_CODE}: Vg0 {fit['vg0']:.5f} V, eta {fit['eta']:.4f}, "
             f"Vbe3 {fit['vbe3_ref'] * 1e3:.3f} mV at 27 C (fit within {fit['residual'] * 1e6:.1f} uV), "
             f"dVbe/(VT ln8) {parameters['pair0']:.5f} {parameters['pair1']:+.3e}/K {parameters['pair2']:+.3e}/K2, "
             f"line {parameters['line'] * 1e3:+.4f} ppm/mV",
             "# offsets (uV) at " + ", ".join(f"{temp} C" for temp in REPORT_C) + ": "
             f"A1 {at_temps(temps, core['a1'])}; A2 {at_temps(temps, core['a2'])}; A3 {at_temps(temps, core['a3'])}; "
             f"buffer, unloaded, {at_temps(GRID, buffer['high'][0])} (0.50 V), {at_temps(GRID, buffer['low'][0])} (0.25 V)",
             f"# buffer: input current (pA) {at_temps(GRID, buffer['high'][1], 1e12)} (0.50 V), "
             f"{at_temps(GRID, buffer['low'][1], 1e12)} (0.25 V); output resistance {r_out:.2f} ohm, "
             f"bandwidth {f_bw / 1e3:.2f} kHz"]
    return parameters, notes


def main():
    try:
        env = bench.environment()
        folder = Path(env["SIGNOFF_DIR"])
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
        vdd = float(env["SIGNOFF_VDD"])

        _, _, codes, outputs = trim_bench.trim_search(env, netlist, folder)
        parameters, notes = extract(env, netlist, folder)
        osdi = compile_model(folder)
        card = model.model_card("beicor_model", "beicor", parameters, model.va_parameters(VERILOG_A.read_text()))
        (folder / "beicor_model.spice").write_text(card)

        measured, measured_supply = transistor_sweeps(env, netlist, folder, codes)
        curves, supply_curves = {}, {}
        for name, code in codes.items():
            modelled_supply, modelled = run_model(folder, osdi, card, code, name == "high", vdd)
            model.same_points(modelled[0], measured[name][0], f"{name} range over temperature")
            model.same_points(modelled_supply[0], measured_supply[name][0], f"{name} range over supply", 1e-4)
            curves[name] = (measured[name][0], modelled[1], measured[name][1])
            supply_curves[name] = (measured_supply[name][0], modelled_supply[1], measured_supply[name][1])
        error, label, where = model.largest_error(curves)

        # for the records outside CI (make model-codes and the like), which read this run's folder
        summary = {"corner": env.get("SIGNOFF_CORNER", ""), "vdd": vdd, "codes": codes,
                   "search": {name: {str(code): value for code, value in found.items()}
                              for name, found in outputs.items()},
                   "parameters": parameters, "error_mv": error * 1e3,
                   "transistors": {name: {"temps": curves[name][0].tolist(), "vref": curves[name][2].tolist(),
                                          "supplies": supply_curves[name][0].tolist(),
                                          "vref_supply": supply_curves[name][2].tolist()} for name in codes}}
        (folder / "model.json").write_text(json.dumps(summary, indent=1) + "\n")
    except (bench.BenchError, model.ModelError, eta.FitError, trim.TrimError, tc.SweepError, SettleError,
            kit.KitError, OSError, ValueError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    for line in notes:
        print(line)
    for name, code in codes.items():
        temps, modelled, measured = curves[name]
        worst, _, at = model.largest_error({name: curves[name]})
        print(f"# {name} range, code {code}: transistors {measured.min() * 1e3:.4f} to {measured.max() * 1e3:.4f} mV, "
              f"model - transistors (uV) at {', '.join(f'{t} C' for t in REPORT_C)}: "
              f"{at_temps(temps, modelled - measured)}; largest {worst * 1e3:.4f} mV at {at:g} C")
        supply_error, _, supply_at = model.largest_error({name: supply_curves[name]})
        print(f"# {name} range over {SUPPLIES[0]} to {SUPPLIES[-1]} V at 27 C: largest difference "
              f"{supply_error * 1e3:.4f} mV at {supply_at:g} V")
    print(f"# largest difference in the {label} range at {where:g} C")
    print(f"error_mv = {error * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    with contextlib.suppress(BrokenPipeError):
        sys.exit(main())
