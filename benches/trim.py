#!/usr/bin/env python3
"""Trim bench: one sample's untrimmed output, trim search, trim range, box TC and trimmed output."""

import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from beicor import bench, tc, trim  # noqa: E402
from beicor.settle import SettleError, read_columns  # noqa: E402

TRIM_TEMP, TRIM_VDD = 27, 1.2
SUPPLIES = (1.14, 1.2, 1.26, 1.32)
SUPPLY_STEP = 0.06
TEMPS = (-20, 100, 10)
UNTRIMMED = 16


def pin_sources(code, high, supply):
    """The supply vsup through 1 ohm, and the range and trim pins through 10 kohm."""
    # Each pin is the supply times a 0 or 1 source of its own, so that the pins follow the supply
    # in its sweeps and in the supply ramp of an operating point, and a code is set by altering
    # five sources. (Pins driven from one swept code source went through every code during the
    # supply ramp, and at ss the ramp's transient failed on it.)
    lines = [f"vsup vdd_drive 0 dc {supply}", "rsup vdd_drive vdd 1", f"vhigh high 0 dc {high}",
             "brange range_drive 0 v = v(vdd_drive) * v(high)", "rrange range range_drive 10k"]
    for bit in range(5):
        lines += [f"vbit{bit} bit{bit} 0 dc {(code >> bit) & 1}",
                  f"btrim{bit} trim{bit}_drive 0 v = v(vdd_drive) * v(bit{bit})",
                  f"rtrim{bit} trim{bit} trim{bit}_drive 10k"]
    return "\n".join(lines)


def circuit(env, netlist, code=16, high=1, supply=TRIM_VDD):
    return f""".include {env['SIGNOFF_HEADER']}
{netlist}
{bench.top_subckt()}
.options method=gear reltol=1e-4 rshunt=1e14
{pin_sources(code, high, supply)}
xdut vdd 0 vref range trim4 trim3 trim2 trim1 trim0 beicor
rload vref 0 1meg
cload vref 0 10p
"""


def set_code(code):
    """Control lines that put code on the pins."""
    return [f"alter vbit{bit} dc={(code >> bit) & 1}" for bit in range(5)]


def search_deck(env, netlist, name, codes, taps=False, start="", first=None):
    # One operating point a code, one range a run: from the supply ramp, or by Newton from a
    # nodeset. DC sweeps across code changes gave false solutions at some codes and stopped at
    # others (doc/failures/op-convergence.rst).
    lines = [f"* trim search at 27 C and 1.2 V, {name} range",
             circuit(env, netlist, high=int(name == "high")), start, ".control",
             bench.FROM_NODESET if start else (first or bench.FIRST_OP),
             f"option temp={TRIM_TEMP}"]
    for code in codes:
        lines += set_code(code) + ["op", "let vref_v = v(vref)",
                  "let string_v = v(xdut.xcore.b) - v(xdut.xcore.bot)", "let core_ua = -i(vsup) * 1e6",
                  "let hold_v = v(xdut.released) / v(vdd)",
                  f'echo "search {code} $&vref_v $&string_v $&core_ua $&hold_v"',
                  f"print all > nodes_{name}_{code}.txt"]
        if taps:
            names = ["b"] + [f"t{tap}" for tap in range(1, trim.CODES)]
            lines += [f"let tap{tap} = v(xdut.xcore.{node}) - v(xdut.xcore.bot)" for tap, node in enumerate(names)]
            lines.append(f'echo "taps {code} ' + " ".join(f"$&tap{tap}" for tap in range(trim.CODES)) + '"')
    return "\n".join(lines + [".endc", ".end", ""])


def decoder_deck(env, netlist, codes):
    """The decoder alone at 1.2 V and 27 C, every net written at each code."""
    # a drawn core's netlist is flat, so the decoder alone comes from its schematic
    if ".subckt decoder " not in netlist.lower():
        netlist += (bench.ROOT / "spice" / "decoder.spice").read_text()
    lines = [f"* decoder levels at {TRIM_VDD} V", f".include {env['SIGNOFF_HEADER']}", netlist,
             ".options method=gear reltol=1e-4 rshunt=1e14", f"vdd vdd 0 dc {TRIM_VDD}"]
    lines += [f"vtrim{bit} trim{bit} 0 dc 0" for bit in range(5)]
    lines += ["xdec vdd 0 trim4 trim3 trim2 trim1 trim0 " + " ".join(f"sel{k}" for k in range(trim.CODES)) + " decoder",
              ".control", f"option temp={TRIM_TEMP}"]
    for code in codes:
        lines += [f"alter vtrim{bit} dc={TRIM_VDD * ((code >> bit) & 1)}" for bit in range(5)]
        lines += ["op", f"print all > decoder_{code}.txt"]
    return "\n".join(lines + [".endc", ".end", ""])


def code_start(base, levels, code):
    """A nodeset for code from the operating point of another code (base, a 'print all' file):
    the decoder's nets and the select lines at their levels for code (levels, a 'print all' file
    of the decoder alone). Newton from the other code's nodeset alone did not converge
    (doc/failures/op-convergence.rst)."""
    voltages = {}
    for path, prefix in ((base, ""), (levels, "xdut.xcore.")):
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if (len(words) == 3 and words[1] == "=" and "#" not in words[0]
                    and (path == base or words[0].startswith(("xdec.", "sel")))):
                name = prefix + words[0]
                if path != base and name not in voltages:
                    # in a drawn core's flat netlist the decoder's net xdec.n is xdec_n, and
                    # a net that the layout merged has no name of its own
                    name = prefix + words[0].replace(".", "_", 1)
                    if name not in voltages:
                        continue
                try:
                    voltages[name] = float(words[2])
                except ValueError:
                    raise bench.BenchError(f"{path}: unreadable voltage {line.strip()!r}") from None
    if voltages.get(f"xdut.xcore.sel{code}", 0) < 0.9 * TRIM_VDD:
        raise bench.BenchError(f"{levels}: select line sel{code} is not high")
    return bench.nodeset_lines(voltages)


PTAT = "let ptat = v(xdut.xcore.b) - v(xdut.xcore.bot)"
# the PTAT string carries 50 to 75 mV in the working state and under a millivolt in the
# low-current state
WORKING_STRING_V = 0.03


def working_sweep(path, columns=3):
    """A sweep's (scale, vref) rows, once every point is in the working state."""
    table = read_columns(path, columns)
    low = table[table[:, 2] < WORKING_STRING_V]
    if len(low):
        raise bench.BenchError(f"{path.name}: the PTAT string falls to {low[0, 2] * 1e3:.3f} mV at "
                               f"{low[0, 0]:g}, a state other than the working one")
    return table[:, :2]


def supply_deck(env, netlist, name, code, start):
    # At 27 C, out from the search's own solution at the chosen code (nodeset, 1.2 V) to every
    # supply, and to the corner's supply in fine steps, whose last point starts the temperature
    # sweeps: at ff_100C_1v32 Newton did not reach 1.32 V from the 1.2 V nodeset, and gmin
    # stepping took minutes (doc/failures/op-convergence.rst).
    vdd = float(env["SIGNOFF_VDD"])
    step = 0.02 if vdd >= TRIM_VDD else -0.02
    return "\n".join([f"* {name} range at code {code} over supply",
                      circuit(env, netlist, code, int(name == "high"), TRIM_VDD), start,
                      ".control", "set wr_singlescale", "set filetype=ascii", bench.FROM_NODESET,
                      f"option temp={TRIM_TEMP}",
                      f"dc vsup {TRIM_VDD} {SUPPLIES[0] - 0.001} {-SUPPLY_STEP}", PTAT,
                      f"wrdata low_supply_{name}.txt v(vref) ptat",
                      f"dc vsup {TRIM_VDD} {SUPPLIES[-1] + 0.001} {SUPPLY_STEP}", PTAT,
                      f"wrdata high_supply_{name}.txt v(vref) ptat",
                      f"dc vsup {TRIM_VDD} {vdd + step / 20} {step}", f"write corner_{name}.raw all",
                      ".endc", ".end", ""])


def temperature_deck(env, netlist, name, code, start):
    # from 27 C at the corner's supply, out to 100 C and down to -20 C
    return "\n".join([f"* {name} range at code {code} over temperature",
                      circuit(env, netlist, code, int(name == "high"), float(env["SIGNOFF_VDD"])), start,
                      ".control", "set wr_singlescale", bench.FROM_NODESET,
                      f"dc temp 30 {TEMPS[1]} {TEMPS[2]}", PTAT, f"wrdata hot_{name}.txt v(vref) ptat",
                      f"dc temp 20 {TEMPS[0]} {-TEMPS[2]}", PTAT, f"wrdata cold_{name}.txt v(vref) ptat",
                      ".endc", ".end", ""])


def working_rows(log, name):
    """{code: [vref, string, core, hold]} for every code whose operating point is the working state."""
    table = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "search":
            try:
                row = [float(word) for word in words[2:]]
            except ValueError:
                continue
            vref, _, core, hold = row
            if (core >= 1.0 and hold >= 0.9 and row[1] >= WORKING_STRING_V
                    and abs(vref / bench.NOMINAL[name] - 1) <= 0.1):
                table[int(words[1])] = row
    return table


def search(env, netlist, folder, name, codes, tag, taps=False, starts=None):
    """Released working operating points for codes, and the log that holds each one. Without
    starts, one deck from the supply ramp; with starts (code -> nodeset), one deck a code."""
    if starts is None:
        log = bench.run(search_deck(env, netlist, name, codes, taps), folder, tag, strict=False)
        table = working_rows(log, name)
        logs = {code: log for code in table}
    else:
        table, logs = {}, {}
        for code in codes:
            log = bench.run(search_deck(env, netlist, name, [code], taps, starts(code)), folder,
                            f"{tag}_{code}", strict=False)
            found = working_rows(log, name)
            if code in found:
                table[code], logs[code] = found[code], log
    # a code that did not reach the working state comes up from its own supply ramp in a deck
    # of its own
    for code in [code for code in codes if code not in table]:
        other = bench.other_op(bench.FIRST_OP)
        retry = bench.run(search_deck(env, netlist, name, [code], taps, first=other), folder,
                          f"{tag}_ramp{code}", strict=False)
        found = working_rows(retry, name)
        if code not in found:
            raise bench.BenchError(f"trim search: {name} range has no working operating point at code {code}, "
                                   f"from the nodeset nor from the supply ramp ({tag}_ramp{code}.log)")
        table[code], logs[code] = found[code], retry
    # R1 falls with every code, so the output and the PTAT current rise; a step down is a false
    # operating point
    ordered = sorted(table)
    falls = [code for low, code in zip(ordered, ordered[1:])
             if table[code][0] <= table[low][0] or table[code][1] <= table[low][1]]
    if falls:
        raise bench.BenchError(f"trim search: {name} range output does not rise at codes {falls}")
    return table, logs


def parse_taps(log, code):
    rows = [line.split() for line in log.splitlines() if line.startswith("taps ")]
    if len(rows) != 1 or rows[0][1] != str(code) or len(rows[0]) != trim.CODES + 2:
        raise bench.BenchError(f"trim search: no complete line of tap voltages at code {code}")
    return [float(word) for word in rows[0][2:]]


def measure(env, netlist, folder, name, base):
    """measure(codes) for trim.confirm_code: one deck a code, each by Newton from the untrimmed
    operating point (base, a 'print all' file) with the decoder's levels for the code."""
    runs = itertools.count()

    def run(codes):
        bench.run(decoder_deck(env, netlist, codes), folder, "decoder")
        starts = lambda code: code_start(base, folder / f"decoder_{code}.txt", code)  # noqa: E731
        table, _ = search(env, netlist, folder, name, codes, f"search_{name}_{next(runs)}", starts=starts)
        return {code: row[0] for code, row in table.items()}
    return run


def trim_search(env, netlist, folder):
    """Each range's code at 27 C and 1.2 V. Returns the untrimmed output, the tap voltages at
    the untrimmed code, {range: code} and {range: {code: output}}. The operating points are left
    in folder as nodes_<range>_<code>.txt."""
    ramp = bench.run(search_deck(env, netlist, "high", [UNTRIMMED], first=bench.SHORT_RAMP), folder, "ramp",
                     strict=False)
    starts = None
    if UNTRIMMED in working_rows(ramp, "high"):
        ramped = bench.nodeset(folder / f"nodes_high_{UNTRIMMED}.txt")
        starts = lambda code: ramped  # noqa: E731
    table, logs = search(env, netlist, folder, "high", [UNTRIMMED], "taps", taps=True, starts=starts)
    first = table[UNTRIMMED][0]
    taps = parse_taps(logs[UNTRIMMED], UNTRIMMED)
    untrimmed = folder / f"nodes_high_{UNTRIMMED}.txt"
    outputs, codes = {}, {}
    for name, known in (("high", {UNTRIMMED: first}), ("low", {})):
        scale = bench.NOMINAL[name] / bench.NOMINAL["high"]
        predicted = trim.predict_outputs(taps, UNTRIMMED, first * scale)
        codes[name], outputs[name] = trim.confirm_code(predicted, bench.NOMINAL[name],
                                                       measure(env, netlist, folder, name, untrimmed), known)
    return first, taps, codes, outputs


def main():
    env = bench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    try:
        first, taps, codes, outputs = trim_search(env, netlist, folder)
        r1 = trim.r1_figures_from_taps(taps)

        for name, code in codes.items():
            start = bench.nodeset(folder / f"nodes_{name}_{code}.txt")
            bench.run(supply_deck(env, netlist, name, code, start), folder, f"supply_{name}")
            start = bench.nodeset_lines(bench.raw_last_point(folder / f"corner_{name}.raw"))
            bench.run(temperature_deck(env, netlist, name, code, start), folder, f"temperature_{name}")
        figures = {"tc_ppm": [], "error_pct": []}
        for name, code in codes.items():
            sweep = np.concatenate([working_sweep(folder / f"cold_{name}.txt")[::-1],
                                    working_sweep(folder / f"hot_{name}.txt")])
            figures["tc_ppm"].append((name, tc.box_tc_ppm(sweep[:, 0], sweep[:, 1])))
            rows = np.concatenate([working_sweep(folder / f"low_supply_{name}.txt"),
                                   working_sweep(folder / f"high_supply_{name}.txt")])
            supplies = {round(row[0], 3): row[1] for row in rows}
            if sorted(supplies) != list(SUPPLIES):
                raise bench.BenchError(f"trim check: {name} range has outputs at {sorted(supplies)} V only")
            # the same code at 27 C and 1.2 V must give the search's output, or the sample changed
            # between runs; DC solutions reached along different sweeps differed by up to 0.05 %
            if abs(supplies[TRIM_VDD] / outputs[name][code] - 1) > 1e-3:
                raise bench.BenchError(f"trim check: {name} code {code} gives {supplies[TRIM_VDD]:.6f} V, "
                                       f"the search saw {outputs[name][code]:.6f} V")
            for supply in SUPPLIES:
                figures["error_pct"].append((f"{name} {supply} V", (supplies[supply] / bench.NOMINAL[name] - 1) * 100))
    except (bench.BenchError, trim.TrimError, tc.SweepError, SettleError, ValueError) as problem:
        print(f"trim: {problem}", file=sys.stderr)
        return 1

    for name, code in codes.items():
        print(f"# {name} range: code {code}, {outputs[name][code]:.5f} V; codes searched {sorted(outputs[name])}")
    print(f"code_high = {codes['high']}")
    print(f"code_low = {codes['low']}")
    print(f"untrimmed_mv = {first * 1e3:.4f}")
    print(f"span_pct = {r1['span_pct']:.4f}")
    print(f"step_pct = {r1['step_pct']:.4f}")
    for label, value in figures["tc_ppm"]:
        print(f"# tc {label}: {value:.3f} ppm/C")
        print(f"tc_ppm = {value:.4f}")
    for label, value in figures["error_pct"]:
        print(f"# error {label}: {value:+.4f} %")
        print(f"error_pct = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
