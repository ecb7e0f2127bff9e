#!/usr/bin/env python3
"""Settle bench: the worst output error from 100 us after a supply ramp against the working state."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from beicor import bench  # noqa: E402
from beicor.settle import SettleError, read_columns, worst_error  # noqa: E402

# the trim code of a nominal part
CODE = 16
AFTER = 100e-6
# the error is the worst from AFTER to the end of the run, so that a late tail and a drift away
# from the final state both count
TAIL = 200e-6
# case: (range, supply ramp in s, largest step in s)
CASES = {
    "fh": ("high", 10e-6, 0.5e-6),
    "fl": ("low", 10e-6, 0.5e-6),
    "sh": ("high", 1e-3, 2e-6),
    "sl": ("low", 1e-3, 2e-6),
}


def circuit(env, cells, supply, code, high):
    return bench.ramped(env, cells, supply, code, high)


def final_deck(env, cells, code, high, setting, start=""):
    return f"""* settle: final state, code {code}, {'0.50' if high else '0.25'} V range
{circuit(env, cells, 'dc {vdd}', code, high)}
{start}
.control
{setting}
op
{bench.OP_CHECK}
.endc
.end
"""


def case_deck(env, cells, case, code, step=None):
    name, ramp, longest = CASES[case]
    step = step or longest
    # every case starts unpowered, with every node at 0 V (uic)
    return f"""* settle: case {case}, code {code}, {ramp * 1e6:g} us ramp, {name} range
{circuit(env, cells, f'pwl(0 0 {ramp:g} {{vdd}})', code, name == 'high')}
.control
set wr_singlescale
save v(vref)
tran {step / 4:g} {ramp + TAIL:g} 0 {step:g} uic
wrdata case.txt v(vref)
.endc
.end
"""


def final_state(log, name):
    """vref of the released working state, or an error."""
    values = {key: bench.values(log, f"op_{key}") for key in ("core_ua", "vref_v", "released", "string_v")}
    if any(len(found) != 1 for found in values.values()):
        raise bench.BenchError(f"final {name}: the log lacks its operating-point lines")
    core, vref, released, string = (values[key][0] for key in ("core_ua", "vref_v", "released", "string_v"))
    if released != 1.0 or core < 1.0 or string < 0.03 or abs(vref / bench.NOMINAL[name] - 1) > 0.1:
        raise bench.BenchError(f"final {name}: not the working state (supply {core} uA, vref {vref} V, "
                               f"PTAT string {string} V, start-up released {released})")
    return vref


def options():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--codes", default=str(CODE), help="trim codes, comma-separated")
    parser.add_argument("--cases", default=",".join(CASES), help="cases of CASES, comma-separated")
    found = parser.parse_args()
    try:
        codes = [int(code) for code in found.codes.split(",")]
    except ValueError:
        parser.error(f"--codes {found.codes}: not a list of integers")
    cases = found.cases.split(",")
    if not codes or any(not 0 <= code <= 31 for code in codes) or len(set(codes)) != len(codes):
        parser.error(f"--codes {found.codes}: each code once, from 0 to 31")
    if not cases or any(case not in CASES for case in cases) or len(set(cases)) != len(cases):
        parser.error(f"--cases {found.cases}: each once, of {', '.join(CASES)}")
    return codes, cases


def main():
    codes, cases = options()
    env = bench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    failures = 0
    finals = {}
    # the final states: a first operating point (the 0.25 V range from the 0.50 V range's or the
    # previous code's nodeset), finished by Newton from its nodeset
    near = ""
    ranges = [name for name in ("high", "low") if any(CASES[case][0] == name for case in cases)]
    for code in codes:
        for name in ranges:
            work = folder / f"final_{name}_{code}"
            work.mkdir(parents=True, exist_ok=True)
            try:
                powered = circuit(env, cells, "dc {vdd}", code, name == "high")
                near = bench.first_nodeset(powered, work, name, near)
                deck = final_deck(env, cells, code, name == "high", bench.FROM_NODESET, near)
                finals[code, name] = final_state(bench.run(deck, work, "final"), name)
                print(f"op_vref_v = {finals[code, name]:.6f}")
            except (bench.BenchError, ValueError) as problem:
                print(f"settle: code {code}: {problem}", file=sys.stderr)
                failures += 1
    for code in codes:
        for case in cases:
            name, ramp, _ = CASES[case]
            work = folder / f"{case}_{code}"
            work.mkdir(parents=True, exist_ok=True)
            try:
                if (code, name) not in finals:
                    raise bench.BenchError(f"case {case}: no final state in the {name} range")
                try:
                    bench.run(case_deck(env, cells, case, code), work, "case")
                except bench.BenchError as problem:
                    # the start-up's release on a slow ramp has stopped the transient in Q1 at
                    # one step size and not at another (doc/failures/settle-slow-ramp-timestep.rst)
                    if "imestep too small" not in str(problem):
                        raise
                    step = CASES[case][2] / 4
                    print(f"# {case}, code {code}: run again with steps of at most {step * 1e6:g} us")
                    bench.run(case_deck(env, cells, case, code, step), work, "case")
                table = read_columns(work / "case.txt", 2)
                # the deck's stop time, summed in floating point, may differ from the last row by an ulp
                end = table[-1, 0]
                stop = end if abs(end - (ramp + TAIL)) < 1e-9 * TAIL else ramp + TAIL
                error = worst_error(table[:, 0], table[:, 1], finals[code, name], ramp + AFTER, stop) * 100
            except (bench.BenchError, SettleError, ValueError) as problem:
                print(f"settle: case {case}, code {code}: {problem}", file=sys.stderr)
                failures += 1
                continue
            print(f"# {case}: code {code}, {ramp * 1e6:g} us ramp, {name} range: {error:.4f} % at worst "
                  f"from 100 us after the ramp to {TAIL * 1e6:g} us after it")
            print(f"error_pct = {error:.5f}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
