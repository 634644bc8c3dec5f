# Controller flow bench

import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import report

PROGRAM = "flow"
ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
TYPICAL_VDD = 1.8
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
STAGE_LINES = (
    re.compile(r"synth\.sh \S+ \S+/(\S+)\.log$"),
    re.compile(r"^Running \S+\.tcl, stage (\S+)$"),
    re.compile(r"tee \S+/(6_1_merge)\.log$"),
)

# Time the routed design at each corner on its own
# The 5% derate is set in the SDC, which this session reads again with the
# flow's extracted parasitics.
FINAL_TIMING = """\
define_corners {*}$::env(CORNERS) typical
foreach corner [concat $::env(CORNERS) typical] {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
set_cmd_units -time ns
check_setup -verbose
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock_expanded
  report_checks -corner $corner -path_delay min -format full_clock_expanded
  puts [format "slack %s setup %.4f" $corner [worst_slack -corner $corner -max]]
  puts [format "slack %s hold %.4f" $corner [worst_slack -corner $corner -min]]
}
check_antennas

# Estimate the power at the typical corner with the tool's default activity
array set power_keys {-corner typical}
lassign [lrange [sta::design_power [sta::parse_scene power_keys]] 0 3] internal switching leakage total
puts [format "power typical %.6e %.6e" $total $leakage]
"""


def fail(message):
    print(f"{PROGRAM}: error: {message}", file=sys.stderr)
    sys.exit(1)


def run_make(arguments, environment, work, log, began):
    """Run the flow's make, keep its output in the log and print each stage."""
    command = ["make", f"--file={environment['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", *arguments]
    with open(log, "a") as output:
        output.write(f"$ {' '.join(command)}\n")
        output.flush()
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            output.write(line)
            for pattern in STAGE_LINES:
                match = pattern.search(line)
                if match:
                    print(f"{PROGRAM}: stage {match.group(1)} at {time.monotonic() - began:.0f} s", flush=True)
        return process.wait()


def main():
    began = time.monotonic()
    environment = dict(os.environ)
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    work = pathlib.Path(environment.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    log = work / "flow.log"

    # Check the tools and the kit
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found on PATH")
    if not (pathlib.Path(environment["FLOW_HOME"]) / "Makefile").is_file():
        fail(f"no ORFS Makefile under FLOW_HOME={environment['FLOW_HOME']}")
    if not (pathlib.Path(environment["PDK_ROOT"]) / "sky130A").is_dir():
        fail(f"no sky130A under PDK_ROOT={environment['PDK_ROOT']}")

    # Clear the last run's flow folders
    work.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    for name in ("flow.log", "final_timing.tcl"):
        (work / name).unlink(missing_ok=True)

    # Run the flow from synthesis to the final report
    print(f"{PROGRAM}: running ORFS on {CONFIG.relative_to(ROOT)} in {work}, log in {log}", flush=True)
    status = run_make(["all"], environment, work, log, began)
    if status != 0:
        fail(f"the flow stopped with status {status}, see {log}")

    # Time the final design and check its antennas
    print(f"{PROGRAM}: timing the routed design at {' and '.join(CORNERS)}", flush=True)
    script = work / "final_timing.tcl"
    script.write_text(FINAL_TIMING)
    status = run_make(["run", f"RUN_SCRIPT={script}", "RUN_LOG_NAME_STEM=final_timing"], environment, work, log,
                      began)
    if status != 0:
        fail(f"the final timing session stopped with status {status}, see {log}")

    # Read the reports
    stem = pathlib.Path("sky130hd") / "junctionref_cal" / "base"
    try:
        timing_log = report.read(work / "logs" / stem / "final_timing.log")
        slacks = report.corner_slacks(timing_log, CORNERS)
        antennas = report.antenna_violations(timing_log)
        power, leakage = report.typical_power(timing_log)
        drc = report.routed_violations(report.read(work / "reports" / stem / "5_route_drc.rpt"),
                                       report.read(work / "logs" / stem / "5_2_route.log"))
        for name in ("6_final.odb", "6_final.gds"):
            if not (work / "results" / stem / name).is_file():
                raise report.ReportError(f"the flow left no {name}")
    except report.ReportError as error:
        fail(error)
    setup, setup_corner = report.worst_slack(slacks, "setup")
    hold, hold_corner = report.worst_slack(slacks, "hold")

    # Print the figures
    for corner in CORNERS:
        print(f"{PROGRAM}: {corner} setup slack {slacks[corner]['setup']:.4f} ns, "
              f"hold slack {slacks[corner]['hold']:.4f} ns", flush=True)
    print(f"{PROGRAM}: {drc} routed DRC and {antennas} antenna violations; worst setup at {setup_corner}, "
          f"worst hold at {hold_corner}; finished in {time.monotonic() - began:.0f} s")
    print(f"{PROGRAM}: {power * 1e6:.3f} uW at typical with the default activity, {leakage * 1e9:.3f} nW of it "
          f"leakage", flush=True)
    print(f"violations = {drc + antennas}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"current_ua = {power / TYPICAL_VDD * 1e6:.6g}")
    print(f"leakage_na = {leakage / TYPICAL_VDD * 1e9:.6g}")


if __name__ == "__main__":
    main()
