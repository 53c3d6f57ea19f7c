import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

ROUTE_REPORT = """\
violation type: Short
    srcs: net12 net40
    bbox = ( 10.2, 4.1 ) - ( 10.4, 4.3 ) on Layer Metal2
violation type: Metal1.b
    srcs: net7
    bbox = ( 2.2, 8.1 ) - ( 2.4, 8.3 ) on Layer Metal1
"""

DATABASE = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories/>
 <items>
  <item>
   <category>'M1.b'</category>
  </item>
  <item>
   <category>'V1.a'</category>
  </item>
  <item>
   <category>'M1.b'</category>
  </item>
 </items>
</report-database>
"""


def test_route_violations_known_answer(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(ROUTE_REPORT)
    assert flow.route_violations(report) == 2


def test_route_violations_of_an_empty_report(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow.route_violations(report) == 0


def test_route_violations_need_the_report(tmp_path):
    with pytest.raises(OSError):
        flow.route_violations(tmp_path / "5_route_drc.rpt")


def test_drc_errors_known_answer(tmp_path):
    database = tmp_path / "6_drc.lyrdb"
    database.write_text(DATABASE)
    assert flow.drc_errors(database) == 3


def test_drc_errors_reject_another_file(tmp_path):
    database = tmp_path / "6_drc.lyrdb"
    database.write_text("DRC not supported on this platform\n")
    with pytest.raises(flow.FlowError):
        flow.drc_errors(database)


@pytest.mark.parametrize("setup, hold", [(812.5, -0.0125), (-0.25, 0.131)])
def test_worst_slacks_keep_setup_and_hold_apart(setup, hold):
    text = f"Startpoint: rst_n\nworst slack max {setup}\nworst slack min {hold}\n"
    assert flow.worst_slacks(text) == (setup, hold)


@pytest.mark.parametrize("text", [
    "worst slack max 812.5\n",
    "worst slack max 812.5\nworst slack min 0.1\nworst slack min 0.2\n",
    "worst slack max 812.5\nworst slack min INF\n",
    "",
])
def test_worst_slacks_reject_a_missing_or_garbled_slack(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)
