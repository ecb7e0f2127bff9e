"""Shared plumbing for the command benches: signoff's environment, the top netlist and an ngspice run."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "beicor.spice"
NOMINAL = {"high": 0.50, "low": 0.25}

# Operating points (doc/failures/op-convergence.rst). Newton from nothing does not converge on
# the whole reference, and gmin stepping stalled for minutes at ss, so a first operating point
# is the transient of a 10 us supply ramp from the unpowered circuit, as the reference itself
# comes up. ngspice takes the transient's last point as the operating point, without Newton,
# so it must be settled: at 150 us the 0.50 V output still sat 0.13 % above the 300 us point
# (settle bench, ss_m20C_1v14). Every later operating point
# of the same circuit starts Newton from a nodeset on every net of that one (about 3 s at tt
# against 15 s). Where the point lies further off (another supply or temperature), gmin
# stepping from the nodeset follows, and the ramp's transient last.
# The ramp's transient takes 50 ns steps: with 200 ns steps it stopped with "timestep too
# small" at ff_100C_1v32 and at tt. With the current-trip start-up, Newton from the nodeset
# failed in the stability bench's loop decks at ff_100C_1v32, and the fallback ramp in 500 ns
# steps ran for over 15 minutes, so the fallbacks take 50 ns steps as well.
RAMP = "optran 0 0 0 50n 300u 10u"
# With the current-trip start-up and the mirror-at-top amplifiers the ramp alone stopped with
# "timestep too small" at ff_100C_1v32 (psrr deck, start-up final state), where Newton from
# nothing converged at once; at tt, gmin stepping from nothing ran for minutes where the ramp
# took about a minute. A hot corner therefore takes another setting of the same transient,
# and so does the ff process at any temperature, where the ramp stopped in Q1 at 27 C. Gmin
# stepping is left out there: from nothing it failed at ff and cost minutes before the
# transient (trim bench at ff_100C_1v32, nominal: 55 s without it, 352 s with it).
NEWTON_FIRST = "optran 1 0 0 50n 300u 10u"
# On the extracted core the ramp alone failed the same way at the cool corners: the trim
# bench's first operating point stopped with "timestep too small" at a dummy collector on
# node a in 4 of 8 samples at tt (80 to 660 s lost before the fallback) and in 1 of 4 at ss.
# Newton first, then the same transient, reached the working state in all 8 samples at tt
# (63 to 277 s) and in 4 of 4 at ss (64 to 79 s), with the ramp's outputs where both ran.
# So every corner starts with Newton first, and the ramp alone is the fallback.
FIRST_OP = NEWTON_FIRST


def other_op(setting):
    """The setting to try when a first operating point lands outside the working state."""
    return RAMP if setting == NEWTON_FIRST else NEWTON_FIRST


FROM_NODESET = "optran 1 1 0 50n 300u 10u"

# A first operating point from a 150 us ramp with Newton in front, finished by Newton from its
# nodeset. The ramp alone had to run to 300 us to settle, twice as long (extracted core at tt,
# trim bench, sample 2: 35 s and 2.6 s against 64 s, outputs within 4 uV). ngspice runs a deck's
# optran setting again before each analysis, so the analyses start from that nodeset.
SHORT_RAMP = "optran 1 0 0 50n 150u 10u"

# The working-state check printed at every operating point of the whole reference: the core
# current, vref, the start-up's state and the PTAT string, which the low-current state leaves
# under a millivolt.
OP_CHECK = """let core_ua = -i(vsup) * 1e6
let vref_v = v(vref)
let released = v(xdut.released) gt 0.9 * v(vdd)
let string_v = v(xdut.xcore.b) - v(xdut.xcore.bot)
echo "op_core_ua = $&core_ua"
echo "op_vref_v = $&vref_v"
echo "op_released = $&released"
echo "op_string_v = $&string_v"
"""


class BenchError(RuntimeError):
    pass


def working_state(log, name):
    """{core_ua, vref_v, released, string_v} of the log's one OP_CHECK, once it is the released
    working state of range name (high or low)."""
    state = {}
    for key in ("core_ua", "vref_v", "released", "string_v"):
        found = values(log, f"op_{key}")
        if len(found) != 1:
            raise BenchError(f"{name} range: {len(found)} values of op_{key} in the log, not one")
        state[key] = found[0]
    # the low-current state is released, with current and an output, and only its PTAT string
    # tells it apart (under a millivolt against about 60 mV)
    if (state["released"] != 1.0 or state["core_ua"] < 1.0 or state["string_v"] < 0.03
            or abs(state["vref_v"] / NOMINAL[name] - 1) > 0.1):
        raise BenchError(f"{name} range: not the working state (supply {state['core_ua']:g} uA, vref "
                         f"{state['vref_v']:g} V, PTAT string {state['string_v']:g} V, start-up released "
                         f"{state['released']:g})")
    return state


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    env = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise BenchError(f"{name} names no file: {env[name]}")
    return env


# Nets left out of a nodeset: the dummy collectors' shared open emitter has only junction
# leakage to hold it, and with a nodeset on it Newton never converged.
FLOATING = ("dum_e",)
# Also left out: the kit devices' own nodes (the HBT's substrate and thermal nodes, the
# resistors' thermal node) and the extracted nets that the extractor names by position, the
# joints of the resistor strings. They follow the named nets in the first Newton step, and
# ngspice's cost of an iteration grows with the count of nodesets: on the extracted core at
# tt an operating point from 1641 nodesets took 32 iterations and 3.7 s of loading, from the
# 203 named nets the same 32 iterations and 0.9 s (trim search deck, sample 4).
DEVICE_NODES = ("t", "s1", "dt")
POSITIONAL = re.compile(r"net_[\d_]+$")


def held(name, prefix):
    """True for a net that a nodeset holds: a named net under prefix."""
    parts = name.split(".")
    return (name.startswith(prefix) and "#" not in name and parts[-1] not in FLOATING
            and not (len(parts) > 3 and parts[-1] in DEVICE_NODES)
            and not POSITIONAL.match(parts[-1]))


def nodeset(path, prefix="xdut."):
    """.nodeset lines for the named nets under prefix, from the 'print all' file of an operating point."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and held(words[0], prefix):
            try:
                lines.append(f".nodeset v({words[0]})={float(words[2]):.9g}")
            except ValueError:
                raise BenchError(f"{path}: unreadable voltage {line.strip()!r}") from None
    if len(lines) < 100:
        raise BenchError(f"{path}: only {len(lines)} node voltages under {prefix}")
    return "\n".join(lines) + "\n"


def raw_last_point(path):
    """{net: voltage} at the last point of an ASCII raw file that ngspice's write made."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as problem:
        raise BenchError(f"cannot read {path}: {problem}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        body = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ASCII raw file with variables and values") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    values = [line.split()[-1] for line in lines[body:] if line.strip()]
    if points < 1 or len(values) != count * points:
        raise BenchError(f"{path}: {len(values)} values for {count} variables at {points} points")
    voltages = {}
    for name, value in zip(names, values[-count:]):
        if name.startswith("v(") and name.endswith(")"):
            try:
                voltages[name[2:-1]] = float(value)
            except ValueError:
                raise BenchError(f"{path}: unreadable value {value!r} of {name}") from None
    return voltages


def nodeset_lines(voltages, prefix="xdut."):
    """.nodeset lines for the named nets under prefix in {net: voltage}."""
    lines = [f".nodeset v({name})={value:.9g}" for name, value in sorted(voltages.items())
             if held(name, prefix)]
    if len(lines) < 100:
        raise BenchError(f"only {len(lines)} node voltages under {prefix}")
    return "\n".join(lines) + "\n"


def top_subckt():
    """spice/beicor.spice without its includes, since the cells come from signoff's netlist."""
    lines = [line for line in TOP.read_text().splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def subckt_lines(lines, subckt):
    """(line, words, place) for every line, place being 'inside', 'ends' or '' for subckt."""
    inside = False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside = True
            yield line, words, ""
        elif inside and words and words[0].lower() == ".ends":
            inside = False
            yield line, words, "ends"
        else:
            yield line, words, "inside" if inside and words else ""


def break_loop(netlist, subckt, instance, port, node, load, driver):
    """Rename one port of the instances whose names start with instance, inside subckt, and
    insert a Tian probe (vtian from load to driver, itian into load) before its .ends."""
    hits, out = 0, []
    for line, words, place in subckt_lines(netlist.splitlines(), subckt):
        if place == "ends":
            out += [f"vtian {load} {driver} dc 0 ac {{tian_v}}", f"itian 0 {load} dc 0 ac {{tian_i}}"]
        elif place == "inside" and words[0].lower().startswith(instance):
            if len(words) <= port:
                raise BenchError(f"{words[0]} in {subckt} has no port {port}")
            words[port] = node
            line = " ".join(words)
            hits += 1
        out.append(line)
    if hits == 0:
        out, hits = break_flat(out, subckt, instance, load, node)
    if hits == 0:
        raise BenchError(f"no instance {instance}* found in subckt {subckt}")
    return "\n".join(out) + "\n"


def break_flat(lines, subckt, instance, load, node):
    """break_loop on an extracted subckt, where the instance is flattened into devices whose
    inner nets start with instance_: each such device's terminal on load moves to node."""
    hits, out = 0, []
    for line, words, place in subckt_lines(lines, subckt):
        if (place == "inside" and words[0][0] in "xXmM" and load in words[1:]
                and any(word.startswith(f"{instance}_") for word in words[1:] if "=" not in word)):
            words = [node if index and word == load else word for index, word in enumerate(words)]
            line = " ".join(words)
            hits += 1
        out.append(line)
    return out, hits


def first_nodeset(circuit, folder, name, near=""):
    """Nodeset lines for circuit (the whole reference as xdut, range name) from its first
    operating point: Newton from near (the other range's nodeset) where given, then the short
    ramp, and the ramp alone where those miss the working state."""
    # A failed Newton from nothing leaves ngspice a pivot order with about twelve times the
    # fill-ins, and the ramp behind it then ran 377 s in the 0.25 V range at ss where the ramp
    # alone took 38 s. Newton from the 0.50 V range's nodeset took 2.5 s there.
    # Newton from near, then the ramp, without gmin stepping: from code 16's nodeset, code 0 of
    # the stability bench at ss_m20C_1v14 failed gmin stepping and then ran its transient for
    # 25 minutes (CI run of a8ccc15), where Newton and the ramp alone took 2.7 minutes.
    tries = [(f"first_{name}_near", NEWTON_FIRST, near)] if near else []
    tries += [(f"first_{name}", SHORT_RAMP, ""), (f"first_{name}_ramp", other_op(FIRST_OP), "")]
    for deck_name, setting, start in tries:
        deck = "\n".join([f"* first operating point, {NOMINAL[name]:.2f} V range", circuit, start, ".control",
                          setting, "op", OP_CHECK, f"print all > nodes_{name}.txt", ".endc", ".end", ""])
        try:
            working_state(run(deck, folder, deck_name), name)
        except BenchError as problem:
            failure = problem
            print(f"# {deck_name}: {problem}")
            continue
        return nodeset(Path(folder) / f"nodes_{name}.txt")
    raise failure


def curve(path, points):
    """The (frequency, value) rows of a sweep that wrdata wrote, all points there and finite."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as problem:
        raise BenchError(f"cannot read {path}: {problem}") from None
    try:
        table = [(float(row[0]), float(row[1])) for row in rows if len(row) == 2]
    except ValueError:
        raise BenchError(f"{path}: a row is not two numbers") from None
    if len(table) != len(rows) or len(table) != points:
        raise BenchError(f"{path}: {len(table)} rows of two numbers in {len(rows)}, not {points}")
    if not all(math.isfinite(value) for row in table for value in row):
        raise BenchError(f"{path}: a value is not finite")
    return table


def run(deck, folder, name, strict=True):
    """Runs one deck in folder and returns its log. strict: an error line or exit code raises;
    otherwise the caller must check that the log holds every value it needs."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if strict:
        check(log, name, done.returncode)
    return log


def check(log, name, returncode=0):
    """Raises on an ngspice log with an error line or a non-zero exit code."""
    bad = [line for line in log.splitlines()
           if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "imestep too small" in line]
    if returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed: {(bad or ['exit code %d' % returncode])[0].strip()}")


def values(log, name):
    """Every 'name = number' line that ngspice printed."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    try:
        return [float(item) for item in found]
    except ValueError:
        raise BenchError(f"unreadable value for {name}: {found}") from None


def tied_pins(code, high):
    """Range and trim pins tied through 10 kohm to the supply or to ground, so they follow a ramp."""
    lines = [f"rrange range {'vdd' if high else '0'} 10k"]
    lines += [f"rtrim{bit} trim{bit} {'vdd' if (code >> bit) & 1 else '0'} 10k" for bit in range(5)]
    return "\n".join(lines) + "\n"


def ramped(env, cells, supply, code, high):
    """The whole reference on supply (a source's value) with its pins tied, loaded as in use."""
    return f""".include {env['SIGNOFF_HEADER']}
{cells}
{top_subckt()}
.options method=gear reltol=1e-4 rshunt=1e14
vsup vdd_drive 0 {supply}
rsup vdd_drive vdd 1
{tied_pins(code, high)}
xdut vdd 0 vref range trim4 trim3 trim2 trim1 trim0 beicor
rload vref 0 1meg
cload vref 0 10p
"""


def pins(code, high):
    """Sources for the range and trim pins, each through 10 kohm, driven from the supply."""
    lines = [f"vrange range_drive 0 dc {{vdd*{int(high)}}}", "rrange range range_drive 10k"]
    for bit in range(5):
        lines.append(f"vtrim{bit} trim{bit}_drive 0 dc {{vdd*{(code >> bit) & 1}}}")
        lines.append(f"rtrim{bit} trim{bit} trim{bit}_drive 10k")
    return "\n".join(lines) + "\n"
