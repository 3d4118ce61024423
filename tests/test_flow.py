import importlib.util
import json
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("orfs", Path(__file__).resolve().parents[1] / "flow/orfs.py")
orfs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(orfs)


def write(folder, route, report):
    (folder / "5_2_route.json").write_text(json.dumps(route))
    (folder / "6_report.json").write_text(json.dumps(report))


def test_known_metrics(tmp_path):
    write(tmp_path, {"detailedroute__route__drc_errors": 3},
          {"finish__timing__setup__ws": 4.44, "finish__timing__hold__ws": -0.02})
    assert orfs.figures(tmp_path) == {"route_violations": 3, "setup_slack_ns": 4.44, "hold_slack_ns": -0.02}


def test_setup_and_hold_not_swapped(tmp_path):
    write(tmp_path, {"detailedroute__route__drc_errors": 0},
          {"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": 2.0})
    found = orfs.figures(tmp_path)
    assert (found["setup_slack_ns"], found["hold_slack_ns"]) == (1.0, 2.0)


def test_missing_metric_fails(tmp_path):
    write(tmp_path, {"detailedroute__route__drc_errors": 0}, {"finish__timing__setup__ws": 1.0})
    with pytest.raises(ValueError, match="hold"):
        orfs.figures(tmp_path)


def test_missing_file_fails(tmp_path):
    (tmp_path / "6_report.json").write_text("{}")
    with pytest.raises(ValueError, match="5_2_route"):
        orfs.figures(tmp_path)


def test_garbled_metric_fails(tmp_path):
    (tmp_path / "5_2_route.json").write_text("{\"detailedroute__route__drc_errors\": ")
    (tmp_path / "6_report.json").write_text("{}")
    with pytest.raises(ValueError):
        orfs.figures(tmp_path)
    write(tmp_path, {"detailedroute__route__drc_errors": "N/A"},
          {"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": 1.0})
    with pytest.raises(ValueError, match="not a number"):
        orfs.figures(tmp_path)
