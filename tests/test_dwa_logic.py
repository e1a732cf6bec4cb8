import importlib.util
import json
from pathlib import Path

import pytest

import dwa_logic

FLOW_SCRIPT = Path(__file__).resolve().parents[1] / "flow/dwa_flow.py"
spec = importlib.util.spec_from_file_location("dwa_flow", FLOW_SCRIPT)
dwa_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dwa_flow)


# SIMULATOR OUTPUT
def test_figures_read_counts_among_other_lines():
    text = ("code 3 applied 1722 times\nfailures = 17\nchecked_cycles = 12000\n"
            "dwa_tb.sv:144: $finish called at 375015625 (1ps)\n")
    assert dwa_logic.read_figures(text, ["failures", "checked_cycles"]) == {"failures": 17, "checked_cycles": 12000}


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="checked_cycles"):
        dwa_logic.read_figures("failures = 0\n", ["failures", "checked_cycles"])


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        dwa_logic.read_figures("failures = x\nchecked_cycles = 12000\n", ["failures", "checked_cycles"])
    with pytest.raises(ValueError):
        dwa_logic.read_figures("failures = 0.5\nchecked_cycles = 12000\n", ["failures", "checked_cycles"])


def test_figure_printed_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        dwa_logic.read_figures("failures = 0\nfailures = 3\nchecked_cycles = 1\n", ["failures", "checked_cycles"])


def test_reset_needs_an_unknown_start_and_samples():
    dwa_logic.judge_reset({"start_unknown": 8, "samples": 193, "unknown_outputs": 0})
    with pytest.raises(ValueError, match="start unknown"):
        dwa_logic.judge_reset({"start_unknown": 0, "samples": 193, "unknown_outputs": 0})
    with pytest.raises(ValueError, match="samples"):
        dwa_logic.judge_reset({"start_unknown": 8, "samples": 0, "unknown_outputs": 0})


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dwa_logic.main(["tb"]) == 1
    assert capsys.readouterr().out == ""


# TIMING REPORT
STA_TEXT = """Found 5 unannotated drivers.
dwa_figure unannotated_drivers 0.0000
dwa_figure setup_slack 4.8456
dwa_figure hold_slack -0.1250
dwa_figure input_to_output_latest 9.2794
dwa_figure clock_to_output_latest 3.9911
dwa_figure clock_to_output_earliest 2.0516
"""


def test_sta_figures_keep_value_and_sign():
    figures = dwa_flow.read_sta_figures(STA_TEXT)
    assert figures["setup_slack"] == 4.8456
    assert figures["hold_slack"] == -0.125
    assert figures["clock_to_output_earliest"] == 2.0516


def test_sta_figure_missing_fails():
    with pytest.raises(dwa_flow.FlowError, match="hold_slack"):
        dwa_flow.read_sta_figures(STA_TEXT.replace("dwa_figure hold_slack -0.1250\n", ""))


def test_sta_figure_garbled_or_unconstrained_fails():
    with pytest.raises(dwa_flow.FlowError):
        dwa_flow.read_sta_figures(STA_TEXT.replace("4.8456", "INF"))
    with pytest.raises(dwa_flow.FlowError):
        dwa_flow.read_sta_figures(STA_TEXT.replace("4.8456", "1e30"))
    with pytest.raises(dwa_flow.FlowError):
        dwa_flow.read_sta_figures(STA_TEXT.replace("4.8456", "4.8x"))


# ROUTE VIOLATIONS
DRC_ENTRY = "  violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 15, "detailedroute__route__drc_errors": count})


def test_clean_route_counts_zero():
    assert dwa_flow.route_violations(metrics(0), "") == 0


def test_route_violations_take_the_larger_count_in_both_orders():
    assert dwa_flow.route_violations(metrics(2), DRC_ENTRY * 3) == 3
    assert dwa_flow.route_violations(metrics(3), DRC_ENTRY * 1) == 3


def test_route_metrics_missing_or_garbled_fail():
    with pytest.raises(dwa_flow.FlowError):
        dwa_flow.route_violations(json.dumps({"detailedroute__route__drc_errors__iter:0": 0}), "")
    with pytest.raises(dwa_flow.FlowError):
        dwa_flow.route_violations(metrics("N/A"), "")
    with pytest.raises(dwa_flow.FlowError):
        dwa_flow.route_violations("{truncated", "")


def test_spef_names_lose_their_escapes():
    text = "*230 clkbuf_0_in\\[7\\]\n*80 in[7]\n"
    assert dwa_flow.unescape_spef(text) == "*230 clkbuf_0_in[7]\n*80 in[7]\n"
