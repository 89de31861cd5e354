import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from case_runner import Cases, Miss  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "study.py"
EXTRACTED = ROOT / "build" / "block" / "mult8_extracted.spice"
ROUTED = ROOT / "build" / "block" / "mult8.v"
WORK = ROOT / "build" / "study_short"
PAIRS = 8
PERIOD_NS = 8
FACTOR = 1.5


# 8 pairs of the extracted, routed TG-mult that make block writes, at tt: every product right at the end
# of an 8 ns period, and the block's and the drivers' supply energy each within a factor of 1.5 of the
# charge on the nodes they feed, from the same run's node voltages.
def short_run_case():
    global FOUND
    done = subprocess.run([sys.executable, str(SCRIPT), "short", "--netlist", str(EXTRACTED), "--routed", str(ROUTED),
                           "--pairs", str(PAIRS), "--chunks", "1", "--period", str(PERIOD_NS), "--nodes",
                           "--work", str(WORK)], cwd=ROOT, capture_output=True, text=True)
    print("  " + done.stdout.strip().replace("\n", "\n  "))
    if done.returncode != 0:
        return f"exit {done.returncode}: {done.stderr.strip()[-400:]}"
    found = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    FOUND = found
    if float(found["pairs"]) != PAIRS:
        return f"{found['pairs']} pairs, not {PAIRS}"
    if float(found["mismatches"]) != 0:
        return f"{found['mismatches']} products wrong at the sample point"
    for name, what in (("node_ratio", "the block's supply energy over its node charge"),
                       ("driver_ratio", "the drivers' supply energy over the operand nets' charge")):
        ratio = float(found[name])
        if not 1 / FACTOR <= ratio <= FACTOR:
            return f"{what} {ratio:.3f}, outside a factor of {FACTOR}"
    return ""


# The same run's supply energy against the hand figure from a zero-delay Icarus run of the same pairs:
# each node's capacitance times VDD squared for each rise of its net between settled states.
def zero_delay_case():
    if "zero_delay_fj" not in FOUND:
        return "the short run gave no zero-delay figure"
    ratio = float(FOUND["energy_fj"]) / float(FOUND["zero_delay_fj"])
    if not 1 / FACTOR <= ratio <= FACTOR:
        return Miss(f"{ratio:.2f}", f"supply energy over the zero-delay hand figure {ratio:.2f}, outside {FACTOR}")
    return ""


FOUND = {}


def main():
    cases = Cases("StudyRun")
    cases.record("short_run", short_run_case)
    cases.record("zero_delay_hand", zero_delay_case)
    return cases.summary()


if __name__ == "__main__":
    sys.exit(main())
