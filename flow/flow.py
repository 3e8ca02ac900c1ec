# ==============================================================================
# flow.py                   calibration logic through the OpenROAD flow
# ==============================================================================
"""rtl/etaram_cal.sv through the stock OpenROAD flow onto sky130_fd_sc_hd,
then its violations, slack and leakage from the routed layout.

    python3 flow/flow.py
"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import logic_power, simulate  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

WORK = Path("build/flow")
RESULTS = WORK / "results/sky130hd/etaram_cal/base"
REPORTS = WORK / "reports/sky130hd/etaram_cal/base"
LOGS = WORK / "logs/sky130hd/etaram_cal/base"
STA = WORK / "sta"
CONFIG = ROOT / "flow" / "config.mk"
SDC = Path("flow/etaram_cal.sdc")
NUM_CORES = 2
FLOW_TIMEOUT = 1800
STA_TIMEOUT = 300
TOOLS = ("make", "yosys", "openroad", "klayout")

# Liberty of the flow's corners, as in config.mk, and of the power report
CORNERS = {
    "slow":    "ss_100C_1v60",
    "fast":    "ff_n40C_1v95",
    "typical": "tt_025C_1v80",
}
PRODUCTS = ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef")


# ------------------------------------------------------------------------------
# Tool runs
# ------------------------------------------------------------------------------

def check_setup():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            raise MeasureError(f"{name} is not set to a folder")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise MeasureError(f"not installed: {', '.join(missing)}")


def last_error(log):
    lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
    errors = [line.strip() for line in lines if "error" in line.lower()]
    return errors[-1] if errors else (lines[-1].strip() if lines else "no output")


def run_flow():
    """make finish from a clean work folder: synthesis to the routed GDS."""
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={NUM_CORES}", "finish"]
    # Yosys's abc hangs under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        with open(log, "w") as handle:
            status = subprocess.run(command, env=environment, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT).returncode
    except subprocess.TimeoutExpired:
        raise MeasureError(f"the flow timed out after {FLOW_TIMEOUT} s; see {log}") from None
    if status != 0:
        raise MeasureError(f"the flow failed with exit {status} ({last_error(log)}); see {log}")
    for name in PRODUCTS:
        path = RESULTS / name
        if not path.is_file() or path.stat().st_size == 0:
            raise MeasureError(f"the flow left no {path}; see {log}")


def run_openroad(name, body):
    """Run a Tcl script in openroad; returns its 'etaram NAME VALUE' lines."""
    STA.mkdir(parents=True, exist_ok=True)
    script = STA / f"{name}.tcl"
    log = STA / f"{name}.log"
    script.write_text("\n".join(body) + "\n")
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)]
    try:
        with open(log, "w") as handle:
            status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=STA_TIMEOUT).returncode
    except subprocess.TimeoutExpired:
        raise MeasureError(f"openroad timed out on {script}; see {log}") from None
    text = log.read_text(errors="replace")
    if status != 0 or "[ERROR" in text:
        raise MeasureError(f"openroad failed on {script} ({last_error(log)}); see {log}")
    return script_values(text, log), log


def script_values(text, source):
    """NAME -> number from the 'etaram NAME VALUE' lines of a log, each
    name once."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["etaram"]:
            continue
        if len(fields) != 3 or fields[1] in values:
            raise MeasureError(f"{source}: garbled line {line.strip()!r}")
        try:
            values[fields[1]] = float(fields[2])
        except ValueError:
            raise MeasureError(f"{source}: garbled line {line.strip()!r}") from None
    return values


def load_design(corner):
    liberty = logic_power.liberty(CORNERS[corner])
    return [
        f"read_liberty {liberty}",
        f"read_db {RESULTS / '6_final.odb'}",
        f"read_sdc {SDC}",
        f"read_spef {RESULTS / '6_final.spef'}",
        "set_propagated_clock [all_clocks]",
        "set sta_recovery_removal_checks_enabled 1",
        "set sta_gated_clock_checks_enabled 1",
    ]


def require(values, names, log):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{log}: no result for {', '.join(missing)}")
    return [values[name] for name in names]


# ------------------------------------------------------------------------------
# Timing, checks and power
# ------------------------------------------------------------------------------

def corner_timing(corner):
    """Worst setup and hold slack in ns and the count of slew, capacitance
    and fanout violations, with this corner's Liberty alone."""
    prefix = STA / corner
    values, log = run_openroad(corner, load_design(corner) + [
        f"set clean [check_setup -verbose > {prefix}_check_setup.rpt]",
        "puts \"etaram check_setup $clean\"",
        f"report_checks -path_delay max -format full_clock_expanded -digits 4 > {prefix}_setup.rpt",
        f"report_checks -path_delay min -format full_clock_expanded -digits 4 > {prefix}_hold.rpt",
        # The violation counts read what report_check_types has checked
        f"report_check_types -max_slew -max_capacitance -max_fanout -violators > {prefix}_drv.rpt",
        "puts \"etaram setup_slack [worst_slack -max]\"",
        "puts \"etaram hold_slack [worst_slack -min]\"",
        "puts \"etaram max_slew [sta::max_slew_violation_count]\"",
        "puts \"etaram max_capacitance [sta::max_capacitance_violation_count]\"",
        "puts \"etaram max_fanout [sta::max_fanout_violation_count]\"",
    ])
    clean, setup, hold, *drv = require(values, ["check_setup", "setup_slack", "hold_slack", "max_slew",
                                                "max_capacitance", "max_fanout"], log)
    report = Path(f"{prefix}_check_setup.rpt")
    if clean != 1 or not report.is_file() or report.read_text().strip():
        raise MeasureError(f"{corner}: check_setup finds unconstrained or unclocked paths; see {report}")
    for slack in (setup, hold):
        if not abs(slack) < 1e6:
            raise MeasureError(f"{corner}: no timed path (worst slack {slack}); see {log}")
    return setup, hold, int(sum(drv))


def final_checks():
    """Leakage at typical, antenna violations, design rules of the final
    layout and unrouted nets, in one session."""
    drc = STA / "final_drc.rpt"
    power = STA / "typical_power.rpt"
    for path in (drc, power):
        path.unlink(missing_ok=True)
    values, log = run_openroad("typical", load_design("typical") + [
        f"report_power -digits 6 > {power}",
        f"puts \"etaram antenna_nets [check_antennas -report_file {STA / 'antennas.rpt'}]\"",
        f"drt::check_drc -output_file {drc}",
        "set unrouted 0",
        "foreach net [[ord::get_db_block] getNets] {",
        "  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue",
        "  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue",
        "  if {[$net getWire] eq \"NULL\"} { incr unrouted }",
        "}",
        "puts \"etaram unrouted $unrouted\"",
    ])
    antenna, unrouted = require(values, ["antenna_nets", "unrouted"], log)
    if not drc.is_file():
        raise MeasureError(f"check_drc wrote no {drc}; see {log}")
    final_drc = drc_markers(drc)
    return logic_power.read_leakage_nw(power), int(antenna), final_drc, int(unrouted)


def drc_markers(path):
    return sum(1 for line in Path(path).read_text().splitlines() if line.startswith("violation type:"))


def route_drc():
    """The detailed router's final count, from its metrics and its report,
    which must agree."""
    report = REPORTS / "5_route_drc.rpt"
    metrics = LOGS / "5_2_route.json"
    if not report.is_file() or not metrics.is_file():
        raise MeasureError(f"the flow left no {report} or {metrics}")
    try:
        count = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError):
        raise MeasureError(f"{metrics}: no detailedroute__route__drc_errors") from None
    if not isinstance(count, int) or count != drc_markers(report):
        raise MeasureError(f"{metrics} gives {count} violations but {report} lists {drc_markers(report)}")
    return count


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures():
    run_flow()
    timing = {corner: corner_timing(corner) for corner in ("slow", "fast")}
    leakage, antenna, final_drc, unrouted = final_checks()
    routed = route_drc()
    drv = sum(counts for _, _, counts in timing.values())

    # violations counts the detailed router's final DRC markers (or those of
    # a fresh check of the final layout after fill cells, if more), antenna
    # violations by net, unrouted signal nets, and slew, capacitance and
    # fanout violations at both corners.
    violations = max(routed, final_drc) + antenna + unrouted + drv
    lines = [
        "* flow: Yosys, OpenROAD and OpenSTA onto sky130_fd_sc_hd, routed; slack at "
        f"{CORNERS['slow']} and {CORNERS['fast']} alone with a 5% derate and the flow's SPEF",
        f"violations = {violations}",
        f"violations_route_drc = {routed}",
        f"violations_final_drc = {final_drc}",
        f"violations_antenna = {antenna}",
        f"violations_unrouted = {unrouted}",
        f"violations_electrical = {drv}",
        f"setup_slack_ns = {min(setup for setup, _, _ in timing.values()):.4f}",
        f"hold_slack_ns = {min(hold for _, hold, _ in timing.values()):.4f}",
    ]
    for corner, (setup, hold, _) in timing.items():
        lines += [f"setup_slack_{corner}_ns = {setup:.4f}", f"hold_slack_{corner}_ns = {hold:.4f}"]
    return lines + [f"leakage_nw = {leakage:.4f}"]


def main():
    os.chdir(ROOT)
    try:
        check_setup()
        lines = figures()
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(simulate.tool_cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
