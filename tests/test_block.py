import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from case_runner import ROOT, Cases, expect_failure  # noqa: E402

UTILISATION = ROOT / "scripts" / "utilisation.py"
BLOCK_GDS = ROOT / "scripts" / "block_gds.py"
FLOW = ROOT / "flow" / "mult8.tcl"
CASE = ROOT / "tests" / "cases" / "utilisation_block.def"
WIDER = ROOT / "tests" / "faults" / "mult8_core_wider.py"
BUILD = ROOT / "build"
ROUTED = BUILD / "block" / "mult8.def"
PYTHON = os.environ.get("PYTHON_EXE", "python3")


def lefs():
    found = sorted((BUILD / "lef").glob("*.lef"))
    if not found:
        raise RuntimeError(f"{BUILD / 'lef'} holds no LEF; run make cells")
    return found


def utilisation(def_path, *extra):
    return subprocess.run([sys.executable, str(UTILISATION), "--def", str(def_path), "--lef", *map(str, lefs()),
                           *extra], capture_output=True, text=True)


def figures(done):
    if done.returncode != 0:
        raise RuntimeError(f"exit status {done.returncode}: {done.stderr.strip()}")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def near(found, name, expected, reach):
    if name not in found:
        return f"no {name} in {found}"
    return "" if abs(found[name] - expected) <= reach else f"{name} {found[name]}, expected {expected} +- {reach}"


# UTILISATION
# Two rows of 10 sites, 0.46 x 4.08 each: 37.536 um2. Two taps (1.8768 each), three inverters (1.38 x
# 4.08, 5.6304 each) and an AND2 (1.84 x 4.08, 7.5072) give 28.152 um2, 75.000 %. The 2-site filler is
# CLASS CORE SPACER and does not count; counted, it would give 85.000 %.
def hand_case(folder):
    found = figures(utilisation(CASE))
    return (near(found, "cell_area_um2", 28.152, 0.001) or near(found, "core_area_um2", 37.536, 0.001)
            or near(found, "utilisation_pct", 75.000, 0.001))


def macro_sizes():
    sizes = {}
    for path in lefs():
        for name, width, height in re.findall(r"(?ms)^MACRO (\S+)\n.*?^  SIZE ([\d.]+) BY ([\d.]+) ;", path.read_text()):
            sizes[name] = (float(width), float(height))
    return sizes


# The routed block counted apart: components per master from the DEF times the LEF sizes, fillers left
# out by name, over the rows' sites times the site.
def routed_case(folder):
    if not ROUTED.is_file():
        return f"{ROUTED} is missing; run make block"
    text = ROUTED.read_text()
    sizes = macro_sizes()
    area = 0.0
    section = text[text.index("\nCOMPONENTS "):text.index("\nEND COMPONENTS")]
    for master in re.findall(r"(?m)^    - \S+ (\S+) ", section):
        if not master.startswith("em12t_fill_"):
            area += sizes[master][0] * sizes[master][1]
    sites = sum(int(count) for count in re.findall(r"(?m)^ROW \S+ em12t_unit \d+ \d+ \S+ DO (\d+) BY 1", text))
    core = sites * 0.46 * 4.08
    found = figures(utilisation(ROUTED))
    print(f"  routed block: hand {area:.3f} / {core:.3f} um2 = {100 * area / core:.3f} %, script {found}")
    return (near(found, "cell_area_um2", area, 0.001) or near(found, "core_area_um2", core, 0.001)
            or near(found, "utilisation_pct", 100 * area / core, 0.001))


# The flow takes the widest core that still holds 70 %, so one more site per row falls just under it.
def one_site_wider_case(folder):
    if not ROUTED.is_file():
        return f"{ROUTED} is missing; run make block"
    wider = folder / "wider.def"
    shutil.copy(ROUTED, wider)
    subprocess.run([sys.executable, str(WIDER), str(wider)], check=True)
    before, after = figures(utilisation(ROUTED))["utilisation_pct"], figures(utilisation(wider))["utilisation_pct"]
    print(f"  chosen core {before:.3f} %, one site wider {after:.3f} %")
    if not before >= 70.0 > after > 69.0:
        return f"chosen {before}, one site wider {after}"
    return ""


def edited_case(folder, name, old, new, message):
    text = CASE.read_text()
    if old not in text:
        return f"{old!r} is not in the case"
    path = folder / f"{name}.def"
    path.write_text(text.replace(old, new, 1))
    return expect_failure(utilisation(path), "utilisation_pct", 1, message)


FAILURES = {
    "unknown_master": ("em12t_and2_1", "em12t_nokit_1", "master em12t_nokit_1 is in no LEF"),
    "count_mismatch": ("COMPONENTS 7", "COMPONENTS 8", "COMPONENTS says 8, 7 were read"),
    "unplaced": ("+ PLACED ( 1380 4080 ) N", "+ UNPLACED", "component inv_0 is not placed"),
    "outside_rows": ("ROW ROW_0", "# ROW ROW_0", "component tap_0 lies outside the rows"),
    "turned": ("( 2760 4080 ) N", "( 2760 4080 ) E", "component inv_1 is turned (E)"),
    "no_units": ("UNITS DISTANCE MICRONS 1000 ;", "", "no UNITS"),
    "unknown_site": ("em12t_unit 920 8160", "unithd 920 8160", "row site unithd is in no LEF"),
    # The upper row one site further left: the box around both rows is 5.06 um wide, not 4.60.
    "staggered_rows": ("em12t_unit 920 8160", "em12t_unit 460 8160", "the rows cover 37.536 of the 41.290 um2 box"),
}


def failure_cases(folder):
    problems = []
    for name, (old, new, message) in FAILURES.items():
        problem = edited_case(folder, name, old, new, message)
        if problem:
            problems.append(f"{name}: {problem}")
    problem = expect_failure(utilisation(folder / "absent.def"), "utilisation_pct", 1, "no such DEF")
    if problem:
        problems.append(f"missing DEF: {problem}")
    netlist = folder / "cells.spice"
    netlist.write_text(".subckt em12t_inv_1 A Y VGND VNB VPB VPWR\n.ends\n")
    problem = expect_failure(utilisation(CASE, "--cells", str(netlist)), "utilisation_pct", 1,
                             "master em12t_tap_1 is not a cell of the bench")
    if problem:
        problems.append(f"uncovered master: {problem}")
    return "; ".join(problems)


# FLOW FAILURES
def flow(folder, name, config=None, netlist=None, **environment):
    out = folder / name
    env = dict(os.environ, FLOW_CONFIG=str(config or ROOT / "flow" / "em12t.tcl"),
               FLOW_NETLIST=str(netlist or BUILD / "block" / "mult8" / "mult8.v"), FLOW_TOP="mult8",
               FLOW_OUT=str(out), **environment)
    done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW)], cwd=ROOT, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    return done, out


def flow_failure(done, out, message):
    if done.returncode == 0:
        return "the flow ran to the end"
    # OpenROAD's logger sends a script's stderr to stdout with the rest.
    said = done.stdout + done.stderr
    if f"mult8 flow: {message}" not in said:
        return f"output {said.strip()[-300:]!r} does not say {message!r}"
    written = sorted(path.name for path in out.glob("*.odb*")) if out.exists() else []
    return f"wrote {written}" if written else ""


def missing_lef_case(folder):
    done, out = flow(folder, "missing_lef", FLOW_LEF_DIR=str(folder / "no_lefs"))
    return flow_failure(done, out, f"no such file: {folder / 'no_lefs'}/em12t_unit.lef")


# A target of 100 % leaves no room once the taps are in, and global placement refuses the core.
def unplaceable_case(folder):
    config = folder / "full.tcl"
    text = (ROOT / "flow" / "em12t.tcl").read_text()
    if "set utilisation 70.0\n" not in text:
        return "flow/em12t.tcl does not set the utilisation to 70.0"
    config.write_text(text.replace("set utilisation 70.0\n", "set utilisation 100.0\n"))
    done, out = flow(folder, "unplaceable", config)
    return flow_failure(done, out, "global placement failed")


def unknown_cell_case(folder):
    netlist = folder / "unknown.v"
    text = (BUILD / "block" / "mult8" / "mult8.v").read_text()
    netlist.write_text(text.replace("em12t_fa_1 add_c1_fa", "em12t_nokit_1 add_c1_fa", 1))
    done, out = flow(folder, "unknown_cell", netlist=netlist)
    return flow_failure(done, out, "reading the netlist failed")


# TRACKS
# The template's met2 pitch and offset across, its met1 pitch and offset up, on li1, met1 and met2.
def tracks_case(folder):
    out = folder / "tracks.tcl"
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "tracks.py"), str(ROOT / "tech" / "em12t.toml"),
                           "--out", str(out)], capture_output=True, text=True)
    if done.returncode != 0:
        return f"exit status {done.returncode}: {done.stderr.strip()}"
    lines = out.read_text().splitlines()
    expected = [f"make_tracks {layer} -x_offset 0.230 -x_pitch 0.460 -y_offset 0.170 -y_pitch 0.340"
                for layer in ("li1", "met1", "met2")] + [f"make_tracks met{index}" for index in (3, 4, 5)]
    if lines[1:] != expected:
        return f"lines {lines[1:]}"
    garbled = folder / "garbled.toml"
    garbled.write_text((ROOT / "tech" / "em12t.toml").read_text().replace("track_pitch = 0.34", "track_pitch = -0.34"))
    missing = folder / "missing.toml"
    missing.write_text("[template]\nname = \"em12t\"\n")
    for path, message in ((garbled, "positive"), (missing, "no met2_pitch"), (folder / "absent.toml", "No such file")):
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "tracks.py"), str(path), "--out",
                               str(folder / "bad.tcl")], capture_output=True, text=True)
        if done.returncode == 0 or message not in done.stderr or (folder / "bad.tcl").exists():
            return f"{path.name}: exit {done.returncode}, stderr {done.stderr.strip()!r}"
    return ""


# GDS MERGE
def merge(folder, name, *gds):
    out = folder / f"{name}.gds"
    done = subprocess.run([PYTHON, str(BLOCK_GDS), "--def", str(ROUTED), "--lef", *map(str, lefs()), "--gds",
                           *map(str, gds), "--top", "mult8", "--out", str(out)], capture_output=True, text=True)
    return done, out


def merge_missing_cell_case(folder):
    if not ROUTED.is_file():
        return f"{ROUTED} is missing; run make block"
    gds = [path for path in sorted((BUILD / "gds").glob("*.gds")) if path.stem != "em12t_fatg_1"]
    done, out = merge(folder, "no_fatg", *gds)
    if done.returncode == 0 or "no GDS for em12t_fatg_1" not in done.stderr:
        return f"exit {done.returncode}, stderr {done.stderr.strip()[-300:]!r}"
    return f"wrote {out}" if out.exists() else ""


def merge_missing_file_case(folder):
    done, out = merge(folder, "absent", folder / "absent.gds")
    if done.returncode == 0 or "absent.gds: no such file" not in done.stderr:
        return f"exit {done.returncode}, stderr {done.stderr.strip()[-300:]!r}"
    return ""


# Every placed cell of the merged block carries its DEF name as GDS property 61, which Magic reads as the
# instance's name, so the study's extracted nodes read instance/pin.
NAMES_SCRIPT = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
for instance in top.each_inst():
    name = instance.property(61)
    if name is not None:
        print(name)
"""


def merge_instance_names_case(folder):
    gds = BUILD / "block" / "mult8.gds"
    if not gds.is_file():
        return f"{gds} is missing; run make block"
    done = subprocess.run([PYTHON, "-c", NAMES_SCRIPT, str(gds)], capture_output=True, text=True)
    if done.returncode != 0:
        return f"exit {done.returncode}: {done.stderr.strip()[-300:]}"
    named = done.stdout.split()
    section = re.search(r"(?ms)^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", ROUTED.read_text())
    placed = re.findall(r"^\s*-\s+(\S+)\s", section.group(2), re.MULTILINE)
    if len(placed) != int(section.group(1)):
        return f"read {len(placed)} of {section.group(1)} components"
    if sorted(named) != sorted(placed):
        missing = sorted(set(placed) - set(named))[:3]
        return f"{len(named)} named instances for {len(placed)} components; unnamed {missing}"
    return ""


def main():
    cases = Cases("Block")
    record = cases.record
    with tempfile.TemporaryDirectory(prefix="block_") as temporary:
        folder = Path(temporary)
        record("hand_count", hand_case, folder)
        record("routed_hand_count", routed_case, folder)
        record("one_site_wider", one_site_wider_case, folder)
        record("utilisation_failures", failure_cases, folder)
        record("flow_missing_lef", missing_lef_case, folder)
        record("flow_unplaceable_core", unplaceable_case, folder)
        record("flow_unknown_cell", unknown_cell_case, folder)
        record("tracks", tracks_case, folder)
        record("merge_missing_cell", merge_missing_cell_case, folder)
        record("merge_missing_file", merge_missing_file_case, folder)
        record("merge_instance_names", merge_instance_names_case, folder)
    return cases.summary()


if __name__ == "__main__":
    sys.exit(main())
