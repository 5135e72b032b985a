"""`python -m blocks.cp2x`: build joltkit_cp2x's schematic netlist and check it against its spec.

    .venv/bin/python -m blocks.cp2x            # build/cp2x/joltkit_cp2x.spice, short form -> build/cp2x/spec.json
    .venv/bin/python -m blocks.cp2x --full     # the full corner set instead (about 16 min on 2 cores)
    .venv/bin/python -m blocks.cp2x --netlist-only

Exit status 1 when a spec row fails. (Layout, LVS and PEX join this command in the layout milestone.)
"""
from __future__ import annotations

import argparse
import sys

from blocks.cp2x import benches, circuit
from blocks.cp2x.design import DESIGN


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blocks.cp2x", description=__doc__.splitlines()[0])
    ap.add_argument("--full", action="store_true", help="run the full corner set instead of the short form")
    ap.add_argument("--netlist-only", action="store_true", help="only export the schematic netlist")
    ap.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: min(2, cores))")
    args = ap.parse_args(argv)
    netlist = circuit.export()
    print(f"netlist: {netlist}")
    if args.netlist_only:
        return 0
    _, _, code = benches.run_form("full" if args.full else "short", netlist, circuit.build_dir(), DESIGN,
                                  args.jobs)
    return code


if __name__ == "__main__":
    sys.exit(main())
