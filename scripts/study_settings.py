import os
import random
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = ROOT / "benches" / "study.toml"


class StudyError(Exception):
    pass


# SETTINGS
def load_settings(path=SETTINGS):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such settings file")
    try:
        settings = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None
    for table, keys in {"sequence": ["seed", "pairs", "chunks", "probe_pairs", "probe_period_ns", "margin"],
                        "bench": ["ramp_ns", "lead_ns", "step_ns", "max_step_ns", "driver", "load", "models",
                                  "kit_cells"],
                        "leakage": ["seed", "states", "gmin", "low_gmin", "tolerances", "low_gmin_tolerances"],
                        "corner": ["name", "process", "vdd", "temp"]}.items():
        for key in keys:
            if key not in settings.get(table, {}):
                raise StudyError(f"{path}: [{table}] has no {key}")
    for key in ("pairs", "chunks", "probe_pairs"):
        whole_count(settings["sequence"][key], key)
    whole_count(settings["leakage"]["states"], "states")
    leakage = settings["leakage"]
    for key in ("gmin", "low_gmin"):
        positive(leakage[key], key)
    for table in ("tolerances", "low_gmin_tolerances"):
        for key in ("reltol", "vntol", "abstol"):
            if key not in leakage[table]:
                raise StudyError(f"{path}: [leakage] {table} has no {key}")
            positive(leakage[table][key], f"{table} {key}")
    return settings


def variants_of(settings):
    variants = settings.get("variant")
    if not variants:
        raise StudyError("the settings name no [[variant]]")
    for variant in variants:
        for key in ("name", "top", "extracted", "routed", "def", "lef"):
            if key not in variant:
                raise StudyError(f"variant {variant.get('name', '?')} has no {key}")
    return variants


def whole_count(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise StudyError(f"{what} must be a whole number of at least 1, not {value!r}")
    return value


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise StudyError(f"{what} must be a positive number, not {value!r}")
    return value


def kit_path(text):
    root = os.environ.get("PDK_ROOT")
    if "$PDK_ROOT" in text and not root:
        raise StudyError("PDK_ROOT is not set, so the kit's models and cells cannot be found")
    path = Path(text.replace("$PDK_ROOT", root or ""))
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    return path


# THE SEQUENCE
def sequence(seed, pairs, bits=8):
    """pairs + 1 signed operand pairs; the first is the state the sequence starts from."""
    draw = random.Random(seed)
    low, high = -(1 << (bits - 1)), (1 << (bits - 1)) - 1
    return [(draw.randint(low, high), draw.randint(low, high)) for _ in range(pairs + 1)]


def chunk_bounds(pairs, chunks):
    """The transitions (1-based, inclusive) of each chunk, as even as the count allows."""
    whole_count(pairs, "pairs")
    whole_count(chunks, "chunks")
    if chunks > pairs:
        raise StudyError(f"{chunks} chunks are more than the {pairs} pairs")
    return [(index * pairs // chunks + 1, (index + 1) * pairs // chunks) for index in range(chunks)]


def product_bits(a, b, bits):
    return (a * b) & ((1 << (2 * bits)) - 1)
