"""Reading finished signoff runs back for the datasheet plots."""

import csv
import io
import math
import re
from pathlib import Path

import numpy as np

from addquen import spice

SAMPLE_FOLDER = re.compile(r"^(?P<where>.+)_sample_(?P<number>\d+)$")
POSITION = re.compile(r"^\s*alterparam\s+position\s*=\s*(\S*)\s*$", re.I)
SWEEP_FILE = re.compile(r"^\s*wrdata\s+sweep_(\w+)\.txt\b", re.I)


def figures(text, names):
    """The named figures of a bench's log, each printed exactly once."""
    found = spice.parse_figures(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"log lacks {', '.join(missing)}")
    return {name: found[name] for name in names}


def deck_parameter(text, name):
    """Numeric value of `.param NAME=VALUE` in a deck or header, given once."""
    pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", re.I)
    values = [match.group(1) for line in text.splitlines() if (match := pattern.match(line))]
    if len(values) != 1:
        raise ValueError(f".param {name} is given {len(values)} times, expected once")
    try:
        value = float(values[0])
    except ValueError as error:
        raise ValueError(f".param {name}={values[0]} is not a plain number") from error
    if not math.isfinite(value):
        raise ValueError(f".param {name} is {value}")
    return value


def sweep_positions(text):
    """Test-charge position of each sweep file that a window sweep deck writes.

    Each `wrdata sweep_LABEL.txt` takes the position last set by alterparam.
    The run at rest comes before any position and is left out.
    """
    positions, current = {}, None
    for line in text.splitlines():
        if match := POSITION.match(line):
            try:
                current = float(match.group(1))
            except ValueError as error:
                raise ValueError(f"position {match.group(1)!r} is not a plain number") from error
        elif match := SWEEP_FILE.match(line):
            label = match.group(1)
            if label == "rest":
                continue
            if current is None:
                raise ValueError(f"sweep_{label}.txt is written before any position is set")
            if label in positions:
                raise ValueError(f"sweep_{label}.txt is written twice")
            positions[label] = current
    return positions


def numbered(positions):
    """Positions of the labels 0, 1, 2 ... in order; every number up to the last must be there."""
    numbers = sorted(int(label) for label in positions if label.isdigit())
    if not numbers:
        raise ValueError("no numbered sweep positions")
    if numbers != list(range(len(numbers))):
        raise ValueError(f"numbered sweep positions have gaps: {numbers}")
    return np.array([positions[str(number)] for number in numbers])


def printed_once(text, name, source):
    """The one value printed under a name, where other names may repeat (a search's steps)."""
    values = [match.group(2) for line in text.splitlines()
              if (match := spice.FIGURE_LINE.match(line)) and match.group(1) == name]
    if len(values) != 1:
        raise ValueError(f"{source} printed {name} {len(values)} times, expected once")
    return float(values[0])


def sample_offsets(logs, count, name="offset_mv"):
    """One offset per mismatch sample from its run log, in sample order.

    logs maps each sample's folder name to its log text. Exactly samples 1 to
    count must be there, from one place, and each must print the figure once.
    """
    if count < 2:
        raise ValueError(f"need at least 2 samples, asked for {count}")
    by_number, places = {}, set()
    for folder, text in logs.items():
        match = SAMPLE_FOLDER.match(folder)
        if not match:
            raise ValueError(f"{folder} is not a sample's run folder")
        places.add(match.group("where"))
        number = int(match.group("number"))
        by_number[number] = printed_once(text, name, folder)
    if len(places) > 1:
        raise ValueError(f"samples come from {len(places)} places: {', '.join(sorted(places))}")
    if sorted(by_number) != list(range(1, count + 1)):
        raise ValueError(f"expected samples 1 to {count}, found {sorted(by_number)}")
    values = np.array([by_number[number] for number in range(1, count + 1)])
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} is nan or inf in some sample")
    return values


def read_logs(folder, log="run.log"):
    """Log text of every sample folder under one bench's run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"no run folder at {folder}")
    logs = {}
    for sample in sorted(folder.iterdir()):
        if not sample.is_dir() or not SAMPLE_FOLDER.match(sample.name):
            continue
        path = sample / log
        if not path.is_file():
            raise ValueError(f"{sample.name} has no {log}")
        logs[sample.name] = path.read_text(errors="replace")
    return logs


def row_value(text, row, where):
    """Value of one row of signoff's values.csv at one place, such as "ss_hot vcm=0.1".

    A sampled row's place goes on with ", sigma of N samples", which is allowed.
    """
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise ValueError("values.csv lacks its row, where and value columns")
    matches = [line for line in reader if line["row"] == row
               and ((line["where"] or "") == where or (line["where"] or "").startswith(where + ","))]
    if len(matches) != 1:
        raise ValueError(f"values.csv has {len(matches)} lines for {row} at {where}, expected 1")
    try:
        value = float(matches[0]["value"])
    except (TypeError, ValueError) as error:
        raise ValueError(f"{row} at {where}: value {matches[0]['value']!r} is not a number") from error
    if not math.isfinite(value):
        raise ValueError(f"{row} at {where} is {value}")
    return value


def mean_sigma(values):
    """Mean and sample standard deviation, as signoff's sigma rows take it."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"need at least 2 values, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("values contain nan or inf")
    return float(np.mean(values)), float(np.std(values, ddof=1))
