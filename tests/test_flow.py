from pathlib import Path

import pytest

from kahcds.flow import FlowError, metric, power_by_corner, read_metrics

CASES = Path(__file__).parent / "cases"


def test_power_by_corner_reads_each_total():
    power = power_by_corner((CASES / "flow_final.rpt").read_text())
    assert power == {"slow": pytest.approx(2.81e-4), "fast": pytest.approx(4.31e-4)}


def test_power_without_its_section_fails():
    text = (CASES / "flow_final.rpt").read_text().replace("finish report_power", "finish report_area")
    with pytest.raises(FlowError):
        power_by_corner(text)


def test_garbled_power_total_fails():
    text = (CASES / "flow_final.rpt").read_text().replace("2.81e-04", "2.81e-O4")
    with pytest.raises(FlowError):
        power_by_corner(text)


def test_metric_must_exist_and_be_a_number(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__timing__setup__ws": 0.12, "finish__timing__hold__ws": "n/a"}')
    metrics = read_metrics(path)
    assert metric(metrics, "finish__timing__setup__ws") == 0.12
    with pytest.raises(FlowError):
        metric(metrics, "finish__timing__hold__ws")
    with pytest.raises(FlowError):
        metric(metrics, "detailedroute__route__drc_errors")


def test_missing_metrics_file_fails(tmp_path):
    with pytest.raises(FlowError):
        read_metrics(tmp_path / "5_2_route.json")
