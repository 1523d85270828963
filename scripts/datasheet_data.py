"""Figures for the datasheet's pictures, read from the run folders of a sign-off run."""

import re

import numpy as np

from wrdata import DataError

TRIM_RUN = re.compile(r"^(?P<corner>[a-z_]+)_temp_(?P<temp>-?\d+)_sample_(?P<sample>\d+)$")
ERROR = re.compile(r"^error_c\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def trim_samples(spec):
    """{(corner, temperature): [error_c of each sample]} from the trim bench's run folders."""
    samples = {}
    folder = spec / "trim"
    if not folder.is_dir():
        raise DataError(f"{folder}: no trim runs")
    for run in sorted(folder.iterdir()):
        match = TRIM_RUN.match(run.name)
        if not match:
            continue
        log = run / "command.log"
        if not log.exists():
            raise DataError(f"{log}: missing")
        found = ERROR.findall(log.read_text())
        if len(found) != 1:
            raise DataError(f"{log}: {len(found)} lines of error_c, expected one")
        key = (match.group("corner"), float(match.group("temp")))
        samples.setdefault(key, []).append(float(found[0]))
    if not samples:
        raise DataError(f"{folder}: no trim runs")
    return samples


def model_codes(path):
    """The codes of the model bench's seeds, from its codes.txt of 'seed code' lines."""
    if not path.exists():
        raise DataError(f"{path}: missing")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise DataError(f"{path}:{number}: expected a seed and a code")
        try:
            codes.append(float(int(fields[1])))
        except ValueError:
            raise DataError(f"{path}:{number}: {fields[1]!r} is not a code") from None
    if len(codes) < 2:
        raise DataError(f"{path}: fewer than two codes")
    return np.array(codes)
