"""Known-answer tests of the flow bench's report readers (benches/flow.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CORNERS = """corner slow path_delay max
Group                                  Slack
--------------------------------------------
asynchronous                           98.50
trim_clk                               48.90

corner slow path_delay min
Group                                  Slack
--------------------------------------------
asynchronous                            0.41
trim_clk                               -0.28

corner fast path_delay max
Group                                  Slack
--------------------------------------------
trim_clk                               49.51

corner fast path_delay min
Group                                  Slack
--------------------------------------------
asynchronous                            0.04
trim_clk                                0.06
"""

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.80e-05   1.12e-07   1.56e-08   1.81e-05  75.8%
----------------------------------------------------------------
Total                  2.03e-05   3.51e-06   3.57e-08   2.39e-05 100.0%
                          85.1%      14.7%       0.1%
"""


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_corner_slacks(tmp_path):
    s = flow.corner_slacks(write(tmp_path, "c.rpt", CORNERS))
    assert s[("slow", "max")] == 48.90
    assert s[("slow", "min")] == -0.28
    assert s[("fast", "max")] == 49.51
    assert s[("fast", "min")] == 0.04   # the worst is not the last line


def test_corner_slacks_missing_corner(tmp_path):
    text = CORNERS.split("corner fast path_delay min")[0]
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(write(tmp_path, "c.rpt", text))


def test_power_total():
    assert flow.power_total(POWER, "typ") == 2.39e-05
    with pytest.raises(flow.FlowError):
        flow.power_total(POWER.replace("Total ", "Sum "), "typ")


def test_derates(tmp_path):
    sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert flow.derates(write(tmp_path, "a.sdc", sdc)) == {"early": 0.95, "late": 1.05}


@pytest.mark.parametrize("sdc", [
    "set_timing_derate -late 1.0500\n",                                     # early missing
    "",                                                                      # none
    "set_timing_derate -early 0.95\nset_timing_derate -late -cell_delay 1.05\n",  # unparsed form
])
def test_derates_refused(tmp_path, sdc):
    with pytest.raises(flow.FlowError):
        flow.derates(write(tmp_path, "b.sdc", sdc))


def test_missing_report(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.metric(tmp_path / "6_report.json", "finish__timing__setup__ws")

