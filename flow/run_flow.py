#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
CORES = 3
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

STA = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
foreach {{edge factor}} {{-early 0.95 -late 1.05}} {{
  set_timing_derate $edge -cell_delay $factor
  set_timing_derate $edge -net_delay $factor
}}
report_parasitic_annotation -report_unannotated
report_checks -path_delay min_max -group_path_count 5 -fields {{slew cap}} > {paths}
report_worst_slack -max -digits 4 > {slack}
report_worst_slack -min -digits 4 >> {slack}
"""


class FlowError(Exception):
    pass


# REPORT PARSERS
def read_slacks(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"slack report {path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match or match.group(1) in found:
            raise FlowError(f"{path}: unexpected line '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FlowError(f"{path}: no finite slack in '{line.strip()}'")
        found[match.group(1)] = value
    if set(found) != {"max", "min"}:
        raise FlowError(f"{path}: setup or hold slack missing")
    return found["max"], found["min"]


def worst_slacks(paths):
    slacks = [read_slacks(path) for path in paths]
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def count_violations(report, metrics):
    report, metrics = Path(report), Path(metrics)
    if not report.is_file():
        raise FlowError(f"route DRC report {report} is missing")
    kinds = bounds = 0
    for line in report.read_text().splitlines():
        if line.startswith("violation type: "):
            kinds += 1
        elif line.startswith("\tbbox = ") and " on Layer " in line:
            bounds += 1
        elif line.strip() and not line.startswith("\tsrcs:"):
            raise FlowError(f"{report}: unexpected line '{line.strip()}'")
    if kinds != bounds:
        raise FlowError(f"{report}: {kinds} violations but {bounds} boxes")

    # The router writes an empty report when it is clean, so the count is held against its metric.
    try:
        counted = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"{metrics}: no route DRC count ({error})") from None
    if counted != kinds:
        raise FlowError(f"{report} lists {kinds} violations, {metrics} counts {counted}")
    return kinds


# FLOW STEPS
def run(command, log, cwd):
    try:
        with open(log, "w") as output:
            status = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL).returncode
    except OSError as error:
        raise FlowError(f"{Path(command[0]).name} did not start: {error}") from None
    if status != 0:
        raise FlowError(f"{Path(command[0]).name} failed with status {status}, see {log}")


def time_corner(work, results, corner, liberty):
    script = work / f"sta_{corner}.tcl"
    slack = work / f"slack_{corner}.rpt"
    slack.unlink(missing_ok=True)
    script.write_text(STA.format(odb=results / "6_final.odb", liberty=liberty,
                                 sdc=FLOW / "column_ctrl.sdc", spef=results / "6_final.spef",
                                 paths=work / f"paths_{corner}.rpt", slack=slack))
    run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(script)],
        work / f"sta_{corner}.log", work)
    return slack


def main(argv=None):
    parser = argparse.ArgumentParser(description="column_ctrl through the stock OpenROAD flow")
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow-work"))
    args = parser.parse_args(argv)

    try:
        for name in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(name):
                raise FlowError(f"{name} is not set")
        flow_home = Path(os.environ["FLOW_HOME"])
        library = Path(os.environ["PDK_ROOT"]) / LIBRARY
        work = args.work.resolve()
        orfs = work / "orfs"
        results = orfs / "results/sky130hd/column_ctrl/base"
        logs = orfs / "logs/sky130hd/column_ctrl/base"
        reports = orfs / "reports/sky130hd/column_ctrl/base"

        # ORFS keeps stale stages when only the SDC or the settings change, so it starts clean.
        shutil.rmtree(orfs, ignore_errors=True)
        work.mkdir(parents=True, exist_ok=True)
        run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
             f"WORK_HOME={orfs}", f"NUM_CORES={CORES}", "finish"], work / "orfs.log", work)
        for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {results / name}")

        slacks = [time_corner(work, results, corner, library / liberty)
                  for corner, liberty in CORNERS.items()]
        setup, hold = worst_slacks(slacks)
        violations = count_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
