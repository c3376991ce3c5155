# ---------------------------------------------------------------------------
# test_logic_flow.py    figures read from the routed controller
# ---------------------------------------------------------------------------
import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("logic_flow", Path(__file__).resolve().parents[1] / "benches" / "logic_flow.py")
logic_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_flow)

ANTENNA = "[INFO ANT-0002] Found 2 net violations.\n"


# ---------------------------------------------------------------- figures
def test_single_figure_is_read():
    assert logic_flow.figure("cells = 555\narea_um2 = 4499.3\n", "area_um2", "facts") == 4499.3
    assert logic_flow.figure("hold_ns = -0.25\n", "hold_ns", "slack") == -0.25


@pytest.mark.parametrize("text", ["", "cells = \n", "cells = 1\ncells = 2\n", "cells = many\n"])
def test_missing_repeated_or_garbled_figure_fails(text):
    with pytest.raises(logic_flow.FlowReadError):
        logic_flow.figure(text, "cells", "facts")


# ---------------------------------------------------------------- route violations
def test_route_and_antenna_violations_add_up(tmp_path, monkeypatch):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    monkeypatch.setattr(logic_flow, "ROUTE_METRICS", metrics)
    assert logic_flow.route_violations(ANTENNA) == 5


@pytest.mark.parametrize("content", [None, "{", json.dumps({"other": 1})])
def test_missing_or_garbled_route_report_fails(tmp_path, monkeypatch, content):
    metrics = tmp_path / "5_2_route.json"
    if content is not None:
        metrics.write_text(content)
    monkeypatch.setattr(logic_flow, "ROUTE_METRICS", metrics)
    with pytest.raises(logic_flow.FlowReadError):
        logic_flow.route_violations(ANTENNA)


def test_missing_antenna_count_fails(tmp_path, monkeypatch):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    monkeypatch.setattr(logic_flow, "ROUTE_METRICS", metrics)
    with pytest.raises(logic_flow.FlowReadError):
        logic_flow.route_violations("no antenna line\n")
