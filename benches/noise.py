#!/usr/bin/env python3
"""Noise bench: output noise density at 10 kHz in both ranges from .noise, and its curve for the datasheet."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from beicor import bench  # noqa: E402

CODE = 16
SUPPLY = "dc {vdd} ac 1"
# 10 Hz to 1 MHz, 10 points a decade
CURVE_POINTS = 51


def noise_deck(circuit, start, name):
    # The figure takes its own single-point sweep, so that it is exactly 10 kHz and not a point
    # of the curve that wrdata rounds. A swept noise analysis leaves its integrated noise as the
    # current plot and its spectrum in noise1, while a single point leaves only its spectrum, so
    # the curve goes first.
    return f"""* noise: output noise density, {bench.NOMINAL[name]:.2f} V range, code {CODE}
{circuit}
{start}
.control
set wr_singlescale
{bench.FROM_NODESET}
op
{bench.OP_CHECK}
noise v(vref) vsup dec 10 10 1meg
setplot noise1
let density = onoise_spectrum * 1e6
wrdata noise_{name}.txt density
noise v(vref) vsup lin 1 10k 10k
let density = onoise_spectrum * 1e6
echo "density_10k = $&density"
.endc
.end
"""


def density(env, cells, folder, name, near=""):
    circuit = bench.ramped(env, cells, SUPPLY, CODE, name == "high")
    start = bench.first_nodeset(circuit, folder, name, near)
    log = bench.run(noise_deck(circuit, start, name), folder, f"spectrum_{name}")
    state = bench.working_state(log, name)
    figure = bench.values(log, "density_10k")
    if len(figure) != 1:
        raise bench.BenchError(f"{name} range: {len(figure)} noise densities at 10 kHz, not one")
    table = bench.curve(folder / f"noise_{name}.txt", CURVE_POINTS)
    return state, figure[0], table, start


def main():
    try:
        env = bench.environment()
    except bench.BenchError as problem:
        print(f"noise: {problem}", file=sys.stderr)
        return 1
    folder = Path(env["SIGNOFF_DIR"])
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    failures = 0
    # the 0.25 V range starts from the 0.50 V range's nodeset
    near = ""
    for name in ("high", "low"):
        try:
            state, figure, table, near = density(env, cells, folder, name, near)
        except (bench.BenchError, ValueError) as problem:
            print(f"noise: {problem}", file=sys.stderr)
            failures += 1
            continue
        print(f"# {name} range: {figure:.4f} uV/rtHz at 10 kHz, {table[0][1]:.3f} at {table[0][0]:g} Hz")
        print(f"op_released = {state['released']:g}")
        print(f"op_string_v = {state['string_v']:.6f}")
        print(f"op_core_ua = {state['core_ua']:.4f}")
        print(f"op_vref_v = {state['vref_v']:.6f}")
        print(f"density_uv = {figure:.5f}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
