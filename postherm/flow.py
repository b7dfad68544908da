# calibration logic through the stock flow

import hashlib
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_INPUTS = ROOT / "flow"
SDC = FLOW_INPUTS / "postherm_cal.sdc"
RTL = ROOT / "rtl" / "postherm_cal.sv"
WORK = ROOT / "build" / "flow"
STAMP = WORK / "inputs.sha256"
PLATFORM = "ihp-sg13g2"
DESIGN = "postherm_cal"
RESULTS = WORK / "results" / PLATFORM / DESIGN / "base"
REPORTS = WORK / "reports" / PLATFORM / DESIGN / "base"
STAGES = ("logs", "objects", "reports", "results")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_MINUTES = 60
STA_MINUTES = 10

STA_SCRIPT = """\
read_liberty {liberty}
read_db {results}/6_final.odb
set ::clock_tree_built 1
read_sdc {sdc}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef {results}/6_final.spef
puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
puts "== latency"
report_clock_latency -digits 4
puts "== hold path"
report_checks -path_delay min -format full -digits 4
puts "== design"
set block [ord::get_db_block]
set microns [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  if {{[$master getType] in {{CORE_SPACER CORE_WELLTAP ENDCAP}}}} continue
  incr cells
  set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $microns / $microns}}]
}}
set core [$block getCoreArea]
puts "cells $cells"
puts "flip_flops [llength [all_registers -edge_triggered]]"
puts "area_um2 $area"
puts "core_area_um2 [expr {{double([$core dx]) * [$core dy] / $microns / $microns}}]"
puts "== end"
"""

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


# report parsers

def sections(text):
    """Split a tool log at its '== NAME' markers; each marker must appear once."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise ValueError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if "end" not in found:
        raise ValueError("the tool stopped before its last section")
    return {key: "\n".join(lines) for key, lines in found.items()}


def worst_slack(text, kind):
    matches = re.findall(rf"^worst slack {kind} ({NUMBER})\s*$", text, re.MULTILINE)
    if len(matches) != 1:
        raise ValueError(f"expected one 'worst slack {kind}' line, found {len(matches)}")
    return float(matches[0])


def insertion_delay(text):
    """Worst clock latency over every edge pair of report_clock_latency."""
    totals = []
    for line in text.splitlines():
        if re.fullmatch(r"(rise|fall) -> (rise|fall)", line.strip()):
            totals.append([])
        elif re.fullmatch(rf"\s*({NUMBER}\s+)+latency\s*", line):
            if not totals:
                raise ValueError(f"latency line before any edge pair: {line.strip()}")
            totals[-1].extend(float(value) for value in line.split()[:-1])
    if not totals:
        raise ValueError("no edge pairs in the clock latency report")
    if not all(totals):
        raise ValueError("an edge pair has no total latency line")
    return max(max(values) for values in totals)


def path_uncertainty(text):
    """Least clock uncertainty over the paths of a full path report (one path per group)."""
    paths = re.split(r"^Startpoint: ", text, flags=re.MULTILINE)[1:]
    if not paths:
        raise ValueError("no path in the hold path report")
    values = []
    for path in paths:
        if "data required time" not in path or not re.search(r"slack \((MET|VIOLATED)\)", path):
            raise ValueError("a path in the hold path report is cut short")
        matches = re.findall(rf"^\s*({NUMBER})\s+{NUMBER}\s+clock uncertainty\s*$", path, re.MULTILINE)
        if len(matches) > 1:
            raise ValueError("more than one clock uncertainty line in one path")
        values.append(float(matches[0]) if matches else 0.0)
    return min(values)


def design_figures(text):
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"(cells|flip_flops|area_um2|core_area_um2) ({NUMBER})", line.strip())
        if not match:
            raise ValueError(f"unread design line: {line.strip()}")
        figures[match.group(1)] = float(match.group(2))
    missing = {"cells", "flip_flops", "area_um2", "core_area_um2"} - figures.keys()
    if missing:
        raise ValueError(f"design figures missing: {', '.join(sorted(missing))}")
    return figures


def route_drc_count(text):
    """Violations in a detailed-route DRC report; an empty report means none."""
    count = 0
    expect = "type"
    for line in text.splitlines():
        if not line.strip():
            continue
        if re.fullmatch(r"violation type: .+", line.strip()):
            if expect != "type":
                raise ValueError(f"violation without its bbox before: {line.strip()}")
            count += 1
            expect = "srcs"
        elif expect == "srcs" and line.strip().startswith("srcs:"):
            expect = "bbox"
        elif expect == "bbox" and re.fullmatch(r"bbox = \(.+\) - \(.+\) on Layer \S+", line.strip()):
            expect = "type"
        else:
            raise ValueError(f"unread route DRC line: {line.strip()}")
    if expect != "type":
        raise ValueError("route DRC report ends inside a violation")
    return count


ANTENNA_LINE = re.compile(
    rf"(Partial|Cumulative) area ratio:\s+{NUMBER}"
    rf"|Required ratio:\s+{NUMBER} \((Gate|Side|Cumulative|Cumulative side) area\)( \(VIOLATED\))?"
)


def antenna_count(text):
    """Nets with at least one violated ratio in a check_antennas report."""
    violated = set()
    net = None
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("Net: "):
            net = stripped[5:].strip()
        elif net is None:
            raise ValueError(f"antenna line outside a net: {stripped}")
        elif re.fullmatch(r"Pin: +\S+/\S+ \(\S+\)", stripped) or re.fullmatch(r"Layer: \S+", stripped):
            pass
        elif ANTENNA_LINE.fullmatch(stripped):
            if stripped.endswith("(VIOLATED)"):
                violated.add(net)
        else:
            raise ValueError(f"unread antenna line: {stripped}")
    return len(violated)


def drc_markers(text):
    """Markers of a KLayout report database, as (counted, density)."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ValueError(f"DRC report is not XML: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise ValueError("DRC report has no categories or items")

    # Set the global density and coverage rules apart, because the chip meets them after its fill.
    density = set()
    for category in categories.iter("category"):
        name = category.findtext("name")
        description = category.findtext("description") or ""
        if re.search(r"density|coverage ratio", description, re.IGNORECASE):
            density.add(name)

    counted = 0
    density_markers = 0
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        if not category:
            raise ValueError("DRC marker without a category")
        if category in density:
            density_markers += 1
        else:
            counted += 1
    return counted, density_markers


def check_hold_uncertainty(uncertainties, insertions):
    """Least hold uncertainty against the worst insertion delay over the corners."""
    worst_insertion = max(insertions)
    least_uncertainty = min(uncertainties)
    if least_uncertainty < worst_insertion:
        raise ValueError(f"hold uncertainty {least_uncertainty:.3f} ns is below the clock tree's "
                         f"insertion delay {worst_insertion:.3f} ns")
    return worst_insertion, least_uncertainty


# flow

def inputs_digest():
    digest = hashlib.sha256()
    for path in sorted(FLOW_INPUTS.iterdir()) + [RTL]:
        if path.is_file():
            digest.update(path.name.encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


def run_flow():
    flow_home = environment("FLOW_HOME")
    environment("PDK_ROOT")
    digest = inputs_digest()

    # The stock Makefile merges the GDS and runs DRC again on every call, so a finished run
    # with the same inputs is not handed to make at all.
    outputs = [RESULTS / name for name in ("6_final.odb", "6_final.v", "6_final.spef", "6_final.gds")]
    outputs += [REPORTS / name for name in ("5_route_drc.rpt", "drt_antennas.log", "6_drc.lyrdb")]
    if STAMP.exists() and STAMP.read_text().strip() == digest and all(path.is_file() for path in outputs):
        print("flow: inputs unchanged since the last finished run, make not called", flush=True)
        return

    # Start afresh when an input changed, because ORFS tracks neither its config nor the hooks.
    if STAMP.exists() and STAMP.read_text().strip() != digest:
        print("flow: inputs changed, clearing the previous run", flush=True)
        for stage in STAGES:
            shutil.rmtree(WORK / stage, ignore_errors=True)
        STAMP.unlink()
    elif not STAMP.exists():
        for stage in STAGES:
            shutil.rmtree(WORK / stage, ignore_errors=True)

    WORK.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW_INPUTS / 'config.mk'}",
               "finish", "drc"]
    print("flow: " + " ".join(command), flush=True)
    log = WORK / "make.log"
    with log.open("w") as output:
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            fail(f"the flow ran past {FLOW_MINUTES} minutes (log: {log})")
    if result.returncode != 0:
        fail(f"the flow failed with exit code {result.returncode} (log: {log})")
    STAMP.write_text(digest + "\n")
    print(f"flow: done (log: {log})", flush=True)


def run_sta(corner):
    liberty = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBERTY[corner]
    if not liberty.is_file():
        fail(f"missing Liberty {liberty}")
    folder = WORK / "sta"
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, results=RESULTS, sdc=SDC))
    log = folder / f"{corner}.log"
    print(f"flow: timing at the {corner} corner ({liberty.name})", flush=True)
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)],
                                cwd=folder, capture_output=True, text=True, timeout=STA_MINUTES * 60)
    except subprocess.TimeoutExpired:
        fail(f"OpenROAD ran past {STA_MINUTES} minutes at the {corner} corner")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(Error|\[ERROR)", result.stdout + result.stderr, re.MULTILINE):
        fail(f"OpenROAD failed at the {corner} corner (log: {log})")
    return sections(result.stdout)


def read_report(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text()


def main():
    run_flow()

    # time each corner in a session of its own
    figures = {}
    insertion = []
    uncertainty = []
    for corner in LIBERTY:
        report = run_sta(corner)
        try:
            setup = worst_slack(report["setup"], "max")
            hold = worst_slack(report["hold"], "min")
            insertion.append(insertion_delay(report["latency"]))
            uncertainty.append(path_uncertainty(report["hold path"]))
            design = design_figures(report["design"])
        except (KeyError, ValueError) as error:
            fail(f"{corner} timing report: {error}")
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
        figures[f"slack_{corner}_ns"] = min(setup, hold)

    # hold the uncertainty to the tree's insertion delay
    try:
        worst_insertion, hold_uncertainty = check_hold_uncertainty(uncertainty, insertion)
    except ValueError as error:
        fail(str(error))
    figures["insertion_delay_ns"] = worst_insertion
    figures["hold_uncertainty_ns"] = hold_uncertainty
    figures.update(design)

    # count violations after routing
    reports = {
        "detailed route DRC": REPORTS / "5_route_drc.rpt",
        "antenna check": REPORTS / "drt_antennas.log",
        "KLayout DRC": REPORTS / "6_drc.lyrdb",
    }
    try:
        routing = route_drc_count(read_report(reports["detailed route DRC"]))
        antennas = antenna_count(read_report(reports["antenna check"]))
        drc, density = drc_markers(read_report(reports["KLayout DRC"]))
    except ValueError as error:
        fail(str(error))
    figures["violations"] = routing + antennas + drc
    figures["density_markers"] = density
    print(f"note: violations counts {routing} from {reports['detailed route DRC'].name} (detailed route), "
          f"{antennas} nets from {reports['antenna check'].name} (check_antennas after routing) and "
          f"{drc} markers from {reports['KLayout DRC'].name} (the platform's sg13g2_minimal deck)")
    print(f"note: the {density} global density and coverage markers of that deck are printed apart, "
          "because density is met on the chip after its fill")
    print("note: both corners use the routed design's one SPEF extraction (OpenRCX, the platform's rules)")

    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
