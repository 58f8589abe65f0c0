"""python -m snetile compile --kind 5ta --rows R --cols C [--out DIR] [--size DEV.w=UM,...]"""

import argparse
import sys

from .compiler import CompileError, compile_block


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.stderr.write(f"snetile: error: {message}\n")
        sys.exit(2)


def main(argv=None):
    ap = _Parser(prog="python -m snetile")
    sub = ap.add_subparsers(dest="command", required=True, parser_class=_Parser)
    c = sub.add_parser("compile", help="write GDS, SPICE and the pin map of a framed block")
    c.add_argument("--kind", required=True, help="leaf kind: 5ta")
    c.add_argument("--rows", required=True, type=int)
    c.add_argument("--cols", required=True, type=int)
    c.add_argument("--out", default="build", help="output folder (default build)")
    c.add_argument("--size", default="", help="size overrides in um, e.g. pd.w=0.42,sw.w=1")
    c.add_argument("--name", default=None, help="block name (default sram<kind>_<rows>x<cols>)")
    c.add_argument("--kit", default="sky130", help="process kit (sky130 only)")
    a = ap.parse_args(argv)
    try:
        paths, t = compile_block(a.kind, a.rows, a.cols, a.out, a.size, a.name, a.kit)
    except CompileError as e:
        sys.stderr.write(f"snetile: error: {e}\n")
        return 2
    print(f"{t.name}: {t.width / 1000:.3f} x {t.height / 1000:.3f} um -> {', '.join(paths.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
