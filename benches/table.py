"""Whitespace tables written by the bench decks, read by their post scripts."""

import math
import os
import sys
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


def main(argv, usage, figures, error, modes=None, digits=6):
    """Command line of a post script, [MODE] [FOLDER] with FOLDER from $SIGNOFF_DIR when left out.

    figures(folder), or figures(folder, mode) where modes are given, returns the figures by name.
    error is the script's record error; on it no figure is printed and the exit status is 1.
    """
    if modes:
        if not argv or argv[0] not in modes or len(argv) > 2:
            print(f"usage: {usage}", file=sys.stderr)
            return 2
        mode, rest = argv[0], argv[1:]
    else:
        if len(argv) > 1:
            print(f"usage: {usage}", file=sys.stderr)
            return 2
        mode, rest = None, argv
    folder = rest[0] if rest else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        values = figures(folder) if mode is None else figures(folder, mode)
    except error as failure:
        print(f"post: {failure}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.{digits}g}")
    return 0
