#!/usr/bin/env python3
"""A command bench (terms or offset_split) on one mismatch sample, from a header and cells of its own."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("terms", "offset_split"))
    parser.add_argument("sample", type=Path, help="folder with the sample's header.spice and cells.spice")
    parser.add_argument("out", type=Path)
    parser.add_argument("--init", type=Path, required=True, help="folder of the run's .spiceinit")
    parser.add_argument("--code", type=int, default=16)
    parser.add_argument("--corner", default="tt_27C_1v20")
    parser.add_argument("--trim-point-only", action="store_true", help="offset_split at 27 C only")
    args = parser.parse_args()

    header, cells = args.sample / "header.spice", args.sample / "cells.spice"
    init = args.init
    for path in (header, cells, init / ".spiceinit"):
        if not path.is_file():
            print(f"on_sample: no file {path}", file=sys.stderr)
            return 1
    corner = re.match(r"(tt|ss|ff)_(m?\d+)C_(\d)v(\d+)$", args.corner)
    if not corner:
        print(f"on_sample: unknown corner {args.corner}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "cells.spice").write_text(cells.read_text())

    process, temp, volts, hundredths = corner.groups()
    env = dict(os.environ, SIGNOFF_HEADER=str(header.resolve()), SIGNOFF_NETLIST=str((args.out / "cells.spice").resolve()),
               SIGNOFF_DIR=str(args.out.resolve()), SIGNOFF_VDD=f"{volts}.{hundredths}",
               SIGNOFF_TEMP=temp.replace("m", "-"), SIGNOFF_PROCESS=process,
               SPICE_USERINIT_DIR=str(init.resolve()), BEICOR_TERMS_CODE=str(args.code), OPENBLAS_NUM_THREADS="1")
    command = [sys.executable, str(ROOT / "benches" / f"{args.bench}.py"), "--code", str(args.code)]
    if args.trim_point_only:
        command.append("--trim-point-only")
    done = subprocess.run(command, env=env, cwd=ROOT)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
