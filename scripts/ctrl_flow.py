#!/usr/bin/env python3
"""Take the control logic through the stock ORFS flow for ihp-sg13g2 and time it."""
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts" / "ctrl_flow"
NETLIST = ROOT / "build" / "ctrl" / "akagate_ctrl_netlist.v"
SPICE = ROOT / "build" / "spice" / "akagate_ctrl.sp"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DIRECTIONS = ("release", "reset_rising")
TOOLS = ("make", "yosys", "openroad", "sta")

CONFIG = """\
export DESIGN_NAME = akagate_ctrl
export DESIGN_NICKNAME = akagate_ctrl
export PLATFORM = ihp-sg13g2
export WORK_HOME = {work}
export VERILOG_FILES = {root}/rtl/akagate_ctrl.sv
export SYNTH_NETLIST_FILES = {netlist}
export SDC_FILE = {work}/akagate_ctrl.sdc
export POST_SYNTH_TCL = {scripts}/dont_touch.tcl

export CORNERS = slow fast
export SLOW_LIB_FILES = {platform}/lib/{slow}
export FAST_LIB_FILES = {platform}/lib/{fast}

# the power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

export NUM_CORES = 2
export OR_SEED = 1
"""


class FlowError(Exception):
    pass


def run(command, log, **options):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} {command[-1]} failed (exit {result.returncode}), see {log}")


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{path} is missing or empty")
    return path


def violations(results, reports, logs):
    metrics = json.loads(need(logs / "5_2_route.json").read_text())
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    for key in keys:
        if not isinstance(metrics.get(key), int):
            raise FlowError(f"5_2_route.json has no {key}")
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    listed = len(re.findall(r"^\s*violation type", report.read_text(), re.MULTILINE))
    if listed != metrics[keys[0]]:
        raise FlowError(f"{report} lists {listed} violations, the metrics {metrics[keys[0]]}")
    need(results / "6_final.odb")
    return sum(metrics[key] for key in keys)


def timing(corner, direction, results, folder, platform):
    result = folder / f"{corner}_{direction}.slack"
    environment = dict(os.environ,
                       TIMING_DIRECTION=direction,
                       TIMING_LIBERTY=str(platform / "lib" / CORNERS[corner]),
                       TIMING_NETLIST=str(results / "6_final.v"),
                       TIMING_SPEF=str(need(results / "6_final.spef")),
                       TIMING_SDC=str(SCRIPTS),
                       TIMING_RESULT=str(result))
    run(["sta", "-no_init", "-exit", str(SCRIPTS / "timing.tcl")],
        folder / f"{corner}_{direction}.log", env=environment)
    return read_slacks(result)


def read_slacks(path):
    fields = need(path).read_text().split()
    try:
        setup, hold = (float(field) for field in fields)
    except ValueError:
        raise FlowError(f"{path} is not a setup and a hold slack: {fields}")
    if not all(abs(slack) < 1e6 for slack in (setup, hold)):
        raise FlowError(f"{path} has an unconstrained slack: {fields}")
    return setup, hold


def worst_slacks(runs):
    """Worst setup or hold slack of each corner over its runs, keyed (corner, direction)."""
    worst = {}
    for (corner, _), slacks in runs.items():
        worst[corner] = min(worst.get(corner, min(slacks)), *slacks)
    return worst


def flow(out):
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    platform = flow_home / "platforms" / "ihp-sg13g2"
    if not (flow_home / "Makefile").is_file() or not platform.is_dir():
        raise FlowError(f"no ORFS flow with ihp-sg13g2 in {flow_home}")
    for tool in TOOLS:
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not installed")

    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    run(["make", "--no-print-directory", "-C", str(ROOT), "build/spice/akagate_ctrl.sp"],
        out / "make.log")

    sdc = (SCRIPTS / "akagate_ctrl.sdc").read_text() + (SCRIPTS / "release.sdc").read_text()
    (out / "akagate_ctrl.sdc").write_text(sdc)
    (out / "config.mk").write_text(CONFIG.format(
        work=out, root=ROOT, netlist=NETLIST, scripts=SCRIPTS, platform=platform,
        slow=CORNERS["slow"], fast=CORNERS["fast"]))
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={out / 'config.mk'}",
         "FLOW_HOME=" + str(flow_home), "finish"], out / "flow.log")

    base = ("ihp-sg13g2", "akagate_ctrl", "base")
    results = out.joinpath("results", *base)
    reports = out.joinpath("reports", *base)
    logs = out.joinpath("logs", *base)
    count = violations(results, reports, logs)

    checks = (("compare", str(SPICE), str(need(results / "6_final.def"))),
              ("order", str(need(results / "6_final.v"))))
    for check in checks:
        run([sys.executable, str(ROOT / "scripts" / "ctrl_netlist.py"), *check],
            out / f"netlist_{check[0]}.log")

    folder = out / "timing"
    folder.mkdir()
    runs = {(corner, direction): timing(corner, direction, results, folder, platform)
            for corner in CORNERS for direction in DIRECTIONS}
    lines = [f"{corner:5s} {direction:13s} setup {setup:7.3f} ns  hold {hold:7.3f} ns"
             for (corner, direction), (setup, hold) in runs.items()]
    (out / "timing.log").write_text("\n".join(lines) + "\n")
    return count, worst_slacks(runs)


def main(argv):
    out = pathlib.Path(argv[0] if argv else ROOT / "build" / "ctrl_flow").resolve()
    try:
        count, worst = flow(out)
    except (OSError, ValueError, FlowError) as error:
        sys.exit(f"ctrl_flow: {error}")
    figures = [f"violations = {count}"]
    figures += [f"slack_{corner}_ns = {worst[corner]:.3f}" for corner in CORNERS]
    (out / "figures.txt").write_text("\n".join(figures) + "\n")
    print("\n".join(figures))


if __name__ == "__main__":
    main(sys.argv[1:])
