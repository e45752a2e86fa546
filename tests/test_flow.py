import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

CLEAN = {"5_1_grt.json": {"globalroute__design__violations": 0},
         "5_2_route.json": {"detailedroute__route__drc_errors": 0,
                            "detailedroute__antenna__violating__nets": 0,
                            "detailedroute__flow__errors__count": 0}}
VIOLATION = ("violation type: Short\n\tsrcs: net1 net2\n"
             "\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met1\n")


def write_run(folder, metrics=CLEAN, listed=0):
    for name, values in metrics.items():
        (folder / name).write_text(json.dumps(values))
    (folder / "5_route_drc.rpt").write_text(VIOLATION * listed)


def with_counts(drc=0, antenna=0, global_route=0, errors=0):
    return {"5_1_grt.json": {"globalroute__design__violations": global_route},
            "5_2_route.json": {"detailedroute__route__drc_errors": drc,
                               "detailedroute__antenna__violating__nets": antenna,
                               "detailedroute__flow__errors__count": errors}}


def test_clean_run_counts_zero(tmp_path):
    write_run(tmp_path)
    assert flow_run.routing_violations(tmp_path, tmp_path) == 0


def test_counts_add_up(tmp_path):
    write_run(tmp_path, with_counts(drc=3, antenna=2, global_route=5, errors=7), listed=3)
    assert flow_run.routing_violations(tmp_path, tmp_path) == 17


def test_report_that_disagrees_fails(tmp_path):
    write_run(tmp_path, with_counts(drc=2), listed=1)
    with pytest.raises(SystemExit):
        flow_run.routing_violations(tmp_path, tmp_path)


@pytest.mark.parametrize("missing", ["5_1_grt.json", "5_2_route.json", "5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, missing):
    write_run(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(SystemExit):
        flow_run.routing_violations(tmp_path, tmp_path)


def test_missing_or_garbled_metric_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(SystemExit):
        flow_run.routing_violations(tmp_path, tmp_path)
    (tmp_path / "5_2_route.json").write_text("{not json")
    with pytest.raises(SystemExit):
        flow_run.routing_violations(tmp_path, tmp_path)


TIMING = """setup_slack_ns = 0.3516
hold_slack_ns = -0.0200
code_setup_ns = -0.2217
code_hold_ns = 0.7871
output_latest_ns = 1.8094
output_earliest_ns = 0.5388
cells = 155
unrouted_nets = 0
"""


def test_timing_figures_keep_sign():
    figures = flow_run.timing_figures(TIMING)
    assert figures["setup_slack_ns"] == 0.3516
    assert figures["hold_slack_ns"] == -0.02
    assert figures["code_setup_ns"] == -0.2217
    assert figures["cells"] == 155


@pytest.mark.parametrize("old, new", [("hold_slack_ns = -0.0200\n", ""),
                                      ("-0.0200", "nan"),
                                      ("0.3516", "1.0000e+30"),
                                      ("0.7871", "garbled")])
def test_timing_figure_missing_or_garbled_fails(old, new):
    with pytest.raises(SystemExit):
        flow_run.timing_figures(TIMING.replace(old, new))
