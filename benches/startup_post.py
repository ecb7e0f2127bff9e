#!/usr/bin/env python3
"""Start-up bench, after ngspice: time for the PTAT current of each case to settle within 1 % of its operating point."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from beicor.settle import SettleError, read_columns, settle_time  # noqa: E402

# case: (column, end of the supply ramp in s)
CASES = {"zero": (1, 0.0), "fast": (2, 1e-6), "slow": (3, 10e-3)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = (folder / "run.log").read_text()
        table = read_columns(folder / "startup.txt", 4)
    except (OSError, SettleError) as problem:
        print(f"startup: {problem}", file=sys.stderr)
        return 1
    status = 0
    released = re.findall(r"^op_released\s*=\s*(\S+)", log, re.MULTILINE)
    if len(released) != len(CASES) or any(float(value) != 1.0 for value in released):
        # the start-up still pulling a line is a second DC solution, not the final state
        print(f"startup: operating point has the start-up released {released}, expected 1 in every case",
              file=sys.stderr)
        return 1
    for case, (column, start) in CASES.items():
        found = re.findall(rf"^op_string_v_{case}\s*=\s*(\S+)", log, re.MULTILINE)
        try:
            final = float(found[-1])
            if final <= 0.01:
                raise SettleError(f"operating point has {final:g} V across R1's string, the zero-current state")
            # a uic run writes its first sample one step after zero
            seconds = settle_time(table[:, 0], table[:, column], final, max(start, table[0, 0]))
        except (IndexError, ValueError, SettleError) as problem:
            print(f"startup: case {case}: {problem}", file=sys.stderr)
            status = 1
            continue
        if math.isinf(seconds):
            # ends outside 1 % of the checked operating point: report the whole run after the ramp
            end_error = abs(table[-1, column] / final - 1) * 100
            print(f"# {case}: still {end_error:.2f} % off its operating point when the run ends")
            seconds = table[-1, 0] - start
        print(f"settle_us = {seconds * 1e6:.3f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
