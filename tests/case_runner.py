import re
import subprocess
import tempfile
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MISSES = ROOT / "tests" / "misses"

# A case that returns a Miss whose figure is listed with its name in tests/misses does not fail the run.
Miss = namedtuple("Miss", "seen why")


def listed_miss(name, seen):
    for line in MISSES.read_text().splitlines() if MISSES.is_file() else []:
        words = line.split(maxsplit=2)
        if len(words) >= 2 and words[0] == name and words[1] == seen:
            return True
    return False


class Cases:
    """Runs cases that return "" on a pass and a reason (or a Miss) otherwise, and prints each."""

    def __init__(self, prefix):
        self.prefix = prefix
        self.results = []

    def record(self, name, case, *arguments):
        try:
            problem = case(*arguments)
        except Exception as error:
            problem = f"{type(error).__name__}: {error}"
        if isinstance(problem, Miss):
            if listed_miss(f"{self.prefix}.{name}", problem.seen):
                print(f"pass {name}: listed miss {problem.seen}")
                problem = ""
            else:
                problem = f"{problem.why}, not listed in tests/misses as {problem.seen}"
        self.results.append(not problem)
        print(f"FAIL {name}: {problem}" if problem else f"pass {name}")

    def summary(self):
        passed = self.results.count(True)
        print(f"{passed} passed, {len(self.results) - passed} failed")
        return 0 if all(self.results) else 1


def expect_failure(done, figure, status, message):
    """A script run that must fail with this exit status and this message on stderr, no traceback and no
    line for its figure."""
    if done.returncode != status:
        return f"exit status {done.returncode}, expected {status}; stderr {done.stderr.strip()[-300:]!r}"
    if re.search(rf"(?m)^{figure} = ", done.stdout):
        return f"a {figure} line was printed"
    if "Traceback" in done.stderr:
        return f"a traceback: {done.stderr.strip()[-300:]!r}"
    if message not in done.stderr:
        return f"stderr {done.stderr.strip()[-300:]!r} does not say {message!r}"
    return ""


def openroad_python(script, *arguments):
    """Runs a script under openroad -python from the project root."""
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-python", str(script), *map(str, arguments)],
                          cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)


def ngspice(deck_text):
    """Runs a deck in a folder of its own, on one thread: ngspice's init file sets two OpenMP threads
    whatever OMP_NUM_THREADS says, and the folder's .spiceinit sets one."""
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
        (Path(folder) / "deck.sp").write_text(deck_text)
        return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
