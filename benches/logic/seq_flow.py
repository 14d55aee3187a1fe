#!/usr/bin/env python3
# ==============================================================================
# seq_flow.py: stock flow of rd_sequencer, routing and slack
# ==============================================================================
"""Command bench. Runs the stock flow on rd_sequencer in $SIGNOFF_DIR/orfs
with its KLayout DRC, counts the violations left by the router and found by
KLayout, and times the final netlist with its SPEF
in OpenSTA, one Liberty corner at a time, under the flow's own SDC."""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))
import cdl  # noqa: E402

SDC = ROOT / "flow" / "constraint.sdc"
CORNERS = ("slow", "fast")
STA_TIMEOUT_S = 120

STA_SCRIPT = """read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
check_setup -verbose
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"
exit
"""


class ReportError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Flow settings
# ------------------------------------------------------------------------------
def read_make_variables(text, environment):
    """Simple and recursive assignments of a flow config, $(NAME) expanded
    from earlier lines or the environment."""
    variables = {}

    def expand(value):
        def lookup(match):
            name = match.group(1)
            if name in variables:
                if variables[name] is None:
                    raise ReportError(f"$({name}) could not be expanded")
                return variables[name]
            if name in environment:
                return environment[name]
            raise ReportError(f"$({name}) is not defined")
        return re.sub(r"\$\((\w+)\)", lookup, value)

    for line in text.splitlines():
        match = re.match(r"\s*(?:export\s+)?(\w+)\s*[:?]?=\s*(.*?)\s*$", line)
        if match and not line.lstrip().startswith("#"):
            try:
                variables[match.group(1)] = expand(match.group(2))
            except ReportError:
                variables[match.group(1)] = None
    return variables


def liberty_files(config_text, environment):
    variables = read_make_variables(config_text, environment)
    corners = (variables.get("CORNERS") or "").split()
    if list(corners) != list(CORNERS):
        raise ReportError(f"the flow config sets CORNERS = {' '.join(corners)}, not {' '.join(CORNERS)}")
    files = {}
    for corner in CORNERS:
        value = variables.get(f"{corner.upper()}_LIB_FILES")
        if not value:
            raise ReportError(f"the flow config has no {corner.upper()}_LIB_FILES")
        files[corner] = value.split()
    return files


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
def route_violations(metrics_text, drc_report_text):
    """Violations left by the detailed router, from its metrics and its DRC
    report, which must agree."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"unreadable route metrics: {error}") from error
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics.get(key), (int, float)):
        raise ReportError(f"the route metrics have no {key}")
    counted = len(re.findall(r"^\s*violation type:", drc_report_text, re.MULTILINE))
    if counted != metrics[key]:
        raise ReportError(f"the DRC report lists {counted} violations, the metrics {metrics[key]}")
    return int(counted)


def klayout_violations(count_text, database_text):
    """Violations of the flow's KLayout DRC, from its count and its database,
    which must agree."""
    try:
        counted = int(count_text.strip())
    except ValueError as error:
        raise ReportError(f"unreadable KLayout DRC count: {count_text.strip()!r}") from error
    if "<report-database>" not in database_text:
        raise ReportError("the KLayout DRC database is not a report database")
    items = len(re.findall(r"<item>", database_text))
    if items != counted:
        raise ReportError(f"the KLayout DRC database holds {items} items, its count {counted}")
    return counted


def read_slack(sta_output):
    """(setup, hold) worst slack in ns from the OpenSTA script's output."""
    found = {}
    for line in sta_output.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("setup_slack", "hold_slack"):
            try:
                value = float(fields[1])
            except ValueError as error:
                raise ReportError(f"garbled slack line: {line!r}") from error
            if not math.isfinite(value) or abs(value) > 1e6:
                raise ReportError(f"{fields[0]} is {fields[1]}: no constrained path")
            found[fields[0]] = value
    for name in ("setup_slack", "hold_slack"):
        if name not in found:
            raise ReportError(f"no {name} in the OpenSTA output")
    return found["setup_slack"], found["hold_slack"]


def worst_slack(setup, hold):
    return min(setup, hold)


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def time_corner(folder, results, corner, libraries):
    script = folder / f"sta_{corner}.tcl"
    text = "".join(f"read_liberty {library}\n" for library in libraries[:-1])
    text += STA_SCRIPT.format(liberty=libraries[-1], netlist=results / "6_final.v",
                              design=cdl.DESIGN, sdc=SDC, spef=results / "6_final.spef")
    script.write_text(text)
    try:
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                             capture_output=True, text=True, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise ReportError(f"OpenSTA ran past {STA_TIMEOUT_S} s at {corner}") from error
    (folder / f"sta_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ReportError(f"OpenSTA failed at {corner}, see sta_{corner}.log")
    return read_slack(run.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work_home = folder / "orfs"
    try:
        if shutil.which("sta") is None:
            raise ReportError("OpenSTA (sta) is not installed")
        libraries = liberty_files(cdl.CONFIG.read_text(), os.environ)
        shutil.rmtree(work_home, ignore_errors=True)
        seconds = cdl.run_flow(work_home, folder / "flow.log", ("finish", "drc"))

        results = cdl.results_dir(work_home)
        logs = work_home / "logs" / "sky130hd" / cdl.DESIGN / "base"
        reports = work_home / "reports" / "sky130hd" / cdl.DESIGN / "base"
        for needed in (results / "6_final.v", results / "6_final.spef",
                       logs / "5_2_route.json", reports / "5_route_drc.rpt",
                       reports / "6_drc_count.rpt", reports / "6_drc.lyrdb"):
            if not needed.exists():
                raise ReportError(f"{needed} is missing")
        routed = route_violations((logs / "5_2_route.json").read_text(),
                                  (reports / "5_route_drc.rpt").read_text())
        drawn = klayout_violations((reports / "6_drc_count.rpt").read_text(),
                                   (reports / "6_drc.lyrdb").read_text())
        slack = {corner: time_corner(folder, results, corner, libraries[corner])
                 for corner in CORNERS}
    except (ReportError, cdl.FlowError, OSError) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    print(f"drc_violations = {routed + drawn}")
    print(f"route_violations = {routed}")
    print(f"klayout_violations = {drawn}")
    for corner in CORNERS:
        setup, hold = slack[corner]
        print(f"slack_{corner}_ns = {worst_slack(setup, hold):.4f}")
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"flow_wall_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
