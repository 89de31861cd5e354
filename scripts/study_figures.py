import math
import re
import sys
from pathlib import Path

from study_settings import ROOT, StudyError, kit_path


def worst(values):
    if not values:
        raise StudyError("no settling time to take the worst of")
    return max(values)


def summarise(chunks, leakage_w, vdd, period):
    """A variant's figures from its chunks and its leakage power."""
    pairs = [pair for chunk in chunks for pair in chunk["pairs"]]
    transitions = sum(chunk["transitions"] for chunk in chunks)
    simulated = sum(chunk["simulated_s"] for chunk in chunks)
    charge = sum(chunk["q_block"] for chunk in chunks)
    dynamic = (charge * vdd - leakage_w * simulated) / transitions
    settles = [pair["settle_ns"] for pair in pairs if pair["settle_ns"] is not None]
    late = [pair for pair in pairs if pair["late"]]
    return {"pairs": len(pairs), "transitions": transitions, "mismatches": len(late),
            "late": [{key: pair[key] for key in ("index", "a", "b", "sampled", "expected", "settle_ns")}
                     for pair in late],
            "dynamic_fj": dynamic * 1e15, "uw_per_mhz": dynamic * 1e15 * 1e-3,
            "driver_fj": sum(chunk["q_driver"] for chunk in chunks) * vdd / transitions * 1e15,
            "leakage_nw": leakage_w * 1e9, "worst_settle_ns": worst(settles) if settles else None,
            "mean_settle_ns": sum(settles) / len(settles) if settles else None, "period_ns": period,
            "ngspice_s": sum(chunk["seconds"] for chunk in chunks)}


def period_from(settles, margin):
    """The longest settling time times the margin, rounded up to whole ns."""
    return float(math.ceil(worst(settles) * margin - 1e-9))


# THE BLOCKS' OTHER FIGURES
def core_figures(def_path, lef_patterns):
    """The count of logic cells (neither taps nor fillers) and the core area in um2, the box of the rows,
    as scripts/utilisation.py reads them."""
    sys.path.insert(0, str(ROOT / "scripts"))
    from utilisation import UtilisationError, read_def, utilisation  # noqa: E402
    lefs = []
    for pattern in lef_patterns:
        pattern = str(kit_path(pattern)) if "$PDK_ROOT" in pattern else pattern
        found = sorted(ROOT.glob(pattern)) if not Path(pattern).is_absolute() else [Path(pattern)]
        if not found:
            raise StudyError(f"no LEF matches {pattern}")
        lefs += found
    try:
        _, _, components = read_def(def_path)
        _, _, core = utilisation(def_path, lefs)
    except UtilisationError as error:
        raise StudyError(f"{def_path}: {error}") from None
    logic = [master for _, master, _, _ in components if not re.search(r"(tap|fill|decap)", master)]
    return logic, core

