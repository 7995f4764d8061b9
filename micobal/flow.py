"""Slack, DRC violations and size of the trim loop logic, read from the result of flow/Makefile."""

import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "logic" / "results" / "ihp-sg13g2" / "trimloop" / "base"
SDC = ROOT / "flow" / "trimloop.sdc"
TOP = "trimloop"

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

TOOL_MINUTES = 10


class BenchError(Exception):
    pass


def required_file(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"missing or empty: {path}")
    return path


def kit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2"


def run(command, workdir, log_name):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(command, cwd=workdir, env=environment, capture_output=True, text=True,
                                timeout=TOOL_MINUTES * 60)
    except FileNotFoundError as error:
        raise BenchError(f"missing tool: {command[0]}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} ran over {TOOL_MINUTES} minutes") from error
    output = result.stdout + result.stderr
    (workdir / log_name).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {workdir / log_name}")
    return output


# Timing, one corner per session

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
report_units
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_parasitic_annotation -report_unannotated
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Standard cells are every instance except fillers and taps. Tie cells, clock
# buffers and antenna diodes count.
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {{
  set master [$inst getMaster]
  if {{[$master isFiller] || [string match "*TAP*" [$master getType]] || [$master isEndCap]}} {{
    continue
  }}
  incr cells
  set area [expr {{$area + [$master getWidth] * [$master getHeight]}}]
}}
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
puts "standard cells $cells"
puts "standard cell area [format %.3f [expr {{$area / double($dbu * $dbu)}}]]"
"""


def number_after(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{what}: expected one match of {pattern!r}, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise BenchError(f"{what} is {found[0]}")
    return value


def check_derate(sdc_text):
    for edge, factor in (("early", 0.95), ("late", 1.05)):
        found = re.search(rf"^\s*set_timing_derate\s+-{edge}\s+([0-9.]+)\s*$", sdc_text, re.MULTILINE)
        if not found or abs(float(found.group(1)) - factor) > 1e-9:
            raise BenchError(f"the SDC sets no {edge} derate of {factor}")


def timing(corner, liberty, workdir):
    odb = required_file(RESULTS / "6_final.odb")
    spef = required_file(RESULTS / "6_final.spef")
    script = workdir / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, odb=odb, sdc=SDC, spef=spef))
    output = run(["openroad", "-no_init", "-threads", "1", "-exit", script.name], workdir, f"sta_{corner}.log")

    # A constraint that matches nothing is only a warning in OpenSTA, so any warning fails.
    complaints = re.findall(r"^(?:\[(?:WARNING|ERROR)\b.*|Error\b.*)$", output, re.MULTILINE)
    if complaints:
        raise BenchError(f"openroad at {corner}:\n" + "\n".join(complaints))
    if not re.search(r"^\s*time 1ns\s*$", output, re.MULTILINE):
        raise BenchError(f"time unit at {corner} is not 1 ns")

    setup_report = re.search(r"check_setup begin\n(.*?)check_setup end", output, re.DOTALL)
    if setup_report is None:
        raise BenchError(f"no check_setup report at {corner}")
    if setup_report.group(1).strip():
        raise BenchError(f"constraints incomplete at {corner}:\n{setup_report.group(1).strip()}")

    # The clock tree's dummy loads (clkload*) drive nothing, so they carry no parasitics.
    unannotated = re.search(r"Found (\d+) unannotated drivers\.\n((?:\s+\S+\n)*)", output)
    if unannotated is None:
        raise BenchError(f"no parasitic annotation report at {corner}")
    missing = [pin for pin in unannotated.group(2).split() if not pin.startswith("clkload")]
    if missing:
        raise BenchError(f"no parasitics at {corner} on {' '.join(missing)}")

    figures = {
        f"setup_slack_{corner}_ns": number_after(r"^worst slack max (\S+)$", output, f"setup slack at {corner}"),
        f"hold_slack_{corner}_ns": number_after(r"^worst slack min (\S+)$", output, f"hold slack at {corner}"),
    }
    cells = number_after(r"^standard cells (\S+)$", output, "cell count")
    area = number_after(r"^standard cell area (\S+)$", output, "cell area")
    return figures, cells, area


# The kit's DRC deck, main tables

def drc(workdir):
    gds = required_file(RESULTS / "6_final.gds")
    deck = required_file(kit() / "libs.tech" / "klayout" / "tech" / "drc" / "ihp-sg13g2.drc")
    report = workdir / "drc_main.lyrdb"
    log = workdir / "drc_main.log"
    for stale in (report, log):
        stale.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(deck),
               "-rd", f"input={gds}", "-rd", f"topcell={TOP}",
               "-rd", f"report={report}", "-rd", f"log={log}",
               "-rd", "tables=main", "-rd", "run_mode=deep", "-rd", "threads=1"]
    output = run(command, workdir, "drc_run.log")
    if "KLayout DRC run for tables 'main' completed" not in output:
        raise BenchError("the DRC deck did not finish, see drc_run.log")

    try:
        database = ET.parse(required_file(report)).getroot()
    except ET.ParseError as error:
        raise BenchError(f"unreadable DRC report {report}: {error}") from error
    if database.tag != "report-database" or database.findtext("top-cell") != TOP:
        raise BenchError(f"{report} is not a DRC report on {TOP}")
    rules = database.findall("./categories/category")
    if not rules:
        raise BenchError(f"{report} lists no rules")
    items = database.find("items")
    if items is None:
        raise BenchError(f"{report} has no item list")

    violations = items.findall("item")
    by_rule = {}
    for item in violations:
        rule = (item.findtext("category") or "?").strip("'")
        by_rule[rule] = by_rule.get(rule, 0) + 1
    for rule, count in sorted(by_rule.items()):
        print(f"DRC {rule}: {count}", file=sys.stderr)
    print(f"DRC ran {len(rules)} rules on {gds.name}", file=sys.stderr)
    return len(violations)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    check_derate(required_file(SDC).read_text())
    library = kit() / "libs.ref" / "sg13g2_stdcell" / "lib"

    counts = set()
    for corner, name in CORNERS.items():
        figures, cells, area = timing(corner, required_file(library / name), workdir)
        for key, value in figures.items():
            print(f"{key} = {value:.4f}")
        counts.add((cells, area))
    if len(counts) != 1:
        raise BenchError(f"the two sessions counted different cells: {sorted(counts)}")
    cells, area = counts.pop()
    if cells <= 0 or area <= 0:
        raise BenchError("the layout holds no standard cell")

    print(f"drc_violations = {drc(workdir)}")
    print(f"cells = {cells:.0f}")
    print(f"area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
