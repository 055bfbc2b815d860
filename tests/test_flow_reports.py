import importlib.util
import pathlib

import pytest

HERE = pathlib.Path(__file__).resolve().parent
BENCH = HERE.parent / "benches" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

TIMING = (HERE / "cases" / "flow_timing.rpt").read_text()
DRC = (HERE / "cases" / "flow_drc.lyrdb").read_text()

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 59.
[INFO DRT-0199]   Number of violations = 2.
"""
ROUTE_REPORT = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 40.1, 20.0 ) - ( 40.2, 21.0 ) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net7 PIN/VDD
\tbbox = ( 60.1, 20.0 ) - ( 60.2, 21.0 ) on Layer Metal1
"""


# timing report

def test_worst_slack_over_groups_and_corners():
    setup, hold, slack = flow.timing(TIMING)
    assert setup == pytest.approx(4.041)
    assert hold == pytest.approx(0.114)
    assert slack["setup fast"] == pytest.approx(4.752)
    assert slack["hold slow"] == pytest.approx(0.368)


def test_worst_corner_in_either_order():
    # fast worse for setup, slow worse for hold: the opposite of the case above
    swapped = TIMING.replace("4.041", "9.041").replace("4.752", "3.500").replace("0.368", "0.050")
    setup, hold, _ = flow.timing(swapped)
    assert setup == pytest.approx(3.500)
    assert hold == pytest.approx(0.050)


def test_negative_slack_is_kept_with_its_sign():
    setup, _, _ = flow.timing(TIMING.replace("4.041", "-1.250"))
    assert setup == pytest.approx(-1.250)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("== hold fast\n", "== hold typical\n"),
    lambda text: text.replace("0.131", "0.131 ns (MET)"),
    lambda text: text.replace("== check_setup\n", "== check_setup\nWarning: There are 2 input ports missing set_input_delay.\n"),
    lambda text: text.replace("asynchronous                            0.114\nclk_sys                                 0.131\n", ""),
    lambda text: text.replace("== end\n", ""),
    lambda text: text[: len(text) // 2],
    lambda text: "",
])
def test_garbled_timing_report_fails(damage):
    with pytest.raises(flow.ReportError):
        flow.timing(damage(TIMING))


# detailed routing

def test_route_violations_from_the_last_count():
    assert flow.route_violations(ROUTE_LOG, ROUTE_REPORT) == 2


def test_clean_route():
    assert flow.route_violations("[INFO DRT-0199]   Number of violations = 0.\n", "") == 0


def test_route_count_must_match_its_report():
    with pytest.raises(flow.ReportError):
        flow.route_violations(ROUTE_LOG, ROUTE_REPORT.split("violation type: Metal")[0])


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations("[INFO DRT-0267] cpu time = 00:00:40\n", "")


# DRC deck

def test_drc_counts_markers_and_sets_density_apart():
    assert flow.drc_violations(DRC) == (2, 2)


@pytest.mark.parametrize("damage", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace("<category>'M1.b'</category>", "<category>'M9.z'</category>"),
    lambda text: text.replace("<items>", "<things>").replace("</items>", "</things>"),
    lambda text: "",
])
def test_garbled_drc_report_fails(damage):
    with pytest.raises(flow.ReportError):
        flow.drc_violations(damage(DRC))


# antennas

def test_antenna_nets():
    log = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert flow.antenna_violations(log) == 3


@pytest.mark.parametrize("log", ["", "[INFO ANT-0002] Found 0 net violations.\n"])
def test_missing_antenna_check_fails(log):
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(log)
