# ==============================================================================
# kit.py: SKY130 model includes and corner set for sizing runs
# ==============================================================================
import os
import subprocess
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

# Corners of the locked sign-off configuration
CORNERS = {
    "tt":        {"process": "tt", "vdd": 1.8, "temp": 27, "res": "nom"},
    "slow_hot":  {"process": "ss", "vdd": 1.6, "temp": 70, "res": "high"},
    "slow_cold": {"process": "ss", "vdd": 1.6, "temp": 0,  "res": "high"},
    "fast_cold": {"process": "ff", "vdd": 2.0, "temp": 0,  "res": "low"},
}

RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high",
          "low": "res_low__cap_low"}


def header(corner):
    """Model includes for one corner, the same files the kit's combined library loads."""
    c = CORNERS[corner]
    if not COMBINED.is_dir():
        raise FileNotFoundError(f"kit models not found under {COMBINED}")
    cont = COMBINED / "continuous"
    lines = [".param mc_mm_switch=0 mc_pr_switch=0",
             ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    files = [cont / f"parameters_fet_{c['process']}.spice",
             cont / f"parameters_res_{c['res']}.spice",
             cont / f"parameters_cap_{c['res']}.spice"]
    files += [cont / f"models_{n}.spice"
              for n in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [COMBINED / "corners" / f"{c['process']}.spice",
              COMBINED / "corners" / c["process"] / "specialized_cells.spice",
              COMBINED / "rescap" / f"{RESCAP[c['res']]}.spice",
              COMBINED / "rescap" / f"{RESCAP[c['res']]}__lin.spice"]
    for f in files:
        if not f.exists():
            raise FileNotFoundError(f)
        lines.append(f".include {f}")
    lines.append(f".temp {c['temp']}")
    return "\n".join(lines) + "\n"


def run_ngspice(deck, timeout=300):
    """Run one batch deck in its own folder and return the folder path."""
    work = Path(tempfile.mkdtemp(prefix="sizing_"))
    (work / "run.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True,
                          text=True, timeout=timeout)
    (work / "run.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise RuntimeError(f"ngspice failed in {work}:\n{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    return work
