#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_flow.py    routing, slack and size of the routed controller
# ---------------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
BUILD = ROOT / "build" / "flow"
RESULTS = BUILD / "results" / "sky130hd" / "ilitrip_ctrl" / "base"
ROUTE_METRICS = BUILD / "logs" / "sky130hd" / "ilitrip_ctrl" / "base" / "5_2_route.json"
SPEF_DIR = BUILD / "spef"

# Each corner is timed alone, the slow one with max RC and the fast one with min
RC_OF_CORNER = {"slow": "max", "fast": "min"}


class FlowReadError(Exception):
    pass


def openroad(script, **names):
    env = dict(os.environ)
    env.update({name: str(value) for name, value in names.items()})
    done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / script)],
                          capture_output=True, text=True, env=env)
    if done.returncode != 0:
        raise FlowReadError(f"openroad {script} failed:\n{done.stdout}{done.stderr}")
    return done.stdout


def figure(text, name, source):
    found = re.findall(rf"^{name} = (-?[0-9.]+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowReadError(f"{source} gives no single {name}")
    return float(found[0])


def corner_libraries():
    settings = (FLOW / "config.mk").read_text()
    libraries = {}
    for corner in RC_OF_CORNER:
        found = re.search(rf"^export {corner.upper()}_LIB_FILES\s*=\s*\S*?(sky130_fd_sc_hd__\w+\.lib)\s*$",
                          settings, re.MULTILINE)
        if not found:
            raise FlowReadError(f"flow/config.mk names no single {corner} Liberty")
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise FlowReadError("PDK_ROOT is not set")
        libraries[corner] = Path(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", found.group(1))
    return libraries


def route_violations(facts):
    try:
        metrics = json.loads(ROUTE_METRICS.read_text())
        drc = int(metrics["detailedroute__route__drc_errors"])
    except (OSError, ValueError, KeyError) as error:
        raise FlowReadError(f"no detailed-route DRC count in {ROUTE_METRICS}: {error}")
    antenna = re.findall(r"ANT-0002\] Found (\d+) net violations", facts)
    if len(antenna) != 1:
        raise FlowReadError("the antenna check gave no single net count")
    return drc + int(antenna[0])


def main():
    odb = RESULTS / "6_final.odb"
    needed = [odb, ROUTE_METRICS] + [SPEF_DIR / f"{rc}.spef" for rc in RC_OF_CORNER.values()]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise FlowReadError("the flow is not built (make flow): " + ", ".join(missing))

    facts = openroad("layout_facts.tcl", FLOW_ODB=odb)
    lines = [f"route_violations = {route_violations(facts)}"]

    slacks = {}
    for corner, library in corner_libraries().items():
        if not library.is_file():
            raise FlowReadError(f"{library} is missing")
        report = openroad("slack.tcl", FLOW_ODB=odb, CORNER_LIB=library,
                          CORNER_SPEF=SPEF_DIR / f"{RC_OF_CORNER[corner]}.spef",
                          FLOW_SDC=FLOW / "constraint.sdc")
        for check in ("setup", "hold"):
            slacks[f"{check}_{corner}_ns"] = figure(report, f"{check}_ns", f"slack.tcl at {corner}")

    lines.append(f"worst_slack_ns = {min(slacks.values()):.3f}")
    lines += [f"{name} = {value:.3f}" for name, value in slacks.items()]
    lines.append(f"cells = {int(figure(facts, 'cells', 'layout_facts.tcl'))}")
    lines.append(f"area_um2 = {figure(facts, 'area_um2', 'layout_facts.tcl'):.1f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except FlowReadError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
