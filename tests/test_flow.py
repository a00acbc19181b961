# ----------------------------------------------------------------------------
# test_flow.py   figures of the trim search's flow report
# ----------------------------------------------------------------------------

import pytest

from orcette import flow

REPORT = """\
check_setup:
setup_slack_slow_ns = 3.5416
hold_slack_slow_ns = 0.3737
setup_slack_fast_ns = 4.6050
hold_slack_fast_ns = -0.1516
Startpoint: reset_sync$_DFF_PN0_
[INFO ANT-0002] Found 0 net violations.
antenna_violations = 2
cell_area_um2 = 2130.8
"""

DRC = """\
violation type: Short
\tsrcs: net1 net2
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: EOL
\tsrcs: net3
\tbbox = ( 11.1, 21.2 ) - ( 11.3, 21.4 ) on Layer met2
"""


def test_known_answer():
    found = flow.report_figures(REPORT)
    assert found["hold_slack_fast_ns"] == pytest.approx(-0.1516)
    assert found["antenna_violations"] == 2
    assert found["cell_area_um2"] == pytest.approx(2130.8)


@pytest.mark.parametrize("line", ["setup_slack_slow_ns = ", "setup_slack_slow_ns = 3.5 ns",
                                  "setup_slack_slow_ns = inf", "setup_slack_slow_ns = 1e+21"])
def test_garbled_slack_fails(line):
    with pytest.raises(flow.FlowError):
        flow.report_figures(REPORT.replace("setup_slack_slow_ns = 3.5416", line))


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.report_figures(REPORT.replace("3.5416", "1000000000000000019884624838656.0000"))


@pytest.mark.parametrize("name", flow.SLACKS + flow.COUNTS + flow.AREAS)
def test_missing_line_fails(name):
    text = "\n".join(line for line in REPORT.splitlines() if not line.startswith(name))
    with pytest.raises(flow.FlowError):
        flow.report_figures(text)


def test_drc_report_entries():
    assert flow.drc_violations(DRC) == 2
    assert flow.drc_violations("") == 0
    with pytest.raises(flow.FlowError):
        flow.drc_violations("something else\n")
