#!/usr/bin/env python3
"""Logic through the stock OpenROAD flow on ASAP7, timed at slow and fast corners (bench `flow`)."""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from oliphase import flow_reports  # noqa: E402
from oliphase.bench import cpu_seconds, fail, figure, note  # noqa: E402
from oliphase.flow_reports import FlowError  # noqa: E402

FLOW = ROOT / "flow"
# The platform's own lists, so that a slip in the flow's corner setup cannot ease the timing
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
POWER_LIBS = "TC_NLDM_LIB_FILES"


def flow_variables(work, names):
    """Values of make variables as the flow sees them, with the design's config."""
    command = ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"]
    command += [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True, cwd=work)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if result.returncode != 0 or missing:
        raise FlowError(f"the flow's make did not give {', '.join(missing) or 'its variables'}")
    return values


def run_sta(work, results, corner, libraries, power, stage, platform):
    log = work / f"sta_{stage}_{corner}.log"
    environment = dict(os.environ, FLOW_RESULTS=str(results),
                       FLOW_SDC=str(FLOW / "oliphase_logic.sdc"), STA_LIBS=libraries,
                       STA_POWER="1" if power else "0", FLOW_STAGE=stage, PLATFORM_DIR=platform)
    with open(log, "w") as output:
        code = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW / "sta.tcl")],
                              stdout=output, stderr=subprocess.STDOUT, env=environment,
                              cwd=work).returncode
    if code != 0:
        raise FlowError(f"STA at the {corner} corner exited {code}, see {log}")
    return flow_reports.read_sta(log, power=power)


def time_corners(work, results, variables, stage="final"):
    """Our STA at the slow and fast corners, and at the typical one with the power estimate."""
    platform = variables.get("PLATFORM_DIR", "")
    timing = {corner: run_sta(work, results, corner, variables[key], False, stage, platform)
              for corner, key in CORNERS.items()}
    typical = run_sta(work, results, "typical", variables[POWER_LIBS], True, stage, platform)
    return timing, typical


def size_and_power(typical):
    figure("cell_count", typical["cell_count"])
    figure("cell_area_um2", typical["cell_area_um2"])
    figure("die_area_um2", typical["die_area_um2"])
    note("power: vectorless estimate at the typical library, every net toggling once in ten cycles")
    figure("power_mw", typical["power_mw"])


def global_route_estimate(work):
    """Slack, size and power of a flow run in WORK from its global-routed database, for a run that
    has not finished detailed routing (make flow-estimate). No row is judged on these."""
    variables = flow_variables(work, ["RESULTS_DIR", "PLATFORM_DIR", *CORNERS.values(), POWER_LIBS])
    results = Path(variables["RESULTS_DIR"])
    if not (results / "5_1_grt.odb").is_file():
        raise FlowError(f"the flow left no 5_1_grt.odb in {results}")
    timing, typical = time_corners(work, results, variables, "global_route")
    note(f"estimate after global routing in {work}, global-route parasitics, not routed")
    for corner, figures in [*timing.items(), ("typical", typical)]:
        figure(f"global_route_setup_slack_{corner}_ns", figures["setup_slack_ns"])
        figure(f"global_route_hold_slack_{corner}_ns", figures["hold_slack_ns"])
    size_and_power(typical)
    figure("cpu_s", cpu_seconds())


def main():
    if sys.argv[1:2] == ["--global-route"]:
        if len(sys.argv) != 3:
            raise FlowError("usage: benches/flow.py --global-route WORK")
        global_route_estimate(Path(sys.argv[2]).resolve())
        return
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "flow"
    work.mkdir(parents=True, exist_ok=True)

    # Flow
    start_cpu, start_wall = cpu_seconds(), time.monotonic()
    with open(work / "flow.log", "w") as output:
        code = subprocess.run([str(FLOW / "run.sh"), str(work)], stdout=output,
                              stderr=subprocess.STDOUT).returncode
    flow_cpu, flow_wall = cpu_seconds() - start_cpu, time.monotonic() - start_wall
    if code != 0:
        fail(f"the flow exited {code}, see {work / 'flow.log'}")
    note(f"flow in {work}: {flow_wall:.0f} s wall, {flow_cpu:.0f} s CPU")

    # Routing
    variables = flow_variables(work, ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", *CORNERS.values(),
                                      POWER_LIBS])
    violations = flow_reports.route_violations(Path(variables["LOG_DIR"]) / "5_2_route.log",
                                               Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt")

    # Timing, one corner loaded at a time
    results = Path(variables["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name} in {results}")
    timing, typical = time_corners(work, results, variables)

    # Figures
    setup, setup_corner = flow_reports.worst(timing, "setup_slack_ns")
    hold, hold_corner = flow_reports.worst(timing, "hold_slack_ns")
    note(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    figure("route_violations", violations)
    figure("setup_slack_ns", setup)
    figure("hold_slack_ns", hold)
    for corner, figures in timing.items():
        figure(f"setup_slack_{corner}_ns", figures["setup_slack_ns"])
        figure(f"hold_slack_{corner}_ns", figures["hold_slack_ns"])
    size_and_power(typical)
    figure("flow_cpu_s", flow_cpu)
    figure("flow_wall_s", flow_wall)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        fail(str(error))
