"""Reading finished signoff runs back for the datasheet plots of benches/plot_*.py."""

import csv
import io
import re
from pathlib import Path

import numpy as np

from addquen import checks, spice

SAMPLE_FOLDER = re.compile(r"(?P<where>.+)_sample_(?P<number>\d+)")


def figures(text, names, source="log"):
    """The named figures of a bench's log, each printed once; other names may repeat (a search's steps)."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        if (match := spice.FIGURE_LINE.match(line)) and match.group(1) in found:
            found[match.group(1)].append(float(match.group(2)))
    if wrong := [f"{name} {len(values)} times" for name, values in found.items() if len(values) != 1]:
        raise ValueError(f"{source} printed {', '.join(wrong)}, expected once")
    return {name: values[0] for name, values in found.items()}


def sample_offsets(logs, count, name="offset_mv"):
    """Offsets of samples 1 to count (2 at least), each printed once in its log, from logs of one place by folder."""
    by_number, places = {}, set()
    for folder, text in logs.items():
        if not (match := SAMPLE_FOLDER.fullmatch(folder)):
            raise ValueError(f"{folder} is not a sample's run folder")
        places.add(match.group("where"))
        by_number[int(match.group("number"))] = figures(text, [name], folder)[name]
    if len(places) > 1:
        raise ValueError(f"samples come from {len(places)} places: {', '.join(sorted(places))}")
    if sorted(by_number) != list(range(1, count + 1)):
        raise ValueError(f"expected samples 1 to {count}, found {sorted(by_number)}")
    return checks.series(name, [by_number[number] for number in range(1, count + 1)])


def read_logs(folder, log="run.log"):
    """Log text of every sample folder under one bench's run folder."""
    if not Path(folder).is_dir():
        raise ValueError(f"no run folder at {folder}")
    samples = sorted(path for path in Path(folder).iterdir() if path.is_dir() and SAMPLE_FOLDER.fullmatch(path.name))
    if missing := [sample.name for sample in samples if not (sample / log).is_file()]:
        raise ValueError(f"{missing[0]} has no {log}")
    return {sample.name: (sample / log).read_text(errors="replace") for sample in samples}


def row_value(text, row, where):
    """Value of a row of signoff's values.csv at a place such as "ss_hot vcm=0.1" (or "..., sigma of N samples")."""
    lines = list(csv.DictReader(io.StringIO(text)))
    if not lines or not {"row", "where", "value"} <= set(lines[0]):
        raise ValueError("values.csv lacks its row, where and value columns")
    found = [line["value"] or "" for line in lines
             if line["row"] == row and re.fullmatch(rf"{re.escape(where)}(,.*)?", line["where"] or "")]
    if len(found) != 1 or not re.fullmatch(spice.NUMBER, found[0]) or not np.isfinite(float(found[0])):
        raise ValueError(f"values.csv has {found} for {row} at {where}, expected one number")
    return float(found[0])


def mean_sigma(values):
    """Mean and sample standard deviation, as signoff's sigma rows take it."""
    values = checks.series("values", values)
    return float(np.mean(values)), float(np.std(values, ddof=1))
