# ==============================================================================
# model.py: build and run the SystemVerilog model
# ==============================================================================
import shutil
import subprocess
from pathlib import Path

from rdmeas.waveform import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rd_carrier_model.sv", "rd_pwm_comparator_model.sv", "rd_integrator_model.sv",
           "rd_bridge_leg_model.sv", "rd_receiver_model.sv", "ridgedrive_model.sv",
           "ridgedrive_model_tb.sv"]
COLUMNS = ["vdiff", "vin", "iload", "mute", "ben", "rst", "clk", "clkbad", "en", "intp", "intn",
           "outp"]
BUILD_MINUTES = 10
RUN_MINUTES = 20


SEQUENCER = ROOT / "rtl" / "rd_sequencer.sv"


def sources():
    files = [ROOT / "model" / name for name in SOURCES] + [SEQUENCER]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise MeasurementError(f"model sources missing: {', '.join(missing)}")
    return files


def checked_run(command, folder, minutes):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise MeasurementError(f"{command[0]}: {err}") from err


def build(folder, simulator="verilator"):
    """Compiles the model into folder and returns the command that runs it."""
    folder = Path(folder).resolve()
    files = [str(path) for path in sources()]
    if simulator == "verilator":
        objects = folder / "model_obj"
        if objects.exists():
            shutil.rmtree(objects)
        # -Os is Verilator's default; no host-specific flags
        command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint",
                   "-Wno-style", "-Wno-ZERODLY", "--top-module", "ridgedrive_model_tb",
                   "-Mdir", str(objects), "-o", "model"] + files
        runner = [str(objects / "model")]
    elif simulator == "icarus":
        command = ["iverilog", "-g2012", "-s", "ridgedrive_model_tb", "-o",
                   str(folder / "model.vvp")] + files
        runner = ["vvp", "-n", str(folder / "model.vvp")]
    else:
        raise MeasurementError(f"unknown simulator {simulator}")
    proc = checked_run(command, folder, BUILD_MINUTES)
    (folder / "model_build.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise MeasurementError(f"model build failed: see {folder / 'model_build.log'}")
    return runner


def run(runner, folder, params, name, **stimulus):
    """One model run; stimulus keys become plusargs (seconds, volts, hertz)."""
    folder = Path(folder).resolve()
    record = folder / f"{name}.dat"
    if record.exists():
        record.unlink()
    args = [f"+params={Path(params).resolve()}", f"+out={record}"]
    args += [f"+{key}={value:.9g}" for key, value in stimulus.items()]
    proc = checked_run(runner + args, folder, RUN_MINUTES)
    (folder / f"{name}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or "fatal" in (proc.stdout + proc.stderr).lower():
        raise MeasurementError(f"model run {name} failed: see {folder / (name + '.log')}")
    return read_wrdata(record, COLUMNS)
