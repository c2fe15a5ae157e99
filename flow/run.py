"""Flow bench: the stock ORFS flow on asap7 for noscal7_ctrl, then sign-off timing of the routed block."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from noscal7 import flowreport  # noqa: E402

DESIGN = "noscal7_ctrl"
BUILD = Path("build/flow")
WORK = BUILD / "work"
RESULTS = WORK / "results/asap7" / DESIGN / "base"
LOGS = WORK / "logs/asap7" / DESIGN / "base"
SDC = Path("flow/noscal7_ctrl.sdc")

# Each library corner of the timing runs, by the platform's list of Liberty files
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}

CONFIG = """\
export PLATFORM = asap7
export DESIGN_NAME = {design}
export DESIGN_NICKNAME = {design}
export VERILOG_FILES = {verilog}
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = {sdc}
export NOSCAL7_SDC = {sdc}

export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 20
export NUM_CORES = 1

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = flow/post_cts.tcl
"""


class FlowError(Exception):
    pass


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_logged(command, log, env=None):
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        raise FlowError(f"{command[0]} exited with {status}, see {log}")


def platform_libraries(flow_home, variable):
    """The Liberty files that the platform lists under one variable, as make expands them."""
    query = subprocess.run(
        ["make", "-s", "-f", "-", "print"],
        input=f"include {flow_home}/platforms/asap7/config.mk\nprint:\n\t@echo $({variable})\n",
        capture_output=True, text=True,
        env={**os.environ, "PLATFORM_DIR": f"{flow_home}/platforms/asap7"},
    )
    files = query.stdout.split()
    if query.returncode != 0 or not files:
        raise FlowError(f"no Liberty files under {variable} in the asap7 platform: {query.stderr.strip()}")
    return files


def run_flow(flow_home):
    verilog = sorted(Path("rtl").glob("*.sv"))
    if not verilog:
        raise FlowError("no RTL in rtl/")

    # A stale stage would be taken as up to date after a change of SDC or RTL, so every run starts empty
    shutil.rmtree(BUILD, ignore_errors=True)
    WORK.mkdir(parents=True)
    config = BUILD / "config.mk"
    config.write_text(CONFIG.format(design=DESIGN, verilog=" ".join(map(str, verilog)), sdc=SDC))

    run_logged(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={config}", f"WORK_HOME={WORK}", "finish"],
               BUILD / "flow.log")
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (RESULTS / name).is_file():
            raise FlowError(f"the flow finished without {RESULTS / name}")


def run_timing(flow_home, corner):
    env = {
        **os.environ,
        "NOSCAL7_ODB": str(RESULTS / "6_final.odb"),
        "NOSCAL7_SPEF": str(RESULTS / "6_final.spef"),
        "NOSCAL7_SDC": str(SDC),
        "NOSCAL7_LIBS": " ".join(platform_libraries(flow_home, CORNERS[corner])),
        "NOSCAL7_POWER": "1" if corner == "typical" else "0",
    }
    log = BUILD / f"timing_{corner}.log"
    run_logged(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", "flow/timing.tcl"], log, env)
    return log.read_text()


def main():
    os.chdir(ROOT)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("error: FLOW_HOME does not name an OpenROAD-flow-scripts flow folder", file=sys.stderr)
        return 1

    try:
        run_flow(flow_home)
        flow_cpu = children_cpu_seconds()
        slow = flowreport.read_timing(run_timing(flow_home, "slow"))
        fast = flowreport.read_timing(run_timing(flow_home, "fast"))
        typical = flowreport.read_power(run_timing(flow_home, "typical"))
        violations = flowreport.read_route_violations((LOGS / "5_2_route.log").read_text())
        metrics = flowreport.read_metrics((LOGS / "6_report.json").read_text())
    except (FlowError, flowreport.ReportError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if slow.derate_pct != fast.derate_pct:
        print(f"error: the slow timing run derated {slow.derate_pct}% and the fast one {fast.derate_pct}%",
              file=sys.stderr)
        return 1

    print(f"setup_slack_slow_ns = {slow.setup_ns:.4f}")
    print(f"hold_slack_slow_ns = {slow.hold_ns:.4f}")
    print(f"setup_slack_fast_ns = {fast.setup_ns:.4f}")
    print(f"hold_slack_fast_ns = {fast.hold_ns:.4f}")
    print(f"derate_pct = {slow.derate_pct:g}")
    print(f"route_violations = {violations}")
    print(f"cells = {metrics.cells}")
    print(f"core_area_um2 = {metrics.core_area_um2:.1f}")
    print(f"power_typical_uw = {typical * 1e6:.1f}")
    print(f"flow_cpu_s = {flow_cpu:.0f}")
    print(f"flow_bench_cpu_s = {children_cpu_seconds() + sum(resource.getrusage(resource.RUSAGE_SELF)[:2]):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
