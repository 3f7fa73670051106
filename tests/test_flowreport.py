import json

import pytest

from soard import flowreport

ROUTE_METRICS = {
    "detailedroute__route__net": 122,
    "detailedroute__route__drc_errors__iter:0": 22,
    "detailedroute__route__drc_errors": 3,
    "detailedroute__antenna_diodes_count": 0,
    "detailedroute__antenna__violating__nets": 2,
    "detailedroute__antenna__violating__pins": 4,
}

STA_LOG = """[INFO ORD-0030] Using 2 thread(s).
sta: setup slack 7.1009 ns
sta: hold slack 0.2951 ns
sta: unrouted nets 1
"""


# Known reports
def test_route_counts_take_the_final_iteration():
    assert flowreport.route_counts(json.dumps(ROUTE_METRICS)) == (3, 2)


def test_unrouted_count_from_the_sta_log():
    assert flowreport.unrouted_nets(STA_LOG) == 1


def test_main_sums_the_three_counts(tmp_path, capsys):
    route = tmp_path / "5_2_route.json"
    route.write_text(json.dumps(ROUTE_METRICS))
    slow, fast = tmp_path / "slow.log", tmp_path / "fast.log"
    slow.write_text(STA_LOG)
    fast.write_text(STA_LOG.replace("nets 1", "nets 0"))
    assert flowreport.main([str(route), str(slow), str(fast)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "violations = 6"


# Garbled reports
def test_truncated_metrics_fail():
    with pytest.raises(flowreport.ReportError):
        flowreport.route_counts('{"detailedroute__route__drc_errors": 0,')


def test_missing_antenna_count_fails():
    metrics = dict(ROUTE_METRICS)
    del metrics["detailedroute__antenna__violating__nets"]
    with pytest.raises(flowreport.ReportError):
        flowreport.route_counts(json.dumps(metrics))


def test_skipped_step_fails():
    metrics = dict(ROUTE_METRICS, **{"detailedroute__route__drc_errors": -1})
    with pytest.raises(flowreport.ReportError):
        flowreport.route_counts(json.dumps(metrics))


def test_log_without_a_count_fails(tmp_path, capsys):
    route = tmp_path / "5_2_route.json"
    route.write_text(json.dumps(ROUTE_METRICS))
    log = tmp_path / "slow.log"
    log.write_text("sta: setup slack 7.1009 ns\nsta: unrouted nets\n")
    assert flowreport.main([str(route), str(log)]) == 1
    assert "violations =" not in capsys.readouterr().out
