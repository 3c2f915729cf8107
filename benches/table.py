"""Whitespace tables written by the bench decks, read by their post scripts."""

import math
from pathlib import Path

import numpy as np


def read(path, error, check_header):
    """Header fields and rows of the table at path.

    check_header(header, first_line) raises for a header the caller does not expect. A missing or
    empty file, a field that is not a number, a short row or a non-finite value raises error.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(f"{path}: {failure}") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise error(f"{path}: empty")
    header = lines[0].split()
    check_header(header, lines[0].strip())

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise error(f"{path}: line {number}: not a number in {line.strip()!r}") from None
        if len(row) != len(header) or not all(math.isfinite(value) for value in row):
            raise error(f"{path}: line {number}: expected {len(header)} finite numbers")
        rows.append(row)
    return header, np.array(rows).reshape(len(rows), len(header))
