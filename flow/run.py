#!/usr/bin/env python3
"""pll_ctrl through the stock OpenROAD flow"""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import reports

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "flow" / "pll_ctrl"
SDC = ROOT / "flow" / "pll_ctrl.sdc"
SOURCES = ["mash111", "registers", "band_search", "lock_detector", "sequencer", "pll_ctrl"]
PLATFORM = "ihp-sg13g2"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
DERATE_PCT = 5

# The slow and fast views are timed apart, one corner loaded at a time
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

# Data toggles on a tenth of the clock edges of its domain
ACTIVITY = 0.1

CONFIG = """\
export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = {platform}

export VERILOG_FILES = {sources}
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = {sdc}
export ABC_CLOCK_PERIOD_IN_PS = 5000

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = {run}/make_tracks.tcl
export FASTROUTE_TCL = {run}/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
export OR_SEED = 1
"""

# The platform's tracks miss the cell grid, which slows the router
TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# Load the routed netlist with its parasitics
LOAD = """\
read_liberty {liberty}
read_verilog {netlist}
link_design pll_ctrl
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
"""

TIMING = LOAD + """\
set_timing_derate -early {early}
set_timing_derate -late {late}

puts "== begin clocks {corner}"
puts "clocks [llength [all_clocks]]"
puts "== end clocks {corner}"

puts "== begin annotation {corner}"
report_parasitic_annotation -report_unannotated
puts "== end annotation {corner}"

puts "== begin constraints {corner}"
check_setup -verbose
puts "== end constraints {corner}"

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

puts "== begin slack {corner}"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== end slack {corner}"
"""

POWER = LOAD + """\
set_power_activity -global -activity {activity}
set_power_activity -input -activity {activity}

puts "== begin power"
report_power -digits 6
puts "== end power"
"""


def say(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def fail(text):
    print(f"error: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def tool(name):
    path = shutil.which(name)
    if path is None:
        fail(f"{name} is not on PATH")
    return path


def run_logged(command, log, cwd=None):
    """Run a command with its output in log; stop the bench if it fails."""
    with open(log, "a") as handle:
        handle.write(f"$ {' '.join(str(part) for part in command)}\n")
        handle.flush()
        status = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {status}, see {log}")


def write_config():
    RUN.mkdir(parents=True)
    sources = " ".join(str(ROOT / "rtl" / f"{name}.sv") for name in SOURCES)
    (RUN / "make_tracks.tcl").write_text(TRACKS)
    (RUN / "fastroute.tcl").write_text(FASTROUTE)
    config = RUN / "config.mk"
    config.write_text(CONFIG.format(platform=PLATFORM, sources=sources, sdc=SDC, run=RUN))
    return config


def run_flow(flow_home, config):
    make = [tool("make"), "-C", str(flow_home), f"DESIGN_CONFIG={config}", f"WORK_HOME={RUN}"]
    for stage in STAGES:
        say(f"flow: {stage}")
        run_logged(make + [stage], RUN / "flow.log")


def flow_folder(kind):
    return RUN / kind / PLATFORM / "pll_ctrl" / "base"


def run_timer(name, script):
    path = RUN / f"{name}.tcl"
    path.write_text(script)
    log = RUN / f"{name}.log"
    log.unlink(missing_ok=True)
    run_logged([tool("sta"), "-no_init", "-no_splash", "-threads", "1", "-exit", str(path)], log)
    return reports.read_text(log)


def main():
    start = time.monotonic()
    if not os.environ.get("FLOW_HOME"):
        fail("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file() or not (flow_home / "platforms" / PLATFORM).is_dir():
        fail(f"{flow_home} does not hold the OpenROAD flow scripts for {PLATFORM}")
    library = flow_home / "platforms" / PLATFORM / "lib"

    # Start from an empty run folder
    say(f"run folder {RUN.relative_to(ROOT)}")
    shutil.rmtree(RUN, ignore_errors=True)
    config = write_config()

    run_flow(flow_home, config)

    # Time the routed design at each corner with its extracted parasitics
    results = flow_folder("results")
    netlist, spef = results / "6_final.v", results / "6_final.spef"
    for path in (netlist, spef):
        if not path.is_file():
            fail(f"{path} is missing")
    setup, hold = {}, {}
    for corner in ("slow", "fast"):
        say(f"timing: {corner}")
        text = run_timer(f"timing_{corner}", TIMING.format(
            liberty=library / LIBERTY[corner], netlist=netlist, sdc=SDC, spef=spef, corner=corner,
            early=1 - DERATE_PCT / 100, late=1 + DERATE_PCT / 100))
        if reports.clock_count(text, corner) != 2:
            fail(f"the timer did not find both clocks at {corner}")
        warnings = reports.constraint_warnings(text, corner)
        if warnings:
            fail(f"the constraints are incomplete at {corner}: {warnings[0]}")

        # Clock tree dummy loads drive no net, so only they may lack parasitics
        missing = [pin for pin in reports.unannotated_drivers(text, corner)
                   if not pin.startswith("clkload")]
        if missing:
            fail(f"{len(missing)} drivers have no parasitics at {corner}, first {missing[0]}")

        setup[corner], hold[corner] = reports.corner_slacks(text, corner)
        say(f"{corner}: setup {setup[corner]:.3f} ns, hold {hold[corner]:.3f} ns")

    say("power: typical")
    power = reports.total_power_mw(run_timer("power_typical", POWER.format(
        liberty=library / LIBERTY["typical"], netlist=netlist, sdc=SDC, spef=spef,
        activity=ACTIVITY)))

    # Read the router's violations and the final metrics
    say("reports")
    logs = flow_folder("logs")
    violations = reports.route_violations(
        reports.read_text(flow_folder("reports") / "5_route_drc.rpt", allow_empty=True),
        reports.read_text(logs / "5_2_route.log"))
    metrics = reports.read_text(logs / "6_report.json")
    area = reports.metric(metrics, "finish__design__instance__area__stdcell")
    cells = reports.metric(metrics, "finish__design__instance__count__stdcell")

    print(f"setup_slack_ns = {reports.worst_of(setup.values()):.4f}")
    print(f"hold_slack_ns = {reports.worst_of(hold.values()):.4f}")
    print(f"route_violations = {violations}")
    print(f"derate_pct = {DERATE_PCT}")
    print(f"area_um2 = {area:.1f}")
    print(f"cell_count = {cells}")
    print(f"power_mw = {power:.4f}")
    say(f"done in {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except reports.ReportError as error:
        fail(str(error))
