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


def circuit(env, netlist, step=16, high=1, supply=TRIM_VDD):
    # All five pins follow one source: at an integer value i they sit at the rails for code
    # i ^ (i >> 1) (Gray order), whose bit k is bit k + 1 of i + 2^k. Between integers the one
    # changing bit ramps over half a step.
    pins = []
    for bit in range(5):
        period, rise = 2 ** (bit + 2), 2 ** (bit + 1)
        phase = f"(v(code) + {2 ** bit} - {period} * floor((v(code) + {2 ** bit}) / {period}))"
        pins.append(f"btrim{bit} trim{bit}_drive 0 v = v(vdd_drive) * (min(max(({phase} - {rise - 0.75}) / 0.5, 0), 1)"
                    f" - min(max(({phase} - {period - 0.75}) / 0.5, 0), 1))")
        pins.append(f"rtrim{bit} trim{bit} trim{bit}_drive 10k")
    pins = "\n".join(pins)
    return f""".include {env['SIGNOFF_HEADER']}
{netlist}
{bench.top_subckt()}
.options method=gear reltol=1e-4 rshunt=1e14 klu
vsup vdd_drive 0 dc {supply}
rsup vdd_drive vdd 1
vcode code 0 dc {step}
vhigh high 0 dc {high}
brange range_drive 0 v = v(vdd_drive) * v(high)
rrange range range_drive 10k
{pins}
xdut vdd 0 vref range trim4 trim3 trim2 trim1 trim0 beicor
rload vref 0 1meg
cload vref 0 10p
"""


def search_deck(env, netlist, name, codes, taps=False, optran=None, start=""):
    # One operating point a code, one range a run, with a supply ramp as the last resort of each.
    # DC sweeps across code changes gave false solutions at some codes and stopped at others
    # (doc/failures/op-convergence.rst).
    lines = [f"* trim search at 27 C and 1.2 V, {name} range",
             circuit(env, netlist, high=int(name == "high")), start, ".control",
             optran or bench.optrans(env["SIGNOFF_PROCESS"])[0], f"option temp={TRIM_TEMP}"]
    for code in codes:
        lines += [f"alter vcode dc={gray_step(code)}", "op", "let vref_v = v(vref)",
                  "let string_v = v(xdut.xcore.b) - v(xdut.xcore.bot)", "let core_ua = -i(vsup) * 1e6",
                  "let hold_v = v(xdut.xstartup.hold_g) / v(vdd) * (v(xdut.xstartup.hold_v) gt 0.9 * v(vdd))",
                  f'echo "search {code} $&vref_v $&string_v $&core_ua $&hold_v"',
                  f"print all > nodes_{name}_{code}.txt"]
        if taps:
            names = ["b"] + [f"t{tap}" for tap in range(1, trim.CODES)]
            lines += [f"let tap{tap} = v(xdut.xcore.{node}) - v(xdut.xcore.bot)" for tap, node in enumerate(names)]
            lines.append(f'echo "taps {code} ' + " ".join(f"$&tap{tap}" for tap in range(trim.CODES)) + '"')
    return "\n".join(lines + [".endc", ".end", ""])


def gray_step(code):
    """The sweep value at which the pins give code."""
    step = code
    for shift in (1, 2, 4):
        step ^= step >> shift
    return step


def nodeset(path):
    """.nodeset lines for every net of the instance, from a search run's operating point."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("xdut.") and "#" not in words[0]:
            lines.append(f".nodeset v({words[0]})={float(words[2]):.9g}")
    if len(lines) < 100:
        raise bench.BenchError(f"{path}: only {len(lines)} node voltages")
    return "\n".join(lines)


def check_deck(env, netlist, name, code, start):
    # Every sweep starts near 27 C and 1.2 V, from the search's own solution at that code as a
    # nodeset: solved from nothing, the first point of a sweep landed in a state with vref near
    # 1.1 V in 9 of 20 samples at tt.
    supply = float(env["SIGNOFF_VDD"])
    return "\n".join([f"* {name} range at code {code} over temperature and supply",
                      circuit(env, netlist, gray_step(code), int(name == "high"), supply), start,
                      ".control", "set wr_singlescale", bench.optrans(env["SIGNOFF_PROCESS"])[0],
                      f"dc temp 30 {TEMPS[1]} {TEMPS[2]}", f"wrdata hot_{name}.txt v(vref)",
                      f"dc temp 20 {TEMPS[0]} {-TEMPS[2]}", f"wrdata cold_{name}.txt v(vref)",
                      f"option temp={TRIM_TEMP}",
                      f"dc vsup {TRIM_VDD} {SUPPLIES[0] - 0.001} {-SUPPLY_STEP}", f"wrdata low_supply_{name}.txt v(vref)",
                      f"dc vsup {TRIM_VDD} {SUPPLIES[-1] + 0.001} {SUPPLY_STEP}", f"wrdata high_supply_{name}.txt v(vref)",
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
            if core >= 1.0 and hold >= 0.9 and abs(vref / bench.NOMINAL[name] - 1) <= 0.1:
                table[int(words[1])] = row
    return table


def search(env, netlist, folder, name, codes, tag, taps=False):
    """Released working operating points for codes, and the log that holds each one."""
    log = bench.run(search_deck(env, netlist, name, codes, taps), folder, tag, strict=False)
    table = working_rows(log, name)
    logs = {code: log for code in table}
    # A code that fails after another code's operating point in the same deck is run again in
    # a deck of its own, on each setting in turn: at ss_m20C_1v14 a second op in one deck
    # failed its transient while the same code from a fresh deck did not.
    for code in [code for code in codes if code not in table]:
        for attempt, optran in enumerate(bench.optrans(env["SIGNOFF_PROCESS"])):
            retry = bench.run(search_deck(env, netlist, name, [code], taps, optran), folder,
                              f"{tag}_code{code}_{attempt}", strict=False)
            found = working_rows(retry, name)
            if code in found:
                table[code], logs[code] = found[code], retry
                break
        else:
            raise bench.BenchError(f"trim search: {name} range has no working operating point at code {code} "
                                   f"in {len(bench.optrans(env['SIGNOFF_PROCESS'])) + 1} runs")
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


def measure(env, netlist, folder, name):
    """measure(codes) for trim.confirm_code: one deck a call, its own operating point a code.
    A nodeset from the untrimmed operating point doubled their time at tt."""
    runs = itertools.count()

    def run(codes):
        table, _ = search(env, netlist, folder, name, codes, f"search_{name}_{next(runs)}")
        return {code: row[0] for code, row in table.items()}
    return run


def main():
    env = bench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    try:
        table, logs = search(env, netlist, folder, "high", [UNTRIMMED], "taps", taps=True)
        first = table[UNTRIMMED][0]
        taps = parse_taps(logs[UNTRIMMED], UNTRIMMED)
        r1 = trim.r1_figures_from_taps(taps)
        outputs, codes = {}, {}
        for name, known in (("high", {UNTRIMMED: first}), ("low", {})):
            scale = bench.NOMINAL[name] / bench.NOMINAL["high"]
            predicted = trim.predict_outputs(taps, UNTRIMMED, first * scale)
            codes[name], outputs[name] = trim.confirm_code(predicted, bench.NOMINAL[name],
                                                           measure(env, netlist, folder, name), known)

        for name, code in codes.items():
            start = nodeset(folder / f"nodes_{name}_{code}.txt")
            bench.run(check_deck(env, netlist, name, code, start), folder, f"check_{name}")
        figures = {"tc_ppm": [], "error_pct": []}
        for name, code in codes.items():
            sweep = np.concatenate([read_columns(folder / f"cold_{name}.txt", 2)[::-1],
                                    read_columns(folder / f"hot_{name}.txt", 2)])
            figures["tc_ppm"].append((name, tc.box_tc_ppm(sweep[:, 0], sweep[:, 1])))
            rows = np.concatenate([read_columns(folder / f"low_supply_{name}.txt", 2),
                                   read_columns(folder / f"high_supply_{name}.txt", 2)])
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
