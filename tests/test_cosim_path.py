# ==============================================================================
# test_cosim_path.py: sequencer logic in ngspice from a path with capitals
# ==============================================================================
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "flow"))

from rdmeas.runlog import check_log  # noqa: E402

spec = importlib.util.spec_from_file_location("cosim", ROOT / "flow" / "cosim.py")
cosim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cosim)

RTL = ROOT / "rtl" / "rd_sequencer.sv"
NETLIST = ROOT / "cells" / "rd_sequencer.spice"
TIMEOUT_S = 120

# Clock rises at 0.1 us + k 2.5 us. CLKBAD falls at 1 us, so reset ends on the
# rise at 5.1 us, and EN (high at 3 us) is through its synchronizer at 10.1 us.
# START then counts 8 periods from 12.6 us, so BEN rises and RST falls at
# 32.6 us; the mute holds 8 periods more and MUTE falls at 52.6 us.
BEN_RISE = 32.6e-6
MUTE_FALL = 52.6e-6
TOLERANCE = 1e-6

DECK = """* sequencer logic from a checkout path with capitals
.param vdd=1.8
Vclk     clk     0  PULSE(0 {{vdd}} 100n 1n 1n 1.2u 2.5u)
Ven      en      0  PWL(0 0 3u 0 3.01u {{vdd}})
Vtest    test    0  0
Vclkbad  clkbad  0  PWL(0 {{vdd}} 1u {{vdd}} 1.01u 0)
Xlogic   en test clk clkbad on ben rst mute sen  logic_only

.subckt logic_only en_pin test_pin clk_pin clkbad_pin on_drv ben_drv rst_drv mute_drv sen_drv
{digital}
.ends logic_only

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 60u
wrdata waves.txt v(ben) v(rst) v(mute)
.endc
.end
"""


def digital_lines(subckt_text):
    """The bridges and Icarus run of the decks' rd_sequencer, without its pin cells."""
    return [line for line in subckt_text.splitlines() if line.startswith(("A", ".model", "+"))]


def crossing(time, values, level, rising, after):
    """First time after the given one that values cross level in the given direction."""
    above = values > level
    found = np.nonzero((above[1:] == rising) & (above[:-1] != rising) & (time[1:] > after))[0]
    if found.size == 0:
        pytest.fail(f"no {'rising' if rising else 'falling'} crossing after {after * 1e6:.1f} us")
    return time[found[0] + 1]


def test_logic_runs_from_a_path_with_capitals(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    folder = tmp_path / "Checkout" / "RidgeDrive" / "Build"
    folder.mkdir(parents=True)
    assert str(folder) != str(folder).lower()

    image = folder / "Rd_Sequencer_Cosim.vvp"
    cosim.compile_sources([RTL, cosim.WRAPPER], image)
    subckt = cosim.write_subckt(NETLIST.read_text(), image)
    assert "\n".join(cosim.logic_model(image)) in subckt
    (folder / "Logic.sp").write_text(DECK.format(digital="\n".join(digital_lines(subckt))))

    run = subprocess.run(["ngspice", "-b", "Logic.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True, timeout=TIMEOUT_S)
    log = folder / "Logic.log"
    log.write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout + run.stderr
    check_log(log)

    rows = np.loadtxt(folder / "waves.txt", skiprows=1)
    time, ben, rst, mute = rows.T
    assert abs(crossing(time, ben, 0.9, True, 1e-6) - BEN_RISE) < TOLERANCE
    assert abs(crossing(time, rst, 0.9, False, 20e-6) - BEN_RISE) < TOLERANCE
    assert abs(crossing(time, mute, 0.9, False, 20e-6) - MUTE_FALL) < TOLERANCE


def test_image_path_ngspice_cannot_take_fails():
    with pytest.raises(cosim.CosimError, match="holds ' '"):
        cosim.logic_model(Path("/Audio Work/rd_sequencer_cosim.vvp"))
    with pytest.raises(cosim.CosimError, match="not absolute"):
        cosim.logic_model(Path("build/sequencer/rd_sequencer_cosim.vvp"))


def test_image_path_keeps_its_own_line():
    first, second = cosim.logic_model(Path("/Work/Audio/rd_sequencer_cosim.vvp"))
    assert first == '.model seq_logic d_cosim sim_args=["/Work/Audio/rd_sequencer_cosim.vvp"]'
    assert first.count('"') == 2
    assert second == '+ simulation="ivlng" delay=20n'
