import os
import pathlib
import resource
import shutil
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flow.figures import FigureError, flow_variables, router_violations, setup_clean, worst_slack  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
CORES = 2
CORNERS = ("slow", "fast")

# time-outs far above the minute or so that a run takes here
FLOW_SECONDS = 1200
TIMING_SECONDS = 300
QUERY_SECONDS = 120

VARIABLES = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "RCX_RULES", "SLOW_LIB_FILES", "FAST_LIB_FILES"]


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, seconds, environment):
    # Each tool runs in a process group of its own, so that a time-out or a stop takes
    # make's children along. Tool output stays off stdout, which carries only the figures.
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, env=environment,
                                   process_group=0)

        def stop(number, frame):
            os.killpg(process.pid, signal.SIGKILL)
            fail(f"stopped by signal {number} while {command[0]} ran")

        handlers = {number: signal.signal(number, stop) for number in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP)}
        try:
            status = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            fail(f"{command[0]} timed out after {seconds} s, see {log}")
        finally:
            for number, handler in handlers.items():
                signal.signal(number, handler)
    if status != 0:
        fail(f"{command[0]} ended with status {status}, see {log}")


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not name an OpenROAD flow")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the path")

    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    for folder in ("logs", "objects", "reports", "results", "timing"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # a calling make's jobserver and flags must not reach the flow's own make
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    make = ["make", "-C", flow_home, "-f", str(pathlib.Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

    started = time.monotonic()
    run([*make, "finish"], work / "flow.log", FLOW_SECONDS, environment)
    flow_seconds = time.monotonic() - started

    run([*make, "--no-print-directory", *(f"print-{name}" for name in VARIABLES)], work / "variables.log",
        QUERY_SECONDS, environment)
    try:
        variables = flow_variables(read(work / "variables.log"), VARIABLES)
        results = pathlib.Path(variables["RESULTS_DIR"][0])
        logs = pathlib.Path(variables["LOG_DIR"][0])
        odb = results / "6_final.odb"
        if not odb.is_file():
            fail(f"the flow wrote no {odb}")

        print(f"router_violations = {router_violations(read(logs / '5_2_route.log'))}", flush=True)

        for corner in CORNERS:
            reports = work / "timing" / corner
            timing_environment = dict(environment, FLOW_CORNER=corner, FLOW_REPORTS=str(reports),
                                      FLOW_LIBERTY=" ".join(variables[f"{corner.upper()}_LIB_FILES"]),
                                      FLOW_ODB=str(odb), FLOW_SDC=str(CONSTRAINTS),
                                      FLOW_RCX_RULES=variables["RCX_RULES"][0])
            run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(TIMING)],
                work / f"timing_{corner}.log", TIMING_SECONDS, timing_environment)
            setup_clean(read(reports / "check_setup.rpt"))
            setup = worst_slack(read(reports / "setup_slack.rpt"), "max")
            hold = worst_slack(read(reports / "hold_slack.rpt"), "min")
            print(f"setup_slack_{corner}_ns = {setup:.4f}", flush=True)
            print(f"hold_slack_{corner}_ns = {hold:.4f}", flush=True)
    except FigureError as error:
        fail(str(error))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: synthesis to final in {flow_seconds:.0f} s, with timing {time.monotonic() - started:.0f} s wall "
          f"and {usage.ru_utime + usage.ru_stime:.0f} s CPU, in {work}", file=sys.stderr)


if __name__ == "__main__":
    main()
