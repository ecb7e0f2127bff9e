#!/usr/bin/env python3
"""Leakage bench: gate and junction currents into the high-impedance core nodes at the corner's operating point."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from beicor import bench  # noqa: E402
from beicor.probes import Probe, ProbeError, injected, insert  # noqa: E402

CODES = (16,)
LEAST_STRING_MV = 30
NODES = ("string", "a", "bot", "c3", "e", "e_nl", "q4", "top", "mid")
TAPS = ["b"] + [f"t{tap}" for tap in range(1, 32)]
PATHS = {"core": "xdut.xcore", "startup": "xdut.xstartup", "summer": "xdut.xsummer",
         "r_array": "xdut.xcore.xres", "q4_array": "xdut.xcore.xq4"}

# Every current into a node that is not its function. A resistor's body counts against its
# upper end. The selector switches are probed on their string side, so the tap node's own
# currents (A1's input gate, the off switches) reach the string through them.
LEAKS = [
    Probe("string", "sw", "core", r"xsw\d+", 0, count=32),
    Probe("string", "r1body", "core", "xr1", -1, count=1, rail=True),
    Probe("a", "q1sub", "core", r"xq1_\d+", 3, rail=True),
    Probe("a", "dummysub", "core", r"xdum_\d+", 3, rail=True),
    Probe("a", "swa", "core", "xsw_a", 0, count=1),
    Probe("bot", "q2sub", "core", r"xq2_\d+", 3, rail=True),
    Probe("c3", "q3sub", "core", r"xq3_\d+", 3, rail=True),
    Probe("c3", "a2inn", "core", "xa2", 3, count=1),
    Probe("c3", "a3inn", "core", "xa3", 3, count=1),
    Probe("e", "a2inp", "core", "xa2", 2, count=1),
    Probe("e", "r2body", "r_array", r"xr2_\w+", 2, rail=True),
    Probe("e_nl", "a3inp", "core", "xa3", 2, count=1),
    Probe("e_nl", "nlbody", "r_array", r"xnl\d+", 2, rail=True),
    Probe("q4", "q4sub", "q4_array", r"xq4_\d+", 3, rail=True),
    Probe("top", "rangeh", "summer", "xhigh_[np]", 2, count=2),
    Probe("top", "refhbody", "r_array", r"xrefh\d+", 2, rail=True),
    Probe("mid", "rangel", "summer", "xlow_[np]", 2, count=2),
    Probe("mid", "reflbody", "r_array", r"xrefl\d+", 2, rail=True),
]

# the feed that is each node's function, for its working current
FEEDS = [
    Probe("ptat", "feedb", "core", "xpb_cas", 0, count=1),
    Probe("a", "feeda", "core", "xpa_cas", 0, count=1),
    Probe("c3", "feedc", "core", "xpc_cas", 0, count=1),
    Probe("e", "feede", "core", r"xpe\d_cas", 0, count=2),
    Probe("e_nl", "feednl", "core", r"xpn\d", 0, count=8),
    Probe("q4", "feedq", "summer", r"xq4_[pv]c", 0, count=2),
    Probe("top", "feedt", "summer", r"xtop_[pv]c\d", 0, count=4),
]
WORKING = {"string": "ptat", "a": "a", "bot": "ptat", "c3": "c3", "e": "e", "e_nl": "e_nl", "q4": "q4", "top": "top",
           "mid": "top"}



def deck(env, netlist, sources, code):
    switches = [f"@n.xdut.xcore.{name}.nsg13_lv_nmos[gds]" for name in (f"xsw{code}", "xsw_a")]
    lines = [f"* leakage into the core nodes at code {code}, 0.50 V range",
             f".include {env['SIGNOFF_HEADER']}", netlist, bench.top_subckt(),
             # The default gmin of 1e-12 S puts about 0.5 pA across every reverse-biased junction,
             # as much as a bipolar's real leak at 27 C.
             ".options gmin=1e-13",
             "vsup vdd_drive 0 dc {vdd}", "rsup vdd_drive vdd 1",
             bench.pins(code, True),
             "xdut vdd 0 vref range trim4 trim3 trim2 trim1 trim0 beicor",
             "rload vref 0 1meg", "cload vref 0 10p",
             ".control", bench.FIRST_OP, "op",
             "let core_ua = -i(vsup) * 1e6", "let vref_v = v(vref)",
             "let released = v(xdut.released) gt 0.9 * v(vdd)",
             "let string_mv = (v(xdut.xcore.b) - v(xdut.xcore.bot)) * 1e3",
             "echo \"state $&core_ua $&vref_v $&released $&string_mv\""]
    for index, (subckt, name) in enumerate(sources):
        lines += [f"let probe{index} = i(v.{PATHS[subckt]}.{name})", f"echo \"probe {index} $&probe{index}\""]
    # the channel conductance at zero Vds is the switch's on-resistance for A1's input
    lines += [f"let switch{index} = 1 / {device}" for index, device in enumerate(switches)]
    lines += ["echo \"switch $&switch0 $&switch1\"", ".endc", ".end", ""]
    return "\n".join(lines)


def rows(log, tag, size):
    found = []
    for line in log.splitlines():
        words = line.split()
        if len(words) == size + 1 and words[0] == tag:
            try:
                found.append([float(word) for word in words[1:]])
            except ValueError:
                raise bench.BenchError(f"unreadable line: {line}") from None
    return found


def measure(env, netlist, sources, folder, code):
    log = bench.run(deck(env, netlist, sources, code), folder, f"leakage_{code}")
    states, switches = rows(log, "state", 4), rows(log, "switch", 2)
    currents = dict((int(index), value) for index, value in rows(log, "probe", 2))
    if len(states) != 1 or len(switches) != 1 or sorted(currents) != list(range(len(sources))):
        raise bench.BenchError(f"code {code}: the log lacks its state, switch or probe lines")
    core, vref, released, string = states[0]
    # the start-up still pulling a gate line is a second DC solution, not the working state
    if released != 1.0 or core < 1.0 or abs(vref / bench.NOMINAL["high"] - 1) > 0.1:
        raise bench.BenchError(f"code {code}: operating point is not the working state "
                               f"(supply {core} uA, vref {vref} V, start-up released {released})")
    # A low-current state can hold the PTAT loop with the start-up released and vref near
    # nominal. The working string carries at least 45 mV (VT ln 8 at -20 C), that state under 10 mV.
    if string < LEAST_STRING_MV:
        raise bench.BenchError(f"code {code}: {string:.2f} mV on the PTAT string, not the working state")
    return core, vref, currents, switches[0]


def main():
    env = bench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    try:
        netlist, found = insert(cells, LEAKS + FEEDS)
        sources = [(probe.subckt, name) for probe in LEAKS + FEEDS for name, _ in found[probe]]
        results = {code: measure(env, netlist, sources, folder, code) for code in CODES}
    except (bench.BenchError, ProbeError) as problem:
        print(f"leakage: {problem}", file=sys.stderr)
        return 1

    index = {name: number for number, (_, name) in enumerate(sources)}
    for code in CODES:
        core, vref, currents, switches = results[code]
        groups = {probe: sum(injected(probe, currents[index[name]]) for name, _ in found[probe]) for probe in LEAKS}
        feeds = {probe.node: sum(injected(probe, currents[index[name]]) for name, _ in found[probe]) for probe in FEEDS}
        sums = {node: sum(value for probe, value in groups.items() if probe.node == node) for node in NODES}
        selected = -currents[index[f"vprobe_sw_{TAPS[code]}"]]

        print(f"# code {code}: supply {core:.3f} uA, vref {vref:.5f} V, PTAT leg {feeds['ptat'] * 1e9:.2f} nA")
        for probe, value in groups.items():
            print(f"#   {probe.node:6s} {probe.group:9s} {value * 1e12:10.2f} pA")
        print(f"#   string selected switch {selected * 1e12:.2f} pA, the rest {(sums['string'] - selected) * 1e12:.2f} pA")
        print(f"op_core_ua = {core:.4f}")
        print(f"op_vref_v = {vref:.6f}")
        for node in NODES:
            print(f"leak_{node}_pa = {sums[node] * 1e12:.3f}")
            print(f"leak_{node}_pct = {sums[node] / feeds[WORKING[node]] * 100:.5f}")
        # everything injected into the string reaches Q2 through bot, so the unmatched part
        # of the PTAT pair is node a against the string and bot together
        unmatched = sums["a"] - sums["string"] - sums["bot"]
        print(f"leak_a_minus_bot_pa = {unmatched * 1e12:.3f}")
        print(f"leak_a_minus_bot_pct = {unmatched / feeds['ptat'] * 100:.5f}")
        print(f"switch_on_kohm = {switches[0] / 1e3:.3f}")
        print(f"switch_a_kohm = {switches[1] / 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
