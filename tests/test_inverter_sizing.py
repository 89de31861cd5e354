import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "check_inverter.sp"

# From the sizing bench's run recorded in doc/cells.rst (inv_rise_ps, inv_fall_ps).
SIZING_PS = 72.0
EDGE_MISMATCH = 0.15
FACTOR = 1.5


def read_edges(text):
    edges = {}
    for name in ("rise_ps", "fall_ps"):
        found = re.findall(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", text)
        if len(found) != 1:
            raise ValueError(f"{name}: expected one value, found {len(found)}")
        edges[name] = float(found[0])
        if not edges[name] > 0:
            raise ValueError(f"{name}: not a positive delay")
    return edges


def judge(edges):
    rise, fall = edges["rise_ps"], edges["fall_ps"]
    problems = []
    if abs(rise - fall) > EDGE_MISMATCH * (rise + fall) / 2:
        problems.append(f"rise {rise:.1f} ps and fall {fall:.1f} ps differ by more than {EDGE_MISMATCH:.0%}")
    for name, value in edges.items():
        if not SIZING_PS / FACTOR <= value <= SIZING_PS * FACTOR:
            problems.append(f"{name} {value:.1f} is not within a factor {FACTOR} of the sizing bench's {SIZING_PS} ps")
    return problems


def main():
    results = []

    def record(name, passed, detail=""):
        results.append(passed)
        print(f"{'pass' if passed else 'FAIL'} {name} {detail}".rstrip())

    # READER AND JUDGE
    record("reader_reads", read_edges("rise_ps = 57.2\nfall_ps = 53.7\n") == {"rise_ps": 57.2, "fall_ps": 53.7})
    for name, text in (("reader_missing", "rise_ps = 57.2\n"), ("reader_garbled", "rise_ps = fast\nfall_ps = 53.7\n")):
        try:
            read_edges(text)
            record(name, False, "read without an error")
        except ValueError:
            record(name, True)
    record("judge_just_inside", not judge({"rise_ps": 57.0, "fall_ps": 57.0 * 0.861}))
    record("judge_just_past", bool(judge({"rise_ps": 57.0, "fall_ps": 57.0 * 0.859})))
    record("judge_both_orders", bool(judge({"rise_ps": 40.0, "fall_ps": 60.0})) and bool(judge({"rise_ps": 60.0, "fall_ps": 40.0})))
    record("judge_factor_two", bool(judge({"rise_ps": 144.0, "fall_ps": 144.0})))

    # SECOND SIMULATION
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    try:
        if done.returncode != 0:
            raise ValueError(f"ngspice exited with {done.returncode}")
        edges = read_edges(done.stdout)
        problems = judge(edges)
        record("inverter_edges", not problems, "; ".join(problems) or f"rise {edges['rise_ps']:.1f} ps, fall {edges['fall_ps']:.1f} ps")
    except ValueError as error:
        record("inverter_edges", False, str(error))

    passed = results.count(True)
    print(f"{passed} passed, {len(results) - passed} failed")
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
