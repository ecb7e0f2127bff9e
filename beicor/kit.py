"""Kit paths and a small ngspice runner for the product scripts."""

import os
import subprocess
import tempfile
from pathlib import Path

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ"},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs"},
    "ff": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs"},
}


class KitError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not path.is_dir():
        raise KitError(f"no ngspice models under {path}")
    return path


def header(corner="tt"):
    if corner not in CORNERS:
        raise KitError(f"unknown corner {corner!r}; one of {', '.join(CORNERS)}")
    models = kit_root() / "models"
    sections = CORNERS[corner]
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib {sections['mos']}",
        f".lib {models}/cornerRES.lib {sections['res']}",
        f".lib {models}/cornerCAP.lib {sections['cap']}",
        f".lib {models}/cornerHBT.lib {sections['hbt']}",
    ]) + "\n"


def start_file():
    osdi = kit_root() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_text, folder=None):
    """Run one deck in batch mode in its own folder. Returns (folder, log text); a failed run raises."""
    folder = Path(folder or tempfile.mkdtemp(prefix="beicor_"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(start_file())
    (folder / "deck.sp").write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise KitError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    bad = [line for line in log.splitlines() if line.lstrip().lower().startswith(("error", "fatal")) or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise KitError(f"ngspice failed in {folder}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return folder, log
