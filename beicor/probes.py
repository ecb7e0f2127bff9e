"""Zero-volt probe sources on chosen device terminals, in a copy of a flattened netlist."""

import re
from dataclasses import dataclass


class ProbeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Probe:
    """A group of device terminals whose current counts against one node.

    port indexes the instance's nodes (0 is the first node after the name; negative counts from
    the last). rail marks a substrate or body terminal on vss, whose current is the device's leak
    out of the node it counts against. count, when given, is the number of instances that must match.
    """
    node: str
    group: str
    subckt: str
    instance: str
    port: int
    count: int = None
    rail: bool = False


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def node_span(words):
    """Index of the first node and one past the last: nodes run up to the model or subckt name."""
    end = len(words)
    for index, word in enumerate(words[1:], 1):
        if "=" in word:
            end = index
            break
    if end < 3:
        raise ProbeError(f"cannot tell the nodes of: {' '.join(words)}")
    return 1, end - 1


def insert(text, probes, extra=None):
    """The netlist with every probed terminal moved onto its own node behind a 0 V source.

    Returns the new text and, for each probe, a list of (source name, node it was on). extra maps
    a subckt name to lines added before its .ends (test sources, say).
    """
    extra = {name.lower(): lines for name, lines in (extra or {}).items()}
    groups = [probe.group for probe in probes]
    if len(set(groups)) != len(groups):
        raise ProbeError("probe groups must be unique")
    patterns = [(probe, re.compile(probe.instance, re.IGNORECASE)) for probe in probes]
    sources = {probe: {} for probe in probes}
    hits = {probe: 0 for probe in probes}
    inside, out, seen = None, [], set()
    for line in join_continuations(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            inside = words[1].lower()
            seen.add(inside)
        elif head == ".ends" and inside:
            for probe in probes:
                if probe.subckt == inside:
                    out += [f"vprobe_{probe.group}_{node} {node} probe_{probe.group}_{node} dc 0"
                            for node in sources[probe]]
            out += extra.get(inside, [])
            inside = None
        elif inside and head.startswith("x"):
            code, comment = (re.split(r"\s\$", line, maxsplit=1) + [""])[:2]
            words, changed = code.split(), False
            for probe, pattern in patterns:
                if probe.subckt != inside or not pattern.fullmatch(words[0]):
                    continue
                first, last = node_span(words)
                nodes = list(range(first, last))
                if not -len(nodes) <= probe.port < len(nodes):
                    raise ProbeError(f"{words[0]} in {inside} has no node {probe.port}")
                index = nodes[probe.port]
                node = words[index]
                if node.startswith("probe_"):
                    raise ProbeError(f"{words[0]} node {probe.port} is probed twice")
                if probe.rail and node.lower() != "vss":
                    raise ProbeError(f"{words[0]} node {probe.port} is on {node}, not on vss")
                sources[probe][node] = f"vprobe_{probe.group}_{node}"
                words[index] = f"probe_{probe.group}_{node}"
                hits[probe] += 1
                changed = True
            if changed:
                line = " ".join(words) + (f" ${comment}" if comment else "")
        out.append(line)

    for probe in probes:
        if probe.subckt not in seen:
            raise ProbeError(f"no subckt {probe.subckt} in the netlist")
        if hits[probe] == 0 or (probe.count is not None and hits[probe] != probe.count):
            raise ProbeError(f"{probe.group}: {hits[probe]} instances match {probe.instance} in {probe.subckt}, "
                             f"expected {probe.count or 'at least one'}")
    missing = set(extra) - seen
    if missing:
        raise ProbeError(f"no subckt {', '.join(sorted(missing))} in the netlist")
    found = {probe: [(name, node) for node, name in sources[probe].items()] for probe in probes}
    return "\n".join(out) + "\n", found


def injected(probe, current):
    """Current into the probe's node from the device, given the probe source's current."""
    return current if probe.rail else -current
