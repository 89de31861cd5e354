import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from case_runner import ROOT, Cases, expect_failure, openroad_python  # noqa: E402

SCRIPT = ROOT / "scripts" / "met1_tracks.py"
FIXTURE = ROOT / "tests" / "cases" / "met1_tracks.lef"
BUILD = ROOT / "build"

# In the fixture the pad of A covers track 2 (y 0.85) and keeps exactly 0.14 from wires on tracks 1
# and 3 (tops at 0.58, bottoms at 1.12). The OBS is a bar from track 4 to track 6 whose landings lie
# along the tracks and keep 0.155 from wires on tracks 3 and 7.
PAD = "RECT 0.085 0.720 0.375 0.980"
LOW_LANDING = "RECT 0.775 1.415 1.065 1.645"
VGND_RAIL = "RECT 0.000 -0.240 1.380 0.240"


def met1_tracks(*arguments):
    return openroad_python(SCRIPT, *arguments)


def results(stdout):
    """Faults per macro as (pin or OBS, track), the rail tracks per macro and the total."""
    faults, rails, total = {}, {}, None
    for line in stdout.splitlines():
        if match := re.fullmatch(r"(\S+) (\S+) met1 [-0-9. ]+ spoils track (\d+) \(y [0-9.]+\) without covering it",
                                 line):
            faults.setdefault(match[1], []).append((match[2], int(match[3])))
        elif match := re.fullmatch(r"(\S+) faults = (\d+)", line):
            faults.setdefault(match[1], [])
            if len(faults[match[1]]) != int(match[2]):
                raise ValueError(f"{match[1]}: {match[2]} faults counted, {len(faults[match[1]])} listed")
        elif match := re.fullmatch(r"(\S+) rail tracks = ([0-9 ]+|none)", line):
            rails[match[1]] = [] if match[2] == "none" else [int(word) for word in match[2].split()]
        elif match := re.fullmatch(r"faults = (\d+)", line):
            total = int(match[1])
        else:
            raise ValueError(f"unexpected line {line!r}")
    return faults, rails, total


def edited(old, new):
    text = FIXTURE.read_text()
    if text.count(old) != 1:
        raise ValueError(f"{old!r} is in the fixture {text.count(old)} times")
    return text.replace(old, new)


# CASES
def built_case(folder):
    lefs = sorted(path for path in (BUILD / "lef").glob("em12t_*.lef") if path.stem != "em12t_unit")
    if not lefs:
        return f"{BUILD / 'lef'} holds no cell LEF; run make cells"
    done = met1_tracks(*lefs)
    faults, rails, total = results(done.stdout)
    if done.returncode != 0 or total != 0:
        return f"exit status {done.returncode}, faults {faults}"
    if set(rails) != {path.stem for path in lefs}:
        return f"macros {sorted(rails)} for {len(lefs)} LEFs"
    wrong = {name: tracks for name, tracks in rails.items() if tracks != [0, 11]}
    if wrong:
        return f"rails spoil other tracks than 0 and 11: {wrong}"
    return ""


def variant_case(folder, name, text, status, expected, expected_rails):
    path = folder / f"{name}.lef"
    path.write_text(text)
    done = met1_tracks(path)
    if done.returncode != status:
        return f"exit status {done.returncode}, expected {status}: {done.stdout.strip()} {done.stderr.strip()}"
    faults, rails, total = results(done.stdout)
    if sorted(faults.get("em12t_tracks", [])) != expected or total != len(expected):
        return f"faults {faults}, expected {expected}"
    if rails.get("em12t_tracks") != expected_rails:
        return f"rail tracks {rails}, expected {expected_rails}"
    return ""


def variants():
    return {
        "pad_at_space_both_sides": (FIXTURE.read_text(), 0, [], [0, 11]),
        "pad_135_below_track_3": (edited(PAD, "RECT 0.085 0.720 0.375 0.985"), 1, [("A", 3)], [0, 11]),
        "pad_135_above_track_1": (edited(PAD, "RECT 0.085 0.715 0.375 0.980"), 1, [("A", 1)], [0, 11]),
        "landing_across_the_track": (edited(LOW_LANDING, "RECT 0.805 1.385 1.035 1.675"), 1,
                                     [("OBS", 3), ("OBS", 5)], [0, 11]),
        "rail_5nm_wider": (edited(VGND_RAIL, "RECT 0.000 -0.240 1.380 0.305"), 1, [("VGND", 1)], [0, 1, 11]),
    }


def failure_cases(folder):
    garbled = folder / "garbled.lef"
    garbled.write_text("this is not a LEF file\n")
    odd = folder / "odd_height.lef"
    odd.write_text(FIXTURE.read_text().replace("SIZE 1.380 BY 4.080", "SIZE 1.380 BY 4.000"))
    return {
        "missing_lef": ([folder / "absent.lef"], 2, "absent.lef: no such file"),
        "garbled_lef": ([garbled], 2, "garbled.lef: OpenDB cannot read it"),
        "height_off_the_tracks": ([odd], 2, "is not a whole number of met1 tracks"),
    }


def failure_case(folder, name):
    arguments, status, message = failure_cases(folder)[name]
    return expect_failure(met1_tracks(*arguments), "faults", status, message)


def main():
    cases = Cases("Met1Tracks")
    record = cases.record

    with tempfile.TemporaryDirectory(prefix="met1_tracks_") as temporary:
        folder = Path(temporary)
        record("built_cells", built_case, folder)
        for name, (text, status, expected, rails) in variants().items():
            record(name, variant_case, folder, name, text, status, expected, rails)
        for name in failure_cases(folder):
            record(name, failure_case, folder, name)

    return cases.summary()


if __name__ == "__main__":
    sys.exit(main())
