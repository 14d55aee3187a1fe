# ==============================================================================
# test_sequencer.py: parsers of the rd_sequencer benches and netlist writer
# ==============================================================================
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


sys.path.insert(0, str(ROOT / "flow"))
seq_reset = load("seq_reset", "benches/logic/seq_reset.py")
seq_flow = load("seq_flow", "benches/logic/seq_flow.py")
compare = load("sequencer_compare", "benches/blocks/sequencer_compare.py")
cdl = load("cdl", "flow/cdl.py")
cosim = load("cosim", "flow/cosim.py")


# ------------------------------------------------------------------------------
# Reset bench
# ------------------------------------------------------------------------------
def reset_log(after="0 0 1 1 0", runs=40, before="x x x x x", done=True):
    lines = [f"sample 500 before {before}", "sample 751 reset 0 0 1 1 0"]
    lines += [f"sample {1000 + k} run {after}" for k in range(runs)]
    if done:
        lines.append("done")
    return "\n".join(lines)


def test_reset_known_outputs():
    samples = seq_reset.read_samples(reset_log())
    assert seq_reset.count_unknown(samples) == 0
    assert seq_reset.count_unsafe(samples) == 0


def test_reset_counts_each_unknown_output_once():
    assert seq_reset.count_unknown(seq_reset.read_samples(reset_log(after="0 x 1 z 0"))) == 2
    text = reset_log().replace("sample 1003 run 0 0 1 1 0", "sample 1003 run 0 0 x 1 0")
    assert seq_reset.count_unknown(seq_reset.read_samples(text)) == 1


def test_reset_ignores_samples_before_reset():
    samples = seq_reset.read_samples(reset_log(before="x x x x x"))
    assert seq_reset.count_unknown(samples) == 0


def test_reset_unsafe_output_during_reset():
    text = reset_log().replace("reset 0 0 1 1 0", "reset 0 1 1 0 0")
    assert seq_reset.count_unsafe(seq_reset.read_samples(text)) == 2


@pytest.mark.parametrize("text", [
    reset_log(done=False),
    reset_log().replace("run 0 0 1 1 0", "run 0 0 1 1", 1),
    reset_log().replace("run 0 0 1 1 0", "run 0 0 1 q 0", 1),
    "",
])
def test_reset_garbled_log_fails(text):
    with pytest.raises(seq_reset.ResetError):
        seq_reset.read_samples(text)


@pytest.mark.parametrize("text", [
    reset_log(before="0 0 1 1 0"),
    reset_log(runs=10),
    reset_log().replace("sample 500 before x x x x x\n", ""),
])
def test_reset_incomplete_run_fails(text):
    with pytest.raises(seq_reset.ResetError):
        seq_reset.count_unknown(seq_reset.read_samples(text))


# ------------------------------------------------------------------------------
# Flow bench
# ------------------------------------------------------------------------------
DRC_REPORT = """violation type: Short
    srcs: net1 net2
    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1
violation type: EOL
    srcs: net3
    bbox = ( 5, 6 ) - ( 7, 8 ) on Layer met2
"""


def test_route_violations_agree():
    assert seq_flow.route_violations('{"detailedroute__route__drc_errors": 2}', DRC_REPORT) == 2
    assert seq_flow.route_violations('{"detailedroute__route__drc_errors": 0}', "") == 0


@pytest.mark.parametrize("metrics, report", [
    ('{"detailedroute__route__drc_errors": 0}', DRC_REPORT),
    ('{"detailedroute__route__drc_errors": 3}', DRC_REPORT),
    ('{"globalroute__route__net": 78}', ""),
    ('{"detailedroute__route__drc_errors": 0', ""),
])
def test_route_violations_disagree_or_garbled_fails(metrics, report):
    with pytest.raises(seq_flow.ReportError):
        seq_flow.route_violations(metrics, report)


def test_klayout_violations():
    database = "<report-database>\n <items>\n  <item>a</item>\n  <item>b</item>\n </items>\n"
    assert seq_flow.klayout_violations("2\n", database) == 2
    with pytest.raises(seq_flow.ReportError):
        seq_flow.klayout_violations("1\n", database)
    with pytest.raises(seq_flow.ReportError):
        seq_flow.klayout_violations("", database)
    with pytest.raises(seq_flow.ReportError):
        seq_flow.klayout_violations("0\n", "not a database")


def test_read_slack_known_answer():
    text = "Startpoint: x\nsetup_slack 17.1428\nhold_slack 0.586\n"
    assert seq_flow.read_slack(text) == (17.1428, 0.586)


@pytest.mark.parametrize("text", [
    "setup_slack 17.1\n",
    "hold_slack 0.5\n",
    "setup_slack 17.1\nhold_slack abc\n",
    "setup_slack 1e+30\nhold_slack 0.5\n",
    "setup_slack inf\nhold_slack 0.5\n",
    "",
])
def test_read_slack_missing_or_garbled_fails(text):
    with pytest.raises(seq_flow.ReportError):
        seq_flow.read_slack(text)


def test_worst_slack_both_orders():
    assert seq_flow.worst_slack(17.1, 0.6) == 0.6
    assert seq_flow.worst_slack(-0.2, 0.6) == -0.2


CONFIG = """export PLATFORM = sky130hd
LIBERTY_DIR = $(PDK_ROOT)/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/ss.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/ff.lib
"""


def test_liberty_files_from_config():
    files = seq_flow.liberty_files(CONFIG, {"PDK_ROOT": "/kit"})
    assert files == {"slow": ["/kit/lib/ss.lib"], "fast": ["/kit/lib/ff.lib"]}


@pytest.mark.parametrize("text, environment", [
    (CONFIG, {}),
    (CONFIG.replace("slow fast", "slow"), {"PDK_ROOT": "/kit"}),
    (CONFIG.replace("export FAST_LIB_FILES = $(LIBERTY_DIR)/ff.lib\n", ""), {"PDK_ROOT": "/kit"}),
])
def test_liberty_files_incomplete_config_fails(text, environment):
    with pytest.raises(seq_flow.ReportError):
        seq_flow.liberty_files(text, environment)


# ------------------------------------------------------------------------------
# CDL wrapper
# ------------------------------------------------------------------------------
TOP = """* CDL Netlist generated by OpenROAD
.SUBCKT rd_sequencer BEN CLK CLKBAD EN MUTE ON RST SEN TEST
+ VSS VDD
Xreg$_DFF_ CLK net\\[1\\] EN VSS VSS VDD
+ VDD BEN sky130_fd_sc_hd__dfrtp_1
Xinv EN VSS VSS VDD VDD net\\[1\\] sky130_fd_sc_hd__inv_1
XTAP_1 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
.ENDS rd_sequencer
"""

MASTERS = """.SUBCKT sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I RESET_B:I VGND:I VNB:I VPB:I VPWR:I Q:O
MI1 a CLK VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
.ENDS
.SUBCKT sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
MI2 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS
.SUBCKT sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ENDS
"""

LIBRARY = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 a CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 Q a VGND VNB sky130_fd_pr__special_nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
"""


def test_wrapper_known_answer():
    text, cells, transistors = cdl.build_wrapper(TOP, MASTERS, LIBRARY)
    assert (cells, transistors) == (2, 5)
    assert ".subckt rd_sequencer EN TEST CLK CLKBAD ON BEN RST MUTE SEN VDD VSS" in text
    assert "Xreg__DFF_ CLK net_1_ EN VSS VSS VDD VDD BEN sky130_fd_sc_hd__dfrtp_1" in text
    assert "Xinv EN VSS VSS VDD VDD net_1_ sky130_fd_sc_hd__inv_1" in text
    assert "tapvpwrvgnd" not in text
    assert "conb_1" not in text
    assert text.count(".subckt sky130_fd_sc_hd__") == 2


def test_wrapper_port_order_mismatch_fails():
    swapped = LIBRARY.replace("inv_1 A VGND VNB VPB VPWR Y", "inv_1 A VPWR VPB VNB VGND Y")
    with pytest.raises(cdl.FlowError, match="orders its ports"):
        cdl.build_wrapper(TOP, MASTERS, swapped)


def test_wrapper_miswired_supply_fails():
    miswired = TOP.replace("Xinv EN VSS VSS VDD VDD", "Xinv EN VSS VDD VDD VDD")
    with pytest.raises(cdl.FlowError, match="VNB"):
        cdl.build_wrapper(miswired, MASTERS, LIBRARY)


@pytest.mark.parametrize("top, masters, library", [
    (TOP.replace(".SUBCKT rd_sequencer", ".SUBCKT other"), MASTERS, LIBRARY),
    (TOP.replace("+ VSS VDD", "+ VSS"), MASTERS, LIBRARY),
    (TOP, MASTERS, LIBRARY.replace("sky130_fd_sc_hd__inv_1 A", "sky130_fd_sc_hd__inv_2 A")),
    (TOP.replace("Xinv EN VSS", "Xinv VSS"), MASTERS, LIBRARY),
    (TOP.replace(".ENDS rd_sequencer", ""), MASTERS, LIBRARY),
])
def test_wrapper_broken_input_fails(top, masters, library):
    with pytest.raises(cdl.FlowError):
        cdl.build_wrapper(top, masters, library)


# ------------------------------------------------------------------------------
# Period-by-period comparison
# ------------------------------------------------------------------------------
def test_spice_numbers():
    assert compare.spice_number("13.25u") == pytest.approx(13.25e-6)
    assert compare.spice_number("20n") == pytest.approx(20e-9)
    assert compare.spice_number("2meg") == pytest.approx(2e6)
    assert compare.spice_number("0") == 0
    with pytest.raises(compare.CompareError):
        compare.spice_number("fast")


def test_pwl_edges_at_their_middle():
    initial, events = compare.pwl_transitions("0 0 13.25u 0 13.27u {vdd} 20u {vdd} 20.02u 0".split())
    assert initial == 0
    assert events == [(pytest.approx(13260.0), 1), (pytest.approx(20010.0), 0)]
    assert compare.level_at(initial, events, 13259.0) == 0
    assert compare.level_at(initial, events, 13261.0) == 1


@pytest.mark.parametrize("arguments", [
    "0 0 13u".split(),
    "0 0 13u 1.8".split(),
    "0 0 13u {vdd} 12u 0".split(),
])
def test_pwl_garbled_fails(arguments):
    with pytest.raises(compare.CompareError):
        compare.pwl_transitions(arguments)


def test_clock_stops_while_clkrun_is_low():
    pulse = "0 {vdd} 60n 20n 20n 1.23u 2.5u".split()
    run = compare.pwl_transitions("0 {vdd} 6.8u {vdd} 6.82u 0 9.3u 0 9.32u {vdd}".split())
    edges = compare.clock_edges(pulse, run, 12500.0)
    rises = [round(time) for time, value in edges if value == 1]
    assert rises == [70, 2570, 5070, 10070]
    falls = [round(time) for time, value in edges if value == 0]
    assert falls[0] == 1320


def test_clock_gate_inside_a_high_phase_fails():
    pulse = "0 {vdd} 60n 20n 20n 1.23u 2.5u".split()
    run = compare.pwl_transitions("0 {vdd} 5.5u {vdd} 5.52u 0".split())
    with pytest.raises(compare.CompareError):
        compare.clock_edges(pulse, run, 12500.0)


def test_read_sources_of_the_deck():
    sources = compare.read_sources(compare.DECK.read_text())
    for node in ("EN", "TEST", "CLKBAD", "clkfree", "clkrun"):
        assert node in sources
    stimulus = compare.read_stimulus(compare.DECK.read_text(), 412500.0)
    rises = [time for time, value in stimulus["CLK"][1] if value == 1]
    assert len(rises) == 165 - 7


SAMPLE_HEADER = "time v(VDD) v(EN) v(TEST) v(CLK) v(CLKBAD) v(ON) v(BEN) v(RST) v(MUTE) v(SEN)"


def sample_text(rows, vdd=1.6):
    lines = [SAMPLE_HEADER]
    for k, levels in enumerate(rows):
        values = [vdd * float(level) for level in levels]
        lines.append(" ".join([f"{k * 2.5e-6:.8e}", f"{vdd}", *(f"{value:.6e}" for value in values)]))
    return "\n".join(lines)


def test_spice_samples_thresholds():
    text = sample_text([[0, 0, 0, 1, 0, 0.85, 0.15, 0.5, 0], [1, 0, 0, 0, 1, 0, 1, 1, 0]])
    samples = compare.read_spice_samples(text)
    assert samples[1][0] == pytest.approx(2500.0)
    assert samples[0][1]["CLKBAD"] == "1"
    assert [samples[0][1][name] for name in compare.OUTPUTS] == ["0", "1", "0", "x", "0"]
    assert [samples[1][1][name] for name in compare.OUTPUTS] == ["1", "0", "1", "1", "0"]


@pytest.mark.parametrize("text", [
    "",
    SAMPLE_HEADER.replace(" v(SEN)", "") + "\n0 1.6 0 0 0 1 0 0 1 1\n2.5e-6 1.6 0 0 0 1 0 0 1 1",
    sample_text([[0] * 9, [0] * 9]) + "\n5e-6 1.6 0 0",
    sample_text([[0] * 9, [0] * 9]).replace("0.000000e+00", "nope", 1),
    sample_text([[0] * 9]),
])
def test_spice_samples_garbled_fails(text):
    with pytest.raises(compare.CompareError):
        compare.read_spice_samples(text)


def levels(outputs):
    return dict(zip(compare.OUTPUTS, outputs))


def test_differences_period_by_period():
    spice = [(0, levels("xxxxx")), (2500, levels("00110")), (5000, levels("11010"))]
    rtl = [levels("00110"), levels("00110"), levels("11000")]
    assert compare.differences(spice, rtl) == [(2, "MUTE", "1", "0")]
    assert compare.differences(spice, [levels("00110"), levels("01110"), levels("11010")]) == \
        [(1, "BEN", "0", "1")]
    with pytest.raises(compare.CompareError):
        compare.differences(spice, rtl[:2])


def test_rtl_samples_need_every_period():
    text = "sample 0 0 0 1 1 0\nsample 1 1 0 1 1 0\ndone\n"
    assert compare.read_rtl_samples(text, 2)[1]["ON"] == "1"
    with pytest.raises(compare.CompareError):
        compare.read_rtl_samples(text, 3)
    with pytest.raises(compare.CompareError):
        compare.read_rtl_samples(text.replace("done\n", ""), 2)
    with pytest.raises(compare.CompareError):
        compare.read_rtl_samples(text.replace("sample 1 1 0 1 1 0", "sample 1 1 0 1"), 2)


def test_mute_release_known_answer():
    rows = [(0, {"EN": "0", "MUTE": "1"})] * 3 + [(0, {"EN": "1", "MUTE": "1"})] * 19 \
        + [(0, {"EN": "1", "MUTE": "0"})] * 3
    assert compare.mute_release_periods(rows) == 19
    with pytest.raises(compare.CompareError):
        compare.mute_release_periods(rows[:22])


def test_inputs_must_follow_the_stimulus():
    stimulus = {"EN": (0, [(13260.0, 1)]), "TEST": (0, []), "CLKBAD": (1, [(8260.0, 0)])}
    good = [(10000.0, {"EN": "0", "TEST": "0", "CLKBAD": "0"}),
            (15000.0, {"EN": "1", "TEST": "0", "CLKBAD": "0"})]
    compare.check_inputs(good, stimulus)
    bad = [(15000.0, {"EN": "0", "TEST": "0", "CLKBAD": "0"})]
    with pytest.raises(compare.CompareError):
        compare.check_inputs(bad, stimulus)


def test_flow_environment_drops_parent_make():
    base = {"PATH": "/usr/bin", "MAKEFLAGS": "-j2 --jobserver-auth=fifo:/tmp/x", "MFLAGS": "-j2",
            "MAKELEVEL": "1", "MAKEOVERRIDES": "", "FLOW_HOME": "/opt/orfs/flow"}
    environment = cdl.flow_environment(base)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        assert name not in environment
    assert environment["PATH"] == "/usr/bin"
    assert environment["FLOW_HOME"] == "/opt/orfs/flow"
    assert environment["TMPDIR"] == "/tmp"
    assert "MAKEFLAGS" in base


# ------------------------------------------------------------------------------
# Decks' sequencer
# ------------------------------------------------------------------------------
BUFFER = """.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND A n VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VGND n X VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__clkbuf_8 A VGND VNB VPB VPWR X
X0 VGND A n VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def cosim_netlist(extra=""):
    body = ["Xin_en EN VSS VSS VDD VDD n_en sky130_fd_sc_hd__buf_1",
            "Xin_test TEST VSS VSS VDD VDD n_test sky130_fd_sc_hd__buf_1",
            "Xclk CLK VSS VSS VDD VDD n_clk sky130_fd_sc_hd__clkbuf_8",
            "Xin_bad CLKBAD VSS VSS VDD VDD n_bad sky130_fd_sc_hd__buf_1",
            "Xlogic n_en VSS VSS VDD VDD n_x sky130_fd_sc_hd__inv_1"]
    body += [f"Xout_{port.lower()} n_x VSS VSS VDD VDD {port} sky130_fd_sc_hd__buf_1"
             for port in ("ON", "BEN", "RST", "MUTE", "SEN")]
    return ("* test netlist\n.subckt rd_sequencer EN TEST CLK CLKBAD ON BEN RST MUTE SEN VDD VSS\n"
            + "\n".join(body) + "\n" + extra + ".ends rd_sequencer\n" + BUFFER)


def test_cosim_known_answer():
    text = cosim.write_subckt(cosim_netlist(), Path("/run/seq.vvp"))
    lines = text.splitlines()
    assert ".subckt rd_sequencer EN TEST CLK CLKBAD ON BEN RST MUTE SEN VDD VSS" in lines
    # input cells keep their input pin and hand their output to the bridge, in IN[3:0] order
    assert "Xin_en EN VSS VSS VDD VDD en_pin sky130_fd_sc_hd__buf_1" in lines
    assert "Xclk CLK VSS VSS VDD VDD clk_pin sky130_fd_sc_hd__clkbuf_8" in lines
    assert "Ain [en_pin test_pin clk_pin clkbad_pin] [en_d test_d clk_d clkbad_d] seq_in" in lines
    assert "Alogic [en_d test_d clk_d clkbad_d] [on_d ben_d rst_d mute_d sen_d] seq_logic" in lines
    assert '.model seq_logic d_cosim sim_args=["/run/seq.vvp"]' in lines
    assert '+ simulation="ivlng" delay=20n' in lines
    # output cells are driven by the bridge and keep their port
    assert "Xout_ben ben_drv VSS VSS VDD VDD BEN sky130_fd_sc_hd__buf_1" in lines
    # the logic cell between stays in Icarus; only the pin cells' masters follow
    assert not any(line.startswith("Xlogic") for line in lines)
    assert text.count(".subckt sky130_fd_sc_hd__") == 2
    assert "inv_1" not in text


@pytest.mark.parametrize("netlist, message", [
    (cosim_netlist().replace("Xin_test TEST", "Xin_test n_en"), "port TEST"),
    (cosim_netlist("Xtwice n_x VSS VSS VDD VDD BEN sky130_fd_sc_hd__buf_1\n"), "2 cells have port BEN"),
    (cosim_netlist().replace("MUTE SEN VDD VSS\n", "MUTE SEN VSS VDD\n", 1), "ports"),
    (cosim_netlist().replace(".subckt rd_sequencer", ".subckt other"), "no .subckt rd_sequencer"),
    (cosim_netlist().replace(".ends rd_sequencer", ""), "nested"),
    (cosim_netlist().replace("sky130_fd_sc_hd__clkbuf_8\n", "sky130_fd_sc_hd__clkbuf_16\n", 1), "clkbuf_16"),
    (cosim_netlist().replace("Xclk CLK VSS VSS VDD VDD n_clk", "Xclk CLK VSS VSS VDD n_clk"), "5 nodes"),
])
def test_cosim_broken_netlist_fails(netlist, message):
    with pytest.raises(cosim.CosimError, match=message):
        cosim.write_subckt(netlist, Path("/run/seq.vvp"))


def test_cosim_missing_netlist_fails(tmp_path):
    with pytest.raises(cosim.CosimError, match="missing"):
        cosim.compile_image(tmp_path / "6_final.v", tmp_path / "seq.vvp")
