import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

FLOW = pathlib.Path(__file__).resolve().parent
TIMING = ["setup_slack_ns", "hold_slack_ns", "code_setup_ns", "code_hold_ns",
          "output_earliest_ns", "output_latest_ns", "cells", "unrouted_nets"]

# routing errors counted as violations, by the flow's metric names
ROUTING = {"5_1_grt.json": ["globalroute__design__violations"],
           "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
                              "detailedroute__flow__errors__count"]}


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def make(work, log, *targets, **variables):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=1", *targets]
    command += [f"{name}={value}" for name, value in variables.items()]
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status:
        print("\n".join(log.read_text().splitlines()[-30:]), file=sys.stderr)
        fail(f"make {' '.join(targets)} failed, see {log}")


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text()


def timing_figures(text):
    """Figures of the timing session; a slack with no path behind it reads as about 1e30."""
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    missing = [name for name in TIMING if name not in figures]
    if missing:
        fail(f"timing gave no {', '.join(missing)}")
    values = {}
    for name in TIMING:
        try:
            values[name] = float(figures[name])
        except ValueError:
            fail(f"timing gave {name} = {figures[name]}")
        if not abs(values[name]) < 1e6:
            fail(f"timing gave {name} = {figures[name]}, no path or no count behind it")
    return values


def routing_violations(logs, reports):
    """Routing errors summed from the flow's metrics, with the detailed router's own report
    as a check on its count."""
    metrics = {}
    for name, keys in ROUTING.items():
        try:
            values = json.loads(read(logs / name))
        except json.JSONDecodeError as error:
            fail(f"{logs / name} is not JSON ({error})")
        for key in keys:
            if not isinstance(values.get(key), int) or values[key] < 0:
                fail(f"{logs / name} has no count {key}")
            metrics[key] = values[key]
    drc = metrics["detailedroute__route__drc_errors"]
    listed = len(re.findall(r"^\s*violation type:", read(reports / "5_route_drc.rpt"), re.M))
    if listed != drc:
        fail(f"5_route_drc.rpt lists {listed} violations, the metrics {drc}")
    return sum(metrics.values())


def main():
    if len(sys.argv) > 1:
        out = pathlib.Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        out = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        fail("give the run folder, or set SIGNOFF_DIR")
    if not (pathlib.Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "Makefile").is_file():
        fail("FLOW_HOME does not hold the flow's Makefile")
    work = (out / "orfs").resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # stock flow to the routed, filled design
    started = time.time()
    make(work, work / "flow.log", "finish")
    wall = time.time() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    # final timing, read back from a file so that a failed session shows as missing figures
    figures_file = work / "figures.txt"
    os.environ["DECODER_FIGURES"] = str(figures_file)
    make(work, work / "timing.log", "run", RUN_SCRIPT=FLOW / "timing.tcl", RUN_LOG_NAME_STEM="timing")
    figures = timing_figures(read(figures_file))

    logs = work / "logs" / "sky130hd" / "dac_decoder" / "base"
    reports = work / "reports" / "sky130hd" / "dac_decoder" / "base"
    violations = routing_violations(logs, reports) + int(figures["unrouted_nets"])

    print(f"violations = {violations}")
    for name in TIMING[:-2]:
        print(f"{name} = {figures[name]:.4f}")
    print(f"cells = {figures['cells']:.0f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
