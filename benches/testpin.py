#!/usr/bin/env python3
# ==============================================================================
# testpin.py: test-pin reading at one forced bridge offset
# ==============================================================================
"""Command bench of the testpin row. Runs benches/testpin.sp once, with the
bridge offset forced to about 25 mV in the direction that the corner's name
picks, then measures it with rdmeas.post testpin.

    python3 benches/testpin.py     (in signoff, with $SIGNOFF_DIR, $SIGNOFF_HEADER,
                                    $SIGNOFF_NETLIST, $SIGNOFF_VDD and
                                    $SIGNOFF_CORNER set)
"""
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rdmeas import post  # noqa: E402
from rdmeas.runlog import run_ngspice  # noqa: E402
from rdmeas.waveform import MeasurementError  # noqa: E402
from rdmodel.blocks import with_includes  # noqa: E402

DECK = ROOT / "benches" / "testpin.sp"
CASE_LINE = re.compile(r"^\.param force_sign=\S+ bridge_cm=\S+ bridge_offset=\S+$", re.MULTILINE)
MINUTES = 60

# Sign of the forced offset, mean of the bridge outputs (V) and size of the
# forced offset (V) at each locked corner. Both signs are used over the
# corners, so a sense path that reads one sign only fails somewhere. The deck
# holds the sense filter at the values these give until BEN has risen, and the
# run fails if its own mean or offset lies outside the limits below, since the
# settling time was shown only for a filter started that close.
CORNERS = {
    "tt":        (1,  0.8564, 25.04e-3),
    "slow_hot":  (-1, 0.7656, 28.92e-3),
    "slow_cold": (1,  0.7732, 27.91e-3),
    "fast_cold": (-1, 0.9530, 21.31e-3),
}
COMMON_MODE_LIMIT = 5e-3
OFFSET_LIMIT = 0.5e-3
CASES = {1: "pos", -1: "neg"}

def corner_case(corner):
    """Sign of the forced offset and bridge mean at a corner; an unknown corner fails."""
    if not corner:
        raise MeasurementError("SIGNOFF_CORNER is not set, so the forced offset has no sign")
    if corner not in CORNERS:
        raise MeasurementError(f"corner '{corner}' has no forced-offset sign in "
                               f"benches/testpin.py (known: {', '.join(CORNERS)})")
    return CORNERS[corner]


def case_deck(template, header, netlist, sign, common_mode, offset):
    """The deck of one case: header and netlist after the title, $ROOT spelled
    out, and the sign, bridge mean and offset set."""
    if len(CASE_LINE.findall(template)) != 1:
        raise MeasurementError("the testpin deck needs one "
                               "'.param force_sign=... bridge_cm=... bridge_offset=...' line")
    text = CASE_LINE.sub(f".param force_sign={sign} bridge_cm={common_mode:.4f} "
                         f"bridge_offset={offset * 1e3:.2f}m", template)
    return with_includes(text, header, netlist)


def check_start(lines, sign, common_mode, offset):
    """Raise when the bridge mean or offset in the window is far from the values the hold used."""
    figures = dict(line.split(" = ") for line in lines)
    for name in ("common_mode_v", "offset_mv"):
        if name not in figures:
            raise MeasurementError(f"the measurement gave no {name}")
    measured = float(figures["common_mode_v"])
    if abs(measured - common_mode) > COMMON_MODE_LIMIT:
        raise MeasurementError(f"the bridge mean is {measured:.4f} V against {common_mode:.4f} V "
                               f"in benches/testpin.py, so the sense filter started off its value")
    measured = float(figures["offset_mv"]) * 1e-3
    if abs(measured - sign * offset) > OFFSET_LIMIT:
        raise MeasurementError(f"the bridge offset is {measured * 1e3:.2f} mV against "
                               f"{sign * offset * 1e3:.2f} mV in benches/testpin.py, so the sense "
                               f"filter started off its value")


def run_case(folder, header, netlist, sign, common_mode, offset):
    """Run the case; its wave.dat and run.log end up as wave_CASE.dat and run_case.log."""
    case = CASES[sign]
    sub = folder / case
    sub.mkdir(parents=True, exist_ok=True)
    (sub / "run.sp").write_text(case_deck(DECK.read_text(), header, netlist, sign, common_mode,
                                               offset))
    try:
        run_ngspice(sub, "run.sp", sub / "run.log", MINUTES)
    finally:
        if (sub / "run.log").is_file():
            shutil.copyfile(sub / "run.log", folder / "run_case.log")
    wave = sub / "wave.dat"
    if not wave.is_file():
        raise MeasurementError(f"the {case} case wrote no wave.dat")
    shutil.copyfile(wave, folder / f"wave_{case}.dat")


def main():
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(name):
                raise MeasurementError(f"{name} is not set")
        sign, common_mode, offset = corner_case(os.environ.get("SIGNOFF_CORNER"))
        folder = post.run_dir()
        vdd = post.supply_voltage()
        run_case(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], sign,
                 common_mode, offset)
        lines = post.testpin(folder, vdd)
        check_start(lines, sign, common_mode, offset)
    except (MeasurementError, OSError) as error:
        print(f"testpin: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
