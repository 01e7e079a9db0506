import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import flow  # noqa: E402

SLOW_WORSE_SETUP = "slow setup 68.6583\nslow hold 0.3870\nfast setup 69.3264\nfast hold 0.1307\n"
FAST_FIRST = "fast setup 12.5\nfast hold -0.02\nslow setup -1.25\nslow hold 0.4\n"


def write(path, text):
    path.write_text(text)
    return path


# CORNER SLACK
def test_worst_of_each_check_in_either_order(tmp_path):
    assert flow.corner_slack(write(tmp_path / "a.rpt", SLOW_WORSE_SETUP)) == (68.6583, 0.1307)
    assert flow.corner_slack(write(tmp_path / "b.rpt", FAST_FIRST)) == (-1.25, -0.02)


def test_missing_report_or_corner_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.corner_slack(tmp_path / "none.rpt")
    text = "".join(line + "\n" for line in SLOW_WORSE_SETUP.splitlines() if line != "fast hold 0.1307")
    with pytest.raises(flow.FlowError, match="fast hold"):
        flow.corner_slack(write(tmp_path / "a.rpt", text))


@pytest.mark.parametrize("line", ["fast hold 0.1307ns", "fast hold nan", "fast hold", "fast slew 0.1"])
def test_garbled_slack_fails(tmp_path, line):
    text = SLOW_WORSE_SETUP.replace("fast hold 0.1307", line)
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.corner_slack(write(tmp_path / "a.rpt", text))


# ROUTE AND DRC
def test_route_errors_add_drc_and_antenna(tmp_path):
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2,
               "detailedroute__route__drc_errors__iter:0": 29}
    assert flow.route_errors(write(tmp_path / "route.json", json.dumps(metrics))) == 5


@pytest.mark.parametrize("text", ["{\"detailedroute__route__drc_errors\": 0}",
                                  "{\"detailedroute__route__drc_errors\": \"N/A\", "
                                  "\"detailedroute__antenna__violating__nets\": 0}",
                                  "{\"detailedroute__route__drc_errors\": 0,"])
def test_garbled_route_metrics_fail(tmp_path, text):
    with pytest.raises(flow.FlowError):
        flow.route_errors(write(tmp_path / "route.json", text))
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_errors(tmp_path / "none.json")


def test_drc_items_are_counted(tmp_path):
    item = "<item><category>'M1.b'</category><values><value>edge-pair: (0,0;1,0)</value></values></item>"
    text = f"<?xml version=\"1.0\"?><report-database><items>{item * 2}</items></report-database>"
    assert flow.drc_errors(write(tmp_path / "drc.lyrdb", text)) == 2
    clean = "<?xml version=\"1.0\"?><report-database><items/></report-database>"
    assert flow.drc_errors(write(tmp_path / "clean.lyrdb", clean)) == 0


def test_missing_or_truncated_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.drc_errors(tmp_path / "none.lyrdb")
    with pytest.raises(flow.FlowError):
        flow.drc_errors(write(tmp_path / "cut.lyrdb", "<?xml version=\"1.0\"?><report-database><items><item>"))
    with pytest.raises(flow.FlowError, match="not a KLayout"):
        flow.drc_errors(write(tmp_path / "other.lyrdb", "<?xml version=\"1.0\"?><report-database/>"))
