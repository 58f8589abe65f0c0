"""Probe: does the tiler's run of rows between two straps sit exactly at the
kit's latch-up limit (LU.2/LU.3, 15 um)?

Compiles one-column blocks whose run between straps is forced to N grid rows
(the tiler's own choice for the default sizes is printed), into
build/probe-latch-up/, with a signoff configuration listing them.  Run from
the project's root:

    .venv/bin/python docs/probes/latch-up/probe.py
    signoff run build/probe-latch-up/lu.toml --only drc

Not part of CI: the standing check is the planted fault strap_removed of the
16-row blocks.
"""

import os
import sys

sys.path.insert(0, os.getcwd())

from snetile import compiler, sizes, tiler  # noqa: E402

OUT = "build/probe-latch-up"
own = tiler.rows_between_straps(sizes.START_5TA)
print(f"tiler: at most {own} grid rows between two straps")
cells = []
for run in (own, own + 1, own + 4):
    live = run - 2                                  # the two frame rows are in the run
    tiler.rows_between_straps = lambda s, run=run: run
    paths, t = compiler.compile_block("5ta", live, 1, OUT, name=f"lu_run{run}")
    cells.append(t.name)
    print(f"{t.name}: {live} live rows, {len(t.strap_rows)} straps, height {t.height / 1000:.3f} um")
with open(os.path.join(OUT, "lu.toml"), "w") as f:
    f.write('include = "signoff/sram5ta.limits.toml"\n')
    for c in cells:
        f.write(f'[[cell]]\nname = "{c}"\nlayout = "{OUT}/{c}.gds"\nschematic = "{OUT}/{c}.spice"\n')
