import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic")
flow = load("flow")


def text(name):
    return (CASES / name).read_text()


# self-checking testbench log
def test_checking_log_figures():
    figures = logic.read_checking(text("logic_checking.txt"))
    assert figures["failures"] == 0
    assert figures["periods_checked"] == 297
    assert figures["fc_width6_hz"] == pytest.approx(739.817)
    assert figures["fc_width12_hz"] == pytest.approx(1499.722)


def test_checking_log_counts_failures():
    assert logic.read_checking(text("logic_checking_failed.txt"))["failures"] == 2


@pytest.mark.parametrize("name", ["logic_checking_cut.txt", "logic_checking_missing.txt",
                                  "logic_checking_garbled.txt", "logic_checking_miscount.txt"])
def test_checking_log_rejected(name):
    with pytest.raises(logic.LogError):
        logic.read_checking(text(name))


def test_log_value_not_finite():
    with pytest.raises(logic.LogError):
        logic.read_log("width nan\ndone\n", {"width": float})


# reset test log
def test_reset_log_figures():
    figures = logic.read_reset(text("logic_reset.txt"))
    assert figures["unknown_outputs"] == 0
    assert figures["samples"] == 970
    assert logic.read_reset(text("logic_reset_unknown.txt"))["unknown_outputs"] == 3


def test_reset_log_known_start_rejected():
    with pytest.raises(logic.LogError):
        logic.read_reset(text("logic_reset_known_start.txt"))


def test_reset_log_cut_rejected():
    cut = text("logic_reset.txt").replace("done\n", "")
    with pytest.raises(logic.LogError):
        logic.read_reset(cut)


# flow timing and routing
def test_slack_per_side():
    worst = flow.worst_by_side(flow.read_slacks(text("flow_timing.txt"), 17))
    assert worst["slow"] == pytest.approx(0.3637)
    assert worst["fast"] == pytest.approx(0.1279)


def test_slack_worst_in_both_orders():
    slacks = flow.read_slacks(text("flow_timing.txt"), 17)
    for first, second in ((-0.5, 0.2), (0.2, -0.5)):
        slacks[("fast_cold", "hold")], slacks[("fast_hot", "setup")] = first, second
        assert flow.worst_by_side(slacks)["fast"] == -0.5


@pytest.mark.parametrize("name", ["flow_timing_unconstrained.txt", "flow_timing_missing.txt",
                                  "flow_timing_disagree.txt", "flow_timing_unclocked.txt"])
def test_timing_rejected(name):
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text(name), 17)


def test_timing_register_count_rejected():
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text("flow_timing.txt"), 16)


def test_route_violations_counted(tmp_path):
    report = CASES / "flow_route_drc.rpt"
    assert flow.route_violations(report, CASES / "flow_route_metrics.json") == 3
    empty = tmp_path / "5_route_drc.rpt"
    empty.write_text("")
    assert flow.route_violations(empty, CASES / "flow_route_metrics_clean.json") == 0


def test_route_violations_rejected(tmp_path):
    report = CASES / "flow_route_drc.rpt"
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, CASES / "flow_route_metrics_clean.json")
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, tmp_path / "5_2_route.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, garbled)
    no_antenna = tmp_path / "no_antenna.json"
    no_antenna.write_text('{"detailedroute__route__drc_errors": 2}')
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, no_antenna)
