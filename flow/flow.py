#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py    controller routing and gate-level power
# ---------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
BUILD = ROOT / "build" / "flow"
RESULTS = BUILD / "results" / "sky130hd" / "ilitrip_ctrl" / "base"
SPEF_DIR = BUILD / "spef"
POWER_DIR = BUILD / "power"
ROUTED = BUILD / ".routed"
POWER_INCLUDE = BUILD / "controller_power.inc"

CORES = 2
POWER_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
POWER_SCOPE = "power_tb/ip/ctrl"
POWER_TOTAL = re.compile(r"^power_total = (\S+) (\S+) (\S+) (\S+)$", re.MULTILINE)


class FlowError(Exception):
    pass


def kit_path(*parts):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    return Path(pdk, "sky130A", *parts)


def run(command, log, env=None, cwd=None):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                              env=env, cwd=cwd)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError("\n".join([f"{command[0]} failed ({log}):"] + tail))
    return Path(log).read_text(errors="replace")


def tool_env(**names):
    env = dict(os.environ)
    env.update({name: str(value) for name, value in names.items()})
    return env


# ---------------------------------------------------------------------------
# placement and routing
# ---------------------------------------------------------------------------
def route():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # The stock Makefile follows only its own outputs, so every run starts clean
    # and a changed setting can't leave a stale stage behind.
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    SPEF_DIR.mkdir()

    # The stock Makefile must not take the project's make flags or job server
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    start = time.monotonic()
    run(["make", "-f", str(Path(flow_home, "Makefile")),
         f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={BUILD}",
         f"NUM_CORES={CORES}", "finish"],
        BUILD / "flow.log", env=env, cwd=BUILD)

    odb = RESULTS / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"the flow left no {odb}")

    run(["openroad", "-exit", "-no_init", str(FLOW / "extract.tcl")],
        BUILD / "extract.log", env=tool_env(FLOW_ODB=odb, SPEF_DIR=SPEF_DIR))
    for corner in ("min", "nom", "max"):
        if not (SPEF_DIR / f"{corner}.spef").is_file():
            raise FlowError(f"extraction left no {corner}.spef")

    ROUTED.write_text(f"{time.monotonic() - start:.0f} s on {CORES} cores\n")
    print(f"routed in {time.monotonic() - start:.0f} s: {odb}")


# ---------------------------------------------------------------------------
# gate-level activity and power
# ---------------------------------------------------------------------------
def power():
    netlist = RESULTS / "6_final.v"
    spef = SPEF_DIR / "nom.spef"
    for needed in (ROUTED, netlist, spef):
        if not needed.is_file():
            raise FlowError(f"{needed} is missing: run 'make flow'")

    shutil.rmtree(POWER_DIR, ignore_errors=True)
    POWER_DIR.mkdir(parents=True)
    models = kit_path("libs.ref", "sky130_fd_sc_hd", "verilog")
    bench = [str(FLOW / "power_tb.sv"), str(ROOT / "model" / "ilitrip_afe.sv"),
             str(ROOT / "model" / "ilitrip_model.sv")]
    vcd = POWER_DIR / "window.vcd"

    # The kit's functional models have no delay, so UNIT_DELAY gives each cell
    # 1 ns to keep the clock tree from racing the data.
    gates = POWER_DIR / "gates.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "power_tb", "-o", str(gates)]
        + bench + [str(netlist), str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")],
        POWER_DIR / "gates_compile.log")
    gate_run = run(["vvp", "-n", str(gates), f"+vcd={vcd}"], POWER_DIR / "gates.log")

    # The same run on the RTL, whose codes the routed netlist must repeat
    rtl = POWER_DIR / "rtl.vvp"
    run(["iverilog", "-g2012", "-s", "power_tb", "-o", str(rtl)]
        + bench + [str(ROOT / "rtl" / "ilitrip_ctrl.sv")], POWER_DIR / "rtl_compile.log")
    rtl_run = run(["vvp", "-n", str(rtl), f"+vcd={POWER_DIR / 'rtl.vcd'}"], POWER_DIR / "rtl.log")

    events = [re.findall(r"^power_tb: .*$", text, re.MULTILINE) for text in (gate_run, rtl_run)]
    if not events[0] or not events[0][-1].startswith("power_tb: window") or not vcd.is_file():
        raise FlowError("the gate-level run stopped before the end of its window")
    if events[0] != events[1]:
        raise FlowError("the routed netlist and the RTL disagree (gates.log, rtl.log)")

    report = run(["sta", "-no_init", "-exit", str(FLOW / "power.tcl")], POWER_DIR / "power.log",
                 env=tool_env(POWER_LIB=kit_path("libs.ref", "sky130_fd_sc_hd", "lib", POWER_LIB),
                              FLOW_NETLIST=netlist, FLOW_SDC=FLOW / "constraint.sdc",
                              POWER_SPEF=spef, POWER_SCOPE=POWER_SCOPE, POWER_VCD=vcd))
    if not re.search(r"^unannotated\s+0$", report, re.MULTILINE):
        raise FlowError("some pins have no activity from the gate-level run")
    found = POWER_TOTAL.search(report)
    if not found:
        raise FlowError("no power total in the OpenSTA report")
    internal, switching, leakage, total = (1e6 * float(value) for value in found.groups())

    POWER_INCLUDE.write_text(
        "* ---------------------------------------------------------------------------\n"
        "* controller_power.inc    written by flow/flow.py power\n"
        "* ---------------------------------------------------------------------------\n"
        f"* OpenSTA at {POWER_LIB} on the routed netlist, in uW\n"
        f"* internal {internal:.6f}, switching {switching:.6f}, leakage {leakage:.6f}\n"
        f".param controller_uw = {total:.6f}\n"
        ".csparam controller_uw = {controller_uw}\n")
    print(f"controller {total:.4f} uW (internal {internal:.4f}, switching {switching:.4f}, "
          f"leakage {leakage:.4f}): {POWER_INCLUDE}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=["route", "power"])
    step = parser.parse_args().step
    try:
        if step == "route":
            route()
        else:
            power()
    except FlowError as error:
        print(f"flow.py {step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
