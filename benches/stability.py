#!/usr/bin/env python3
"""Stability bench: loop gain of the PTAT loop, the Vbe loop and the buffer by the Tian method.

With --core it runs the core's own two loops alone (core_stability): the configuration then
lists the core only, and the other blocks come from their schematics. --loops takes some loops
of the whole reference, for example --loops vbe.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from beicor import bench, loopgain  # noqa: E402
from beicor.settle import read_columns  # noqa: E402

# loop: (subckt, instance prefix, port index, driver node, load node, load voltage, probe current)
LOOPS = {
    "ptat": ("core", "xa1", 5, "pg_drive", "pg", "v(xdut.pg)", "i(v.xdut.xcore.vtian)"),
    "vbe": ("core", "xa2", 5, "pv_drive", "pv", "v(xdut.pv)", "i(v.xdut.xcore.vtian)"),
    "curvature": ("core", "xa3", 5, "pn_drive", "pn", "v(xdut.pn)", "i(v.xdut.xcore.vtian)"),
    "buffer": ("buffer", "xfb", 2, "out", "fb_tian", "v(xdut.xbuffer.fb_tian)", "i(v.xdut.xbuffer.vtian)"),
}
WORKERS = 4
CORE_LOOPS = ("ptat", "vbe")
BLOCKS = ("summer", "startup", "buffer")
CASES = [("ptat", 0, True), ("ptat", 16, True), ("ptat", 31, True),
         ("vbe", 0, True), ("vbe", 16, True), ("vbe", 31, True), ("curvature", 16, True),
         ("buffer", 0, True), ("buffer", 16, True), ("buffer", 31, True), ("buffer", 16, False)]


def circuit(env, netlist, code, high):
    return f""".include {env['SIGNOFF_HEADER']}
{netlist}
{bench.top_subckt()}
.param tian_v=1 tian_i=0
.options method=gear reltol=1e-4 rshunt=1e14
vsup vdd_drive 0 dc {{vdd}} ac 0
rsup vdd_drive vdd 1
{bench.pins(code, high)}
xdut vdd 0 vref range trim4 trim3 trim2 trim1 trim0 beicor
rload vref 0 1meg
cload vref 0 10p
"""




# At ff Newton from the base point's nodeset did not converge once the probe was in, and the
# supply ramp behind it ended in the low-current state, so the loop decks allow gmin stepping
# from the nodeset before the ramp.
FROM_NODESET_GMIN = "optran 1 1 0 500n 300u 10u"


def sweep(drive, voltage, current):
    """The probe's AC sweep with its voltage or current source on, written to run_DRIVE.txt."""
    names = [f"v{drive}_re", f"v{drive}_im", f"i{drive}_re", f"i{drive}_im"]
    return "\n".join(["ac dec 20 10u 1e9"]
                     + [f"let {name} = {part}({probe})" for name, (part, probe) in
                        zip(names, [("real", voltage), ("imag", voltage), ("real", current), ("imag", current)])]
                     + [f"wrdata run_{drive}.txt " + " ".join(names)])


def loop_deck(env, netlist, loop, code, high, start):
    voltage, current = LOOPS[loop][5], LOOPS[loop][6]
    return f"""* stability: {loop} loop, code {code}, {'0.50' if high else '0.25'} V range
{circuit(env, netlist, code, high)}
{start}
.control
set wr_singlescale
{FROM_NODESET_GMIN}
op
{bench.OP_CHECK}
{sweep("v", voltage, current)}
alterparam tian_v=0
alterparam tian_i=1
reset
{FROM_NODESET_GMIN}
{sweep("i", voltage, current)}
.endc
.end
"""


def working_state(log, name, high):
    """Raises unless the log's operating point is the released working state."""
    core = bench.values(log, "op_core_ua")
    vref = bench.values(log, "op_vref_v")
    released = bench.values(log, "op_released")
    string = bench.values(log, "op_string_v")
    nominal = bench.NOMINAL["high" if high else "low"]
    # the start-up still pulling a gate line is a second DC solution, not the working state, and
    # neither is the low-current state, whose PTAT string carries under a millivolt against 60
    if (not core or not vref or not string or released != [1.0] or core[0] < 1.0 or string[0] < 0.03
            or abs(vref[0] / nominal - 1) > 0.1):
        raise bench.BenchError(f"{name}: operating point is not the working state (supply {core} uA, "
                               f"vref {vref} V, PTAT string {string} V, start-up released {released})")
    return core[0]


def base(env, cells, folder, code, high, near=""):
    """The nodeset of one code and range: from near (another base point's nodeset) where given,
    else from the short supply ramp."""
    work = folder / f"op_{code}_{'high' if high else 'low'}"
    work.mkdir(parents=True, exist_ok=True)
    return bench.first_nodeset(circuit(env, cells, code, high), work, "high" if high else "low", near)


def with_schematics(cells):
    """cells with the schematic of each block of the top that the configuration does not list."""
    listed = {line.split()[1].lower() for line in cells.splitlines()
              if line.lower().startswith(".subckt") and len(line.split()) > 1}
    missing = [block for block in BLOCKS if block not in listed]
    return cells + "".join((bench.ROOT / "spice" / f"{block}.spice").read_text() for block in missing)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--core", action="store_true", help="the PTAT and Vbe loops alone")
    parser.add_argument("--loops", help="comma-separated loops of the whole reference")
    options = parser.parse_args(argv)
    core_only = options.core
    chosen = CORE_LOOPS if core_only else tuple(LOOPS)
    if options.loops:
        chosen = tuple(options.loops.split(","))
        unknown = [loop for loop in chosen if loop not in LOOPS]
        if unknown or core_only:
            parser.error(f"--loops takes {', '.join(LOOPS)} without --core")
    cases = [case for case in CASES if case[0] in chosen]
    env = bench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    if core_only:
        cells = with_schematics(cells)
    failures = 0

    def start(key, near=""):
        try:
            return base(env, cells, folder, *key, near)
        except (bench.BenchError, ValueError) as problem:
            print(f"stability: {problem}", file=sys.stderr)
            return None

    # One base point from the supply ramp and the others by Newton from its nodeset: in the
    # whole CI run of 2dd32d4 one of four ramps at ff ran 11 minutes. Base points and loop
    # cases are decks in folders of their own, four at a time.
    keys = sorted({(code, high) for _, code, high in cases})
    first = (16, True) if (16, True) in keys else keys[0]
    starts = {first: start(first)}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        others = [key for key in keys if key != first]
        starts.update(zip(others, pool.map(lambda key: start(key, starts[first] or ""), others)))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda case: loop_case(env, cells, folder, starts, *case), cases))
    for lines, problems in results:
        for line in lines:
            print(line)
            if core_only and line.split()[0].endswith("_pm_deg"):
                print(f"pm_deg = {line.split()[-1]}")
        for problem in problems:
            print(f"stability: {problem}", file=sys.stderr)
        failures += len(problems)
    return 1 if failures else 0


def loop_case(env, cells, folder, starts, loop, code, high):
    """One loop case: its printed lines and its problems."""
    name = f"{loop}_{code}_{'high' if high else 'low'}"
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    subckt, instance, port, driver, load = LOOPS[loop][:5]
    try:
        if starts[(code, high)] is None:
            raise bench.BenchError(f"{name}: no operating point at code {code} to start from")
        netlist = bench.break_loop(cells, subckt, instance, port, driver if loop != "buffer" else load,
                                   load, driver)
        log = bench.run(loop_deck(env, netlist, loop, code, high, starts[(code, high)]), work, "loop")
        core = working_state(log, name, high)
        run_v = read_columns(work / "run_v.txt", 5)
        run_i = read_columns(work / "run_i.txt", 5)
        if not np.array_equal(run_v[:, 0], run_i[:, 0]):
            raise bench.BenchError(f"{name}: the two probe runs have different frequencies")
        gain = loopgain.tian_gain(run_v[:, 1] + 1j * run_v[:, 2], run_v[:, 3] + 1j * run_v[:, 4],
                                  run_i[:, 1] + 1j * run_i[:, 2], run_i[:, 3] + 1j * run_i[:, 4])
        margin, crossover = loopgain.phase_margin(run_v[:, 0], gain)
    except (bench.BenchError, loopgain.LoopError, ValueError) as problem:
        return [], [problem]
    lines = [f"# {name}: crossover {crossover / 1e3:.2f} kHz, margin {margin:.1f} deg, supply {core:.2f} uA",
             f"{loop}_pm_deg = {margin:.2f}", f"{loop}_crossover_khz = {crossover / 1e3:.3f}"]

    # the sweep starts at 10 uHz so that |T| there is the DC gain, or the case fails
    try:
        dc_gain = loopgain.dc_gain_db(run_v[:, 0], gain)
    except loopgain.LoopError as problem:
        return lines, [f"{name}: {problem}"]
    return lines + [f"# {name}: dc gain {dc_gain:.1f} dB", f"{loop}_dc_gain_db = {dc_gain:.2f}"], []


if __name__ == "__main__":
    sys.exit(main())
