"""Runs the own rule decks (rules/*.drc) on a layout and prints their marker counts."""

import argparse
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ("latchup.drc", "wide_space.drc")


class RuleError(RuntimeError):
    pass


def markers(deck, gds, top, report):
    """{rule: count} of one deck's markers on top in gds."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise RuleError("klayout is not on PATH")
    # KLayout takes a relative report path from the layout's folder, so both are absolute
    done = subprocess.run([klayout, "-b", "-r", str(ROOT / "rules" / deck), "-rd", f"input={Path(gds).resolve()}",
                           "-rd", f"top_cell={top}", "-rd", f"report={Path(report).resolve()}"],
                          capture_output=True, text=True)
    if done.returncode != 0 or not Path(report).is_file():
        raise RuleError(f"{deck}: klayout failed: {done.stderr.strip()[-300:]}")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as problem:
        raise RuleError(f"{deck}: unreadable report {report}: {problem}") from None
    counts = {category.findtext("name").strip("'"): 0 for category in root.findall("./categories/category")}
    for item in root.findall("./items/item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in counts:
            raise RuleError(f"{deck}: a marker under the unknown rule {rule!r}")
        counts[rule] += 1
    if not counts:
        raise RuleError(f"{deck}: the report names no rule")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("top")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/rules"))
    folder.mkdir(parents=True, exist_ok=True)
    total = 0
    try:
        if not Path(args.gds).is_file():
            raise RuleError(f"no layout at {args.gds}")
        for deck in DECKS:
            for rule, count in markers(deck, args.gds, args.top, folder / f"{Path(deck).stem}.lyrdb").items():
                print(f"# {rule}: {count}")
                total += count
    except RuleError as problem:
        print(f"own rules: {problem}", file=sys.stderr)
        return 1
    print(f"markers = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
