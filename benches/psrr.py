#!/usr/bin/env python3
"""PSRR bench: supply rejection at 1 kHz in both ranges, and its curve for the datasheet."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from beicor import bench  # noqa: E402

CODE = 16
SUPPLY = "dc {vdd} ac 1"
# 10 Hz to 1 MHz, 10 points a decade
CURVE_POINTS = 51


def rejection_deck(circuit, start, name):
    # The figure takes its own single-point sweep, so that it is exactly 1 kHz and not a point of
    # the curve that wrdata rounds.
    return f"""* psrr: supply rejection, {bench.NOMINAL[name]:.2f} V range, code {CODE}
{circuit}
{start}
.control
set wr_singlescale
{bench.FROM_NODESET}
op
{bench.OP_CHECK}
ac lin 1 1k 1k
let rejection = -db(v(vref))
echo "rejection_db = $&rejection"
ac dec 10 10 1meg
let rejection = -db(v(vref))
wrdata psrr_{name}.txt rejection
.endc
.end
"""


def rejection(env, cells, folder, name, near=""):
    circuit = bench.ramped(env, cells, SUPPLY, CODE, name == "high")
    start = bench.first_nodeset(circuit, folder, name, near)
    log = bench.run(rejection_deck(circuit, start, name), folder, f"rejection_{name}")
    state = bench.working_state(log, name)
    figure = bench.values(log, "rejection_db")
    if len(figure) != 1:
        raise bench.BenchError(f"{name} range: {len(figure)} rejection values at 1 kHz, not one")
    table = bench.curve(folder / f"psrr_{name}.txt", CURVE_POINTS)
    return state, figure[0], table, start


def main():
    try:
        env = bench.environment()
    except bench.BenchError as problem:
        print(f"psrr: {problem}", file=sys.stderr)
        return 1
    folder = Path(env["SIGNOFF_DIR"])
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    failures = 0
    # the 0.25 V range starts from the 0.50 V range's nodeset
    near = ""
    for name in ("high", "low"):
        try:
            state, figure, table, near = rejection(env, cells, folder, name, near)
        except (bench.BenchError, ValueError) as problem:
            print(f"psrr: {problem}", file=sys.stderr)
            failures += 1
            continue
        worst = min(table, key=lambda row: row[1])
        print(f"# {name} range: {figure:.2f} dB at 1 kHz, {worst[1]:.2f} dB at worst ({worst[0]:.3g} Hz)")
        print(f"op_released = {state['released']:g}")
        print(f"op_string_v = {state['string_v']:.6f}")
        print(f"op_core_ua = {state['core_ua']:.4f}")
        print(f"op_vref_v = {state['vref_v']:.6f}")
        print(f"psrr_db = {figure:.4f}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
