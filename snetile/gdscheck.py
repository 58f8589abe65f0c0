"""What the own layout checks share: one GDS's single top cell, and the command line."""

import os
import sys

import klayout.db as kdb


def top_cell(gds_path, error):
    """(layout, its single top cell) of `gds_path`; raises `error` where there is none to check."""
    if not os.path.isfile(gds_path):
        raise error(f"no GDS file at {gds_path}")
    layout = kdb.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as e:
        raise error(f"{gds_path} cannot be read: {str(e).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{gds_path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def main(name, check, error, summary, argv=None):
    """Run check(path) -> (count, error lines) on each GDS of argv; exit 0 clean, 1 on errors, 2 unusable.

    summary(file count, total count) gives the one line printed when every file is clean.
    """
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        sys.stderr.write(f"{name}: error: usage: {name}.py GDS...\n")
        return 2
    results = []
    try:
        for path in paths:
            results.append((path, *check(path)))
    except error as e:
        sys.stderr.write(f"{name}: error: {e}\n")
        return 2

    errors = [f"{path}: {line}" for path, _, lines in results for line in lines]
    for line in errors:
        print(line)
    if errors:
        return 1
    print(f"{name}: {summary(len(paths), sum(count for _, count, _ in results))}")
    return 0
