import json

import pytest

from flotac import flow

TIMING_LOG = """\
OpenSTA 3.1.0
Startpoint: thr[0] (input port clocked by clk)
           14.399   slack (MET)
setup_slack_ns = 14.3989
hold_slack_ns = 0.1993
"""

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 88,
    "detailedroute__route__drc_errors": 3,
    "detailedroute__antenna_diodes_count": 4,
    "detailedroute__antenna__violating__nets": 2,
    "detailedroute__antenna__violating__pins": 5,
}

DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>flotac_cal</top-cell>
 <categories>
  <category><name>m1.2</name></category>
 </categories>
 <cells><cell><name>flotac_cal</name></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""

ITEM = """  <item><category>'m1.2'</category><cell>flotac_cal</cell>
   <values><value>edge-pair: (1,2;3,4)|(5,6;7,8)</value></values></item>"""


# slack from one timing session

def test_reads_setup_and_hold_slack():
    assert flow.parse_slack(TIMING_LOG) == {"setup": pytest.approx(14.3989), "hold": pytest.approx(0.1993)}


def test_negative_slack_is_read_with_its_sign():
    text = "setup_slack_ns = -0.2500\nhold_slack_ns = -0.0400\n"
    assert flow.parse_slack(text) == {"setup": pytest.approx(-0.25), "hold": pytest.approx(-0.04)}


@pytest.mark.parametrize("text", [
    "",
    "setup_slack_ns = 14.3989\n",
    "hold_slack_ns = 0.1993\n",
    "setup_slack_ns = 14.3989\nhold_slack_ns = nan\n",
    "setup_slack_ns = fourteen\nhold_slack_ns = 0.1993\n",
    "setup_slack_ns = 1e+30\nhold_slack_ns = 0.1993\n",
    "setup_slack_ns = 14.3989\nsetup_slack_ns = 12.0\nhold_slack_ns = 0.1993\n",
    "Warning: There are 2 unconstrained endpoints.\n" + TIMING_LOG,
    "Warning: There is 1 input port missing set_input_delay.\n" + TIMING_LOG,
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(text)


# worst of the two corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_of_either_order(order):
    slack = {"slow": {"setup": 12.8, "hold": 0.685}, "fast": {"setup": 17.8, "hold": 0.084}}
    corners = {name: slack[name] for name in order}
    assert flow.worst_slack(corners) == {"setup": 12.8, "hold": 0.084}


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})


# violations

def test_route_violations_add_drc_errors_and_antenna_nets():
    assert flow.route_violations(json.dumps(ROUTE)) == 5


def test_clean_route_has_no_violations():
    clean = dict(ROUTE, **{"detailedroute__route__drc_errors": 0,
                           "detailedroute__antenna__violating__nets": 0})
    assert flow.route_violations(json.dumps(clean)) == 0


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": 0",
    "[0, 0]",
    json.dumps({"detailedroute__route__drc_errors": 0}),
    json.dumps(dict(ROUTE, **{"detailedroute__route__drc_errors": "N/A"})),
    json.dumps(dict(ROUTE, **{"detailedroute__antenna__violating__nets": -1})),
])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_drc_count_reads_markers():
    assert flow.drc_count(DRC.format(items="\n".join([ITEM] * 3))) == 3
    assert flow.drc_count(DRC.format(items="")) == 0


@pytest.mark.parametrize("text", [
    "",
    DRC.format(items=ITEM)[:-40],
    "<?xml version=\"1.0\"?><report><items/></report>",
])
def test_missing_or_garbled_drc_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.drc_count(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "6_drc.lyrdb")
