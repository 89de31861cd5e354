import importlib.util
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from case_runner import Cases, expect_failure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "own_drc.py"
LAYOUTS = ROOT / "tests" / "cases" / "licon9_layouts.py"

# cell and whether it must give markers
EXPECTED = {
    "licon9_space_105": True,
    "licon9_space_110": False,
    "licon9_overlap": True,
    "licon9_no_psdm": True,
    "licon9_diff": False,
}


def own_drc(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, env=environment)


def figures(stdout):
    cells, total = {}, None
    for line in stdout.splitlines():
        if match := re.fullmatch(r"(\w+) markers = (\d+)", line):
            cells[match[1]] = int(match[2])
        elif match := re.fullmatch(r"markers = (\d+)", line):
            total = int(match[1])
        else:
            raise ValueError(f"unexpected line {line!r}")
    return cells, total


def load_script():
    spec = importlib.util.spec_from_file_location("own_drc", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_klayout(folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    klayout = folder / "klayout"
    klayout.write_text("#!/bin/sh\n" + body + "exit 0\n")
    klayout.chmod(0o755)
    return {**os.environ, "PATH": f"{folder}{os.pathsep}{os.environ.get('PATH', '')}"}


# CASES
def layout_case(folder, cell, flagged):
    gds = folder / "gds" / f"{cell}.gds"
    if not gds.is_file():
        return f"{gds} was not generated"
    done = own_drc("--work", folder / "work", gds)
    if done.returncode != 0:
        return f"exit status {done.returncode}: {done.stderr.strip()}"
    cells, total = figures(done.stdout)
    if total is None or cells != {cell: total}:
        return f"unexpected output {done.stdout.strip()!r}"
    if flagged and total < 1:
        return "no markers, expected at least one"
    if not flagged and total != 0:
        return f"{total} markers, expected none"
    return ""


def all_layouts_case(folder):
    paths = [folder / "gds" / f"{cell}.gds" for cell in EXPECTED]
    if not all(path.is_file() for path in paths):
        return "layouts were not generated"
    done = own_drc("--work", folder / "work_all", *paths)
    if done.returncode != 0:
        return f"exit status {done.returncode}: {done.stderr.strip()}"
    cells, total = figures(done.stdout)
    if set(cells) != set(EXPECTED) or total != sum(cells.values()):
        return f"unexpected output {done.stdout.strip()!r}"
    return ""


def missing_gds_case(folder):
    return expect_failure(own_drc("--work", folder / "work", folder / "absent.gds"), "markers", 1, "absent.gds: no such GDS")


def garbled_gds_case(folder):
    gds = folder / "garbled.gds"
    gds.write_text("this is not a GDS stream\n")
    return expect_failure(own_drc("--work", folder / "work", gds), "markers", 1, "garbled: klayout exited with")


def garbled_report_case(folder):
    reference = folder / "work" / "licon9_space_105" / "report.lyrdb"
    if not reference.is_file():
        return f"{reference} was not written by an earlier case"
    text = reference.read_text()
    report = folder / "truncated.lyrdb"
    report.write_text(text[: len(text) // 2])

    module = load_script()
    try:
        count = module.read_markers(report, "licon9_space_105")
    except module.ReportError:
        return ""
    return f"read {count} markers from a truncated report"


def foreign_report_case(folder):
    cell = "licon9_space_110"
    gds = folder / "gds" / f"{cell}.gds"
    if not gds.is_file():
        return f"{gds} was not generated"
    texts = ['<?xml version="1.0"?><html><body/></html>\n',
             f'<?xml version="1.0"?><report><top-cell>{cell}</top-cell><categories/><items/></report>\n']

    module = load_script()
    for index, text in enumerate(texts):
        report = folder / f"foreign_{index}.lyrdb"
        report.write_text(text)
        try:
            count = module.read_markers(report, cell)
        except module.ReportError:
            continue
        return f"read {count} markers from {text.strip()!r}"

    # klayout writing a foreign report
    tools = folder / "foreign_klayout"
    environment = fake_klayout(tools, 'for argument; do case $argument in report=*) '
                                      'cp "$(dirname "$0")/foreign.lyrdb" "${argument#report=}";; esac; done\n')
    (tools / "foreign.lyrdb").write_text(texts[1])
    return expect_failure(own_drc("--work", folder / "work_foreign", gds, environment=environment), "markers", 1,
                          "not a KLayout report database")


def stale_report_case(folder):
    cell = "licon9_space_110"
    gds = folder / "gds" / f"{cell}.gds"
    if not gds.is_file():
        return f"{gds} was not generated"
    reference = folder / "work" / cell / "report.lyrdb"
    if not reference.is_file():
        return f"{reference} was not written by an earlier case"

    # The old report must read as a clean run, or a failure here would prove nothing.
    module = load_script()
    count = module.read_markers(reference, cell)
    if count != 0:
        return f"{reference} holds {count} markers, expected a clean report"
    stale = folder / "work_stale" / cell / "report.lyrdb"
    stale.parent.mkdir(parents=True)
    stale.write_text(reference.read_text())

    environment = fake_klayout(folder / "silent_klayout", "")
    return expect_failure(own_drc("--work", folder / "work_stale", gds, environment=environment), "markers", 1,
                          "no report was written")


def no_arguments_case(folder):
    return expect_failure(own_drc("--work", folder / "work"), "markers", 1, "no GDS given")


def netlist_case(folder):
    netlist = folder / "cells.spice"
    netlist.write_text("* cells\n.subckt licon9_space_110 A\n.ends\n.subckt licon9_overlap A\n.ends\n")
    done = own_drc("--work", folder / "work_netlist", "--netlist", netlist, "--gds-dir", folder / "gds")
    if done.returncode != 0:
        return f"exit status {done.returncode}: {done.stderr.strip()}"
    cells, total = figures(done.stdout)
    if set(cells) != {"licon9_space_110", "licon9_overlap"} or cells["licon9_space_110"] != 0 or total < 1:
        return f"unexpected output {done.stdout.strip()!r}"
    return ""


def netlist_missing_cell_case(folder):
    netlist = folder / "absent_cell.spice"
    netlist.write_text(".subckt licon9_space_110 A\n.ends\n.subckt no_such_cell A\n.ends\n")
    return expect_failure(own_drc("--work", folder / "work", "--netlist", netlist, "--gds-dir", folder / "gds"), "markers",
                          1, "no_such_cell.gds: no such GDS")


def netlist_garbled_case(folder):
    netlist = folder / "garbled.spice"
    netlist.write_text("X1 a b c d nfet\n")
    return expect_failure(own_drc("--work", folder / "work", "--netlist", netlist, "--gds-dir", folder / "gds"), "markers",
                          1, "the netlist names no .subckt")


def layouts_case(folder):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        return "PYTHON_EXE is not set, so the layouts cannot be written"
    done = subprocess.run([python, str(LAYOUTS), str(folder / "gds")],
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if done.returncode != 0:
        return f"exit status {done.returncode}: {done.stderr.strip()}"
    return ""


def main():
    cases = Cases("OwnDrc")
    record = cases.record

    with tempfile.TemporaryDirectory(prefix="own_drc_") as temporary:
        folder = Path(temporary)
        record("layouts", layouts_case, folder)
        for cell, flagged in EXPECTED.items():
            record(cell, layout_case, folder, cell, flagged)
        record("all_layouts", all_layouts_case, folder)
        record("missing_gds", missing_gds_case, folder)
        record("garbled_gds", garbled_gds_case, folder)
        record("garbled_report", garbled_report_case, folder)
        record("foreign_report", foreign_report_case, folder)
        record("stale_report", stale_report_case, folder)
        record("no_arguments", no_arguments_case, folder)
        record("netlist", netlist_case, folder)
        record("netlist_missing_cell", netlist_missing_cell_case, folder)
        record("netlist_garbled", netlist_garbled_case, folder)

    return cases.summary()


if __name__ == "__main__":
    sys.exit(main())
