#!/usr/bin/env python3
"""Records outside CI from the Verilog-A model: all codes, full temperature curves and supply, at each corner."""

import argparse
import json
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import model as model_bench  # noqa: E402
import trim as trim_bench  # noqa: E402
from beicor import bench, model, records, tc  # noqa: E402

OUT = ROOT / "build" / "model"
DOCUMENT = ROOT / "doc" / "model.rst"
CONFIG = "signoff/beicor.toml"
RANGES = model_bench.RANGES
NOMINAL = bench.NOMINAL
# what a model bench run depends on
INPUTS = ["benches", "beicor", "model", "spice", "layout", "signoff"]


class Run:
    """One corner's model bench run: its summary, or the reason that there is none."""

    def __init__(self, corner):
        self.corner = corner
        self.folder = OUT / "runs" / corner / "spec" / "model" / corner
        self.summary, self.problem = None, None
        try:
            self.summary = json.loads((self.folder / "model.json").read_text())
        except (OSError, ValueError) as error:
            self.problem = f"no model bench result ({why_failed(self.folder) or error})"
        try:
            self.commit = (OUT / "commits" / f"{corner}.txt").read_text().strip()
        except OSError:
            self.commit = "unknown"

    def card(self):
        declared = model.va_parameters(model_bench.VERILOG_A.read_text())
        return model.model_card("beicor_model", "beicor", self.summary["parameters"], declared)


def why_failed(folder):
    """The bench's own last word on stderr, from the command log."""
    try:
        lines = (folder / "command.log").read_text().splitlines()
    except OSError:
        return ""
    said = [line for line in lines if line.startswith("model: ")]
    return said[-1] if said else ""


def commit():
    """The commit that a run is made from, marked where the files that make it differ."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *INPUTS], cwd=ROOT)
    return (head.stdout.strip() or "unknown") + (" with local changes" if changed.returncode else "")


def run_bench(corners):
    """The model bench at each corner, one after another; a failed corner is kept as failed."""
    status = 0
    (OUT / "commits").mkdir(parents=True, exist_ok=True)
    for corner in corners:
        # signoff takes an output folder only if it wrote everything in it
        (OUT / "commits" / f"{corner}.txt").write_text(commit() + "\n")
        command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0",
                   "--out", str(OUT / "runs" / corner)]
        print(" ".join(command), flush=True)
        done = subprocess.run(command, cwd=ROOT)
        status |= done.returncode != 0
    return status


def runs(corners):
    """A Run for each corner, running the bench first where it has not been run."""
    missing = [corner for corner in corners if not (OUT / "commits" / f"{corner}.txt").is_file()]
    if missing:
        run_bench(missing)
    return [Run(corner) for corner in corners]


def simulate(run, osdi, code, high, supply, analyses, tag):
    work = OUT / "records" / run.corner / tag
    work.mkdir(parents=True, exist_ok=True)
    return bench.run(model_bench.model_deck(osdi, run.card(), code, high, supply, analyses), work, "record"), work


def codes_record(run, osdi):
    """{range: vref at each code} at 27 C and 1.2 V, where the trim search ran."""
    found = {}
    for name in RANGES:
        lines = [f"option temp={trim_bench.TRIM_TEMP}"]
        for code in range(model.CODES):
            lines += trim_bench.set_code(code) + ["op", "let vref_v = v(vref)", f'echo "code {code} $&vref_v"']
        log, _ = simulate(run, osdi, 0, name == "high", trim_bench.TRIM_VDD, lines, f"codes_{name}")
        values = {}
        for line in log.splitlines():
            words = line.split()
            if len(words) == 3 and words[0] == "code":
                values[int(words[1])] = float(words[2])
        if sorted(values) != list(range(model.CODES)):
            raise model.ModelError(f"{run.corner}: the {name} range gave outputs at {len(values)} codes")
        found[name] = np.array([values[code] for code in range(model.CODES)])
    return found


def temperature_record(run, osdi):
    """{range: (temps, vref)} from -20 to 100 C in 1 C steps at the trimmed code and the corner's supply."""
    found = {}
    for name in RANGES:
        lines = ["dc temp -20 100 1", "wrdata temperature.txt v(vref)"]
        _, work = simulate(run, osdi, run.summary["codes"][name], name == "high", run.summary["vdd"], lines,
                           f"temperature_{name}")
        rows = model.table(work / "temperature.txt", 2)
        found[name] = (rows[:, 0], rows[:, 1])
    return found


def supply_record(run, osdi):
    """{range: (supplies, vref)} from 1.14 to 1.32 V in 10 mV steps at 27 C and the trimmed code."""
    found = {}
    for name in RANGES:
        lines = [f"option temp={trim_bench.TRIM_TEMP}", "dc vsup 1.14 1.3201 0.01", "wrdata supply.txt v(vref)"]
        _, work = simulate(run, osdi, run.summary["codes"][name], name == "high", run.summary["vdd"], lines,
                           f"supply_{name}")
        rows = model.table(work / "supply.txt", 2)
        found[name] = (rows[:, 0], rows[:, 1])
    return found


def codes_rows(run, found, table):
    rows = []
    for name in RANGES:
        values = found[name]
        steps = np.diff(values) / values[model.REFERENCE_CODE] * 100
        searched = {int(code): value for code, value in run.summary["search"][name].items()}
        difference = max(abs(values[code] - value) for code, value in searched.items())
        table += [f"{run.corner},{name},{code},{value:.7f}" for code, value in enumerate(values)]
        rows.append([run.corner, name, f"{values[0] * 1e3:.3f}", f"{values[16] * 1e3:.3f}", f"{values[31] * 1e3:.3f}",
                     f"{steps.min():.3f} to {steps.max():.3f}", str(run.summary["codes"][name]),
                     f"{difference * 1e3:.3f} (codes {', '.join(map(str, sorted(searched)))})"])
    return rows


def temperature_rows(run, found, table):
    rows = []
    for name in RANGES:
        temps, values = found[name]
        measured = run.summary["transistors"][name]
        at = {temp: values[int(np.argmin(np.abs(temps - temp)))] for temp in (-20, 27, 100)}
        grid = np.interp(measured["temps"], temps, values)
        error = np.max(np.abs(grid - np.array(measured["vref"])))
        table += [f"{run.corner},{name},{temp:g},{value:.7f}" for temp, value in zip(temps, values)]
        rows.append([run.corner, name, str(run.summary["codes"][name]),
                     " / ".join(f"{at[temp] * 1e3:.3f}" for temp in at),
                     f"{tc.box_tc_ppm(temps, values):.2f}", f"{tc.box_tc_ppm(measured['temps'], measured['vref']):.2f}",
                     f"{error * 1e3:.3f}"])
    return rows


def supply_rows(run, found, table):
    rows = []
    for name in RANGES:
        supplies, values = found[name]
        measured = run.summary["transistors"][name]
        error = np.max(np.abs(np.interp(measured["supplies"], supplies, values) - np.array(measured["vref_supply"])))
        relative = (values / NOMINAL[name] - 1) * 100
        table += [f"{run.corner},{name},{supply:.3f},{value:.7f}" for supply, value in zip(supplies, values)]
        rows.append([run.corner, name, str(run.summary["codes"][name]),
                     f"{values[0] * 1e3:.3f} / {values[-1] * 1e3:.3f}",
                     f"{(values[-1] - values[0]) / (supplies[-1] - supplies[0]) * 1e3:+.3f}",
                     f"{relative.min():+.3f} to {relative.max():+.3f}", f"{error * 1e3:.3f}"])
    return rows


RECORDS = {
    "codes": (codes_record, codes_rows, "corner,range,code,vref_v",
              ["Corner", "Range", "Code 0 (mV)", "Code 16 (mV)", "Code 31 (mV)", "Step (% of code 16)",
               "Trimmed code", "Model - transistors at the searched codes (mV)"],
              "vref at every code, 27 C and 1.2 V"),
    "temperature": (temperature_record, temperature_rows, "corner,range,temp_c,vref_v",
                    ["Corner", "Range", "Code", "vref at -20 / 27 / 100 C (mV)", "Box TC, model (ppm/C)",
                     "Box TC, transistors (ppm/C)", "Model - transistors (mV)"],
                    "vref from -20 to 100 C at the trimmed code and the corner's supply"),
    "supply": (supply_record, supply_rows, "corner,range,vdd_v,vref_v",
               ["Corner", "Range", "Code", "vref at 1.14 / 1.32 V (mV)", "Slope (mV/V)", "Error against nominal (%)",
                "Model - transistors (mV)"],
               "vref from 1.14 to 1.32 V at 27 C and the trimmed code"),
}


def record(kind, corners):
    make, rows_of, header, columns, what = RECORDS[kind]
    found_runs = runs(corners)
    osdi = model_bench.compile_model(OUT)
    table, rows, failures = [header], [], []
    for run in found_runs:
        try:
            if run.problem:
                raise model.ModelError(run.problem)
            rows += rows_of(run, make(run, osdi), table)
        except (model.ModelError, bench.BenchError, tc.SweepError, KeyError) as problem:
            failures.append(f"{run.corner}: {problem}")
    path = OUT / f"{kind}.csv"
    path.write_text("\n".join(table) + "\n")

    commits = sorted({run.commit for run in found_runs})
    body = textwrap.wrap(f"Made by ``make model-{kind}`` ({what}) from the model bench runs of commit "
                         f"{', '.join(commits)}, with the parameters that each run extracted at its corner. The "
                         f"whole table is in build/model/{kind}.csv.", 100)
    body += ["", records.list_table(columns, rows)] if rows else []
    if failures:
        body += ["", "Not recorded:", ""] + [f"* {failure}" for failure in failures]
    DOCUMENT.write_text(records.replace_section(DOCUMENT.read_text(), kind, "\n".join(body)))
    print(f"wrote {path} and the {kind} records in {DOCUMENT.relative_to(ROOT)}")
    for failure in failures:
        print(f"model-{kind}: {failure}", file=sys.stderr)
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["run"] + list(RECORDS))
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args()
    if args.what == "run":
        return run_bench(args.corners)
    try:
        return record(args.what, args.corners)
    except (model.ModelError, bench.BenchError, records.RecordError, OSError) as problem:
        print(f"model-{args.what}: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
