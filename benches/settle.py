#!/usr/bin/env python3
"""Settle bench: the output 100 us after a 10 us and a 1 ms supply ramp, both ranges, against the working state."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from beicor import bench  # noqa: E402
from beicor.settle import SettleError, read_columns  # noqa: E402

CODE = 16
AFTER = 100e-6
# the run goes on past the point that the row judges, so that a drift away from the final
# state fails too
TAIL = 200e-6
# case: (range, supply ramp in s, largest step in s)
CASES = {
    "fh": ("high", 10e-6, 0.5e-6),
    "fl": ("low", 10e-6, 0.5e-6),
    "sh": ("high", 1e-3, 2e-6),
    "sl": ("low", 1e-3, 2e-6),
}


def circuit(env, cells, supply, high):
    return bench.ramped(env, cells, supply, CODE, high)


def final_deck(env, cells, high, setting, start=""):
    return f"""* settle: final state, {'0.50' if high else '0.25'} V range
{circuit(env, cells, 'dc {vdd}', high)}
{start}
.control
{setting}
op
{bench.OP_CHECK}
.endc
.end
"""


def case_deck(env, cells, case, step=None):
    name, ramp, longest = CASES[case]
    step = step or longest
    # every case starts unpowered, with every node at 0 V (uic)
    return f"""* settle: case {case}, {ramp * 1e6:g} us ramp, {name} range
{circuit(env, cells, f'pwl(0 0 {ramp:g} {{vdd}})', name == 'high')}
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


def value_at(table, time):
    """vref at time, from the transient's rows, interpolated."""
    times, vrefs = table[:, 0], table[:, 1]
    # the deck's stop time, summed in floating point, may pass the last row by an ulp
    time = min(time, times[-1]) if time - times[-1] < 1e-9 * time else time
    if time < times[0] or time > times[-1]:
        raise bench.BenchError(f"the transient ends at {times[-1]:g} s, before {time:g} s")
    index = int((times < time).sum())
    if times[index] == time or index == 0:
        return vrefs[index]
    low, high = times[index - 1], times[index]
    return vrefs[index - 1] + (vrefs[index] - vrefs[index - 1]) * (time - low) / (high - low)


def main():
    env = bench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    failures = 0
    finals = {}
    # the final states: a first operating point (the 0.25 V range from the 0.50 V range's
    # nodeset), finished by Newton from its nodeset
    near = ""
    for name in ("high", "low"):
        work = folder / f"final_{name}"
        work.mkdir(parents=True, exist_ok=True)
        try:
            powered = circuit(env, cells, "dc {vdd}", name == "high")
            near = bench.first_nodeset(powered, work, name, near)
            finals[name] = final_state(bench.run(final_deck(env, cells, name == "high", bench.FROM_NODESET, near),
                                                 work, "final"), name)
            print(f"op_vref_v = {finals[name]:.6f}")
        except (bench.BenchError, ValueError) as problem:
            print(f"settle: {problem}", file=sys.stderr)
            failures += 1
    for case, (name, ramp, _) in CASES.items():
        work = folder / case
        work.mkdir(parents=True, exist_ok=True)
        try:
            if name not in finals:
                raise bench.BenchError(f"case {case}: no final state in the {name} range")
            try:
                bench.run(case_deck(env, cells, case), work, "case")
            except bench.BenchError as problem:
                # the start-up's release on a slow ramp has stopped the transient in Q1 at one
                # step size and not at another (doc/failures/settle-slow-ramp-timestep.rst)
                if "imestep too small" not in str(problem):
                    raise
                step = CASES[case][2] / 4
                print(f"# {case}: run again with steps of at most {step * 1e6:g} us")
                bench.run(case_deck(env, cells, case, step), work, "case")
            table = read_columns(work / "case.txt", 2)
            final = finals[name]
            early = abs(value_at(table, ramp + AFTER) / final - 1) * 100
            late = abs(value_at(table, ramp + TAIL) / final - 1) * 100
        except (bench.BenchError, SettleError, ValueError) as problem:
            print(f"settle: {problem}", file=sys.stderr)
            failures += 1
            continue
        print(f"# {case}: {ramp * 1e6:g} us ramp, {name} range: {early:.4f} % after 100 us, {late:.4f} % at the end")
        print(f"error_pct = {max(early, late):.5f}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
