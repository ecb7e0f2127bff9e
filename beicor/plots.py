"""Datasheet pictures from the run folders of a sign-off run."""

import argparse
import io
import math
import re
import sys
from pathlib import Path

import numpy as np
from PIL import Image

from beicor import trim

CORNERS = ("tt_27C_1v20", "ss_m20C_1v14", "ff_100C_1v32")
NOMINAL = {"high": 0.50, "low": 0.25}
RANGE_LABEL = {"high": "0.50 V range", "low": "0.25 V range"}
UNTRIMMED = 16
# the PTAT string carries 50 to 75 mV in the working state and under a millivolt in the
# low-current state
WORKING_STRING_V = 0.03
STARTUP_CASE = "ramp_10u"
PSRR_HZ, NOISE_HZ = 1e3, 1e4
# a sweep may differ from its bench's printed figure by rounding only
AGREEMENT_DB, AGREEMENT = 0.05, 0.005
PICTURE_SIZE = (6.0, 4.0)
PICTURE_DPI = 100
LARGEST_BYTES = 60_000
PLOTS = ("vref_temperature", "vref_samples", "trim_transfer", "psrr", "startup", "noise")
COLORS = ("tab:blue", "tab:orange", "tab:green")


class PlotError(RuntimeError):
    pass


# reading

def read_table(path, columns):
    """A wrdata table of finite numbers with exactly the given number of columns."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as problem:
        raise PlotError(f"cannot read {path}: {problem.strerror or problem}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise PlotError(f"{path} line {number}: {len(words)} columns, expected {columns}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path} line {number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path} line {number}: not a finite number: {line.strip()}")
        rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} rows, a curve needs at least 2")
    return np.array(rows)


def read_log(path):
    try:
        return Path(path).read_text()
    except OSError as problem:
        raise PlotError(f"cannot read {path}: {problem.strerror or problem}") from None


def printed(log, name, path):
    """Every value that a bench printed as 'name = number'."""
    values = []
    for line in log.splitlines():
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise PlotError(f"{path}: unreadable {name}: {line.strip()}") from None
    if not values:
        raise PlotError(f"{path}: no {name} printed")
    return values


def corner_folder(runs, bench, corner):
    """The bench's folder at corner in the first of the run folders that holds one."""
    folders = [Path(run) / "spec" / bench / corner for run in runs]
    for folder in folders:
        if folder.is_dir():
            return folder
    raise PlotError(f"no {bench} run at {corner}: {', '.join(map(str, folders))} missing")


def sample_folders(runs, bench, corner):
    """The bench's sample folders at corner, in sample order, from the first run folder that holds any."""
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    for run in runs:
        found = {}
        for folder in (Path(run) / "spec" / bench).glob(f"{corner}_sample_*"):
            match = pattern.fullmatch(folder.name)
            if match and folder.is_dir():
                found[int(match.group(1))] = folder
        if found:
            return [found[number] for number in sorted(found)]
    raise PlotError(f"no {bench} samples at {corner} in {', '.join(map(str, runs))}")


# vref over temperature after trim

def trimmed_sweep(folder, name):
    """(temperatures, vref) of one range from -20 to 100 C, joined from the cold and hot sweeps."""
    parts = [read_table(Path(folder) / f"{side}_{name}.txt", 3) for side in ("cold", "hot")]
    table = np.concatenate(parts)
    low = table[table[:, 2] < WORKING_STRING_V]
    if len(low):
        raise PlotError(f"{folder}: {name} range leaves the working state at {low[0, 0]:g} C "
                        f"(PTAT string {low[0, 2] * 1e3:.3f} mV)")
    table = table[np.argsort(table[:, 0])]
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{folder}: {name} range has a temperature twice")
    if table[0, 0] > -20 + 1e-6 or table[-1, 0] < 100 - 1e-6:
        raise PlotError(f"{folder}: {name} range runs from {table[0, 0]:g} to {table[-1, 0]:g} C only")
    return table[:, 0], table[:, 1]


# trim transfer

def search_rows(log, path):
    """{code: vref} from the 'search' lines of a trim log that are in the working state."""
    rows = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) != 6 or words[0] != "search":
            continue
        try:
            code = int(words[1])
            vref, string, core, hold = (float(word) for word in words[2:])
        except ValueError:
            raise PlotError(f"{path}: unreadable search line: {line.strip()}") from None
        if string >= WORKING_STRING_V and core >= 1.0 and hold >= 0.9 and math.isfinite(vref):
            rows[code] = vref
    return rows


def taps_line(log, path):
    rows = [line.split() for line in log.splitlines() if line.startswith("taps ")]
    if len(rows) != 1 or len(rows[0]) != trim.CODES + 2 or rows[0][1] != str(UNTRIMMED):
        raise PlotError(f"{path}: no single complete line of tap voltages at code {UNTRIMMED}")
    try:
        return [float(word) for word in rows[0][2:]]
    except ValueError:
        raise PlotError(f"{path}: unreadable tap voltage in {' '.join(rows[0])}") from None


def trim_transfer(folder):
    """Predicted outputs of all 32 codes in both ranges, from the tap voltages and the untrimmed
    output, and the outputs that the search measured: ({range: [32]}, {range: {code: vref}})."""
    folder = Path(folder)
    # The taps deck starts from the ramp's nodeset (taps_16) or, where the ramp missed the
    # working state, from its own ramp (taps). Either one is run again from a ramp of its own
    # (taps_ramp16) when it lands outside the working state, and that log then counts.
    candidates = [folder / f"taps_ramp{UNTRIMMED}.log", folder / f"taps_{UNTRIMMED}.log", folder / "taps.log"]
    path = next((candidate for candidate in candidates if candidate.exists()), candidates[-1])
    log = read_log(path)
    taps = taps_line(log, path)
    untrimmed = search_rows(log, path).get(UNTRIMMED)
    if untrimmed is None:
        raise PlotError(f"{path}: the untrimmed operating point is not in the working state")
    predicted, measured = {}, {}
    for name in NOMINAL:
        try:
            predicted[name] = trim.predict_outputs(taps, UNTRIMMED, untrimmed * NOMINAL[name] / NOMINAL["high"])
        except trim.TrimError as problem:
            raise PlotError(f"{path}: {problem}") from None
        found = {UNTRIMMED: untrimmed} if name == "high" else {}
        for search_log in sorted(folder.glob(f"search_{name}_*.log")):
            for code, vref in search_rows(read_log(search_log), search_log).items():
                if code in found and abs(found[code] / vref - 1) > 1e-3:
                    raise PlotError(f"{search_log}: code {code} reads {vref:.6f} V, elsewhere {found[code]:.6f} V")
                found[code] = vref
        if not found:
            raise PlotError(f"{folder}: no measured code in the {RANGE_LABEL[name]}")
        measured[name] = found
    return predicted, measured


# supply rejection and noise

def at_frequency(frequencies, values, frequency):
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise PlotError(f"the sweep {frequencies[0]:g} to {frequencies[-1]:g} Hz misses {frequency:g} Hz")
    return float(np.interp(np.log10(frequency), np.log10(frequencies), values))


def rising(frequencies, path):
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise PlotError(f"{path}: the frequencies do not rise from above zero")


def range_sweeps(folder, bench, figure_name):
    """(frequencies, {range: values}, {range: printed figure}) from a small-signal bench's
    {bench}_high.txt and {bench}_low.txt and the figures in its command.log."""
    folder = Path(folder)
    tables = {name: read_table(folder / f"{bench}_{name}.txt", 2) for name in NOMINAL}
    frequencies = tables["high"][:, 0]
    rising(frequencies, folder / f"{bench}_high.txt")
    if tables["low"].shape != tables["high"].shape or np.any(tables["low"][:, 0] != frequencies):
        raise PlotError(f"{folder}: the two ranges' {bench} sweeps have different frequencies")
    log = folder / "command.log"
    figures = printed(read_log(log), figure_name, log)
    if len(figures) != 2:
        raise PlotError(f"{log}: {len(figures)} {figure_name} figures, expected one a range")
    return frequencies, {name: tables[name][:, 1] for name in NOMINAL}, dict(zip(NOMINAL, figures))


def psrr_sweep(folder):
    """(frequencies, {range: rejection in dB}), checked against the bench's 1 kHz figures."""
    frequencies, curves, figures = range_sweeps(folder, "psrr", "psrr_db")
    for name, figure in figures.items():
        swept = at_frequency(frequencies, curves[name], PSRR_HZ)
        if abs(swept - figure) > AGREEMENT_DB:
            raise PlotError(f"{folder}: {RANGE_LABEL[name]} reads {swept:.2f} dB at 1 kHz, the bench printed {figure:.2f} dB")
    return frequencies, curves


def noise_sweep(folder):
    """(frequencies, {range: density in uV/rtHz}), checked against the bench's 10 kHz figures."""
    frequencies, curves, figures = range_sweeps(folder, "noise", "density_uv")
    for name, figure in figures.items():
        if np.any(curves[name] <= 0):
            raise PlotError(f"{folder}: {RANGE_LABEL[name]} has a density that is not positive")
        swept = 10 ** at_frequency(frequencies, np.log10(curves[name]), NOISE_HZ)
        if abs(swept / figure - 1) > AGREEMENT:
            raise PlotError(f"{folder}: {RANGE_LABEL[name]} reads {swept:.4f} uV/rtHz at 10 kHz, "
                            f"the bench printed {figure:.4f}")
    return frequencies, curves


# start-up

def startup_waveform(folder, case=STARTUP_CASE):
    """(time, PTAT string, e, vref) of one start-up case."""
    path = Path(folder) / case / "case.txt"
    table = read_table(path, 4)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: time does not rise")
    return table[:, 0], table[:, 1], table[:, 2], table[:, 3]


# pictures

def figure(plt, rows=1):
    return plt.subplots(rows, 1, figsize=PICTURE_SIZE, dpi=PICTURE_DPI, sharex=True, squeeze=False)


def save(plt, picture, path):
    picture.tight_layout()
    canvas = io.BytesIO()
    picture.savefig(canvas, dpi=PICTURE_DPI, format="png")
    plt.close(picture)
    # a palette of 64 colours keeps a picture of many thin lines at a third of its size
    image = Image.open(canvas).convert("RGB").quantize(colors=64)
    packed = io.BytesIO()
    image.save(packed, format="png", optimize=True)
    size = packed.getbuffer().nbytes
    if size > LARGEST_BYTES:
        raise PlotError(f"{path}: {size} bytes, over {LARGEST_BYTES}")
    path.write_bytes(packed.getvalue())
    return size


def corner_label(corner):
    return corner.split("_")[0]


def draw_vref_temperature(plt, runs, corners, path):
    picture, axes = figure(plt, 2)
    inputs = []
    for name, axis in zip(NOMINAL, axes[:, 0]):
        for corner, color in zip(corners, COLORS):
            folder = corner_folder(runs, "trim", corner)
            temps, vref = trimmed_sweep(folder, name)
            axis.plot(temps, vref * 1e3, marker=".", color=color, label=corner_label(corner))
            inputs += [folder / f"cold_{name}.txt", folder / f"hot_{name}.txt"]
        axis.set_ylabel(f"{RANGE_LABEL[name]} (mV)")
        axis.ticklabel_format(axis="y", useOffset=False)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize="small", ncol=len(corners))
    axes[-1, 0].set_xlabel("temperature (C)")
    axes[0, 0].set_title("Output after trim, nominal models")
    return save(plt, picture, path), inputs


def draw_vref_samples(plt, runs, corners, path):
    picture, axes = figure(plt, 2)
    inputs = []
    for corner, color in zip(corners, COLORS):
        folders = sample_folders(runs, "trim", corner)
        for name, axis in zip(NOMINAL, axes[:, 0]):
            for number, folder in enumerate(folders):
                temps, vref = trimmed_sweep(folder, name)
                axis.plot(temps, (vref / NOMINAL[name] - 1) * 100, color=color, linewidth=0.6,
                          label=f"{corner_label(corner)}, {len(folders)} samples" if number == 0 else None)
        inputs.append(f"{len(folders)} samples of {corner} in {folders[0].parent}")
    for name, axis in zip(NOMINAL, axes[:, 0]):
        axis.set_ylabel(f"{RANGE_LABEL[name]} (%)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize="small", ncol=len(corners))
    axes[-1, 0].set_xlabel("temperature (C)")
    axes[0, 0].set_title("Output error after trim, every mismatch sample")
    return save(plt, picture, path), inputs


def draw_trim_transfer(plt, runs, corners, path):
    picture, axes = figure(plt)
    axis = axes[0, 0]
    inputs = []
    codes = np.arange(trim.CODES)
    for corner, color in zip(corners, COLORS):
        folder = corner_folder(runs, "trim", corner)
        predicted, measured = trim_transfer(folder)
        axis.plot(codes, (np.array(predicted["high"]) / NOMINAL["high"] - 1) * 100, color=color,
                  label=f"{corner_label(corner)} from the taps")
        for name, marker in (("high", "o"), ("low", "x")):
            found = sorted(measured[name].items())
            axis.plot([code for code, _ in found], [(vref / NOMINAL[name] - 1) * 100 for _, vref in found],
                      linestyle="none", marker=marker, color=color)
        inputs.append(folder)
    axis.plot([], [], "ko", linestyle="none", label="measured, 0.50 V range")
    axis.plot([], [], "kx", linestyle="none", label="measured, 0.25 V range")
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("output against nominal (%)")
    axis.set_title("Trim transfer at 27 C and 1.2 V, nominal models")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize="small")
    return save(plt, picture, path), inputs


def draw_psrr(plt, runs, corners, path):
    picture, axes = figure(plt)
    axis = axes[0, 0]
    inputs = []
    for corner, color in zip(corners, COLORS):
        folder = corner_folder(runs, "psrr", corner)
        frequencies, curves = psrr_sweep(folder)
        for name, style in (("high", "-"), ("low", "--")):
            axis.semilogx(frequencies, curves[name], style, color=color, label=f"{corner_label(corner)}, {RANGE_LABEL[name]}")
        inputs += [folder / f"psrr_{name}.txt" for name in NOMINAL]
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_title("Supply rejection, code 16, 1 Mohm || 10 pF")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize="small")
    return save(plt, picture, path), inputs


def draw_noise(plt, runs, corners, path):
    picture, axes = figure(plt)
    axis = axes[0, 0]
    inputs = []
    for corner, color in zip(corners, COLORS):
        folder = corner_folder(runs, "noise", corner)
        frequencies, curves = noise_sweep(folder)
        for name, style in (("high", "-"), ("low", "--")):
            axis.loglog(frequencies, curves[name], style, color=color, label=f"{corner_label(corner)}, {RANGE_LABEL[name]}")
        inputs += [folder / f"noise_{name}.txt" for name in NOMINAL]
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (uV/rtHz)")
    axis.set_title("Output noise density from .noise, code 16")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize="small")
    return save(plt, picture, path), inputs


def draw_startup(plt, runs, corners, path):
    picture, axes = figure(plt, 2)
    inputs = []
    for corner, color in zip(corners, COLORS):
        folder = corner_folder(runs, "startup", corner)
        time, string, _, vref = startup_waveform(folder)
        axes[0, 0].plot(time * 1e6, vref * 1e3, color=color, label=corner_label(corner))
        axes[1, 0].plot(time * 1e6, string * 1e3, color=color, label=corner_label(corner))
        inputs.append(folder / STARTUP_CASE / "case.txt")
    axes[0, 0].set_ylabel("vref (mV)")
    axes[1, 0].set_ylabel("PTAT string (mV)")
    axes[1, 0].set_xlabel("time (us)")
    axes[0, 0].set_title("Start-up from a 10 us supply ramp, code 16, 0.50 V range")
    for axis in axes[:, 0]:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize="small")
    return save(plt, picture, path), inputs


DRAW = {
    "vref_temperature": draw_vref_temperature,
    "vref_samples": draw_vref_samples,
    "trim_transfer": draw_trim_transfer,
    "psrr": draw_psrr,
    "startup": draw_startup,
    "noise": draw_noise,
}


def names(text, known, what):
    chosen = [word for word in text.split(",") if word]
    unknown = [word for word in chosen if word not in known]
    if unknown or not chosen:
        raise PlotError(f"unknown {what}: {', '.join(unknown) or 'none given'} (known: {', '.join(known)})")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet pictures from a sign-off run's folders")
    parser.add_argument("--run", action="append", help="a run's output folder (default build/signoff/beicor); "
                        "given more than once, each bench and corner comes from the first that holds it")
    parser.add_argument("--out", default="doc/datasheet", help="folder for the pictures")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--only", default=",".join(PLOTS), help="pictures, with commas between them")
    options = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        corners = names(options.corners, CORNERS, "corner")
        plots = names(options.only, PLOTS, "picture")
        runs = options.run or ["build/signoff/beicor"]
        missing = [run for run in runs if not Path(run).is_dir()]
        if missing:
            raise PlotError(f"no run folder {', '.join(missing)}")
        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        for plot in plots:
            path = out / f"{plot}.png"
            size, inputs = DRAW[plot](plt, runs, corners, path)
            print(f"{path}: {size} bytes from {', '.join(str(item) for item in inputs)}")
    except PlotError as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
