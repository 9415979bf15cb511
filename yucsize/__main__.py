"""yucsize command line."""

import argparse
import sys

from . import gmid, invariants
from .errors import InputError


def check(args):
    print(f"checking the invariants of {args.record}", flush=True)
    try:
        results = invariants.check(args.record, args.tables)
    except (InputError, ValueError, ArithmeticError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 2
    broken = invariants.report(results)
    if broken:
        names = "; ".join(f"{result.name} ({result.figure})" for result in broken)
        print(f"refused: {len(broken)} of {len(results)} invariants broken: {names}", file=sys.stderr, flush=True)
        return 1
    print(f"accepted: {len(results)} of {len(results)} invariants hold", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yucsize", description="yucsize sizing tool.")
    commands = parser.add_subparsers(dest="command", required=True)
    checker = commands.add_parser("check", help="refuse a sizing record that breaks an invariant")
    checker.add_argument("record", help="sizing record, for example design/uwb_lna/sizing.yaml")
    checker.add_argument("--tables", default=str(gmid.BUILD), help="folder of the device tables")
    checker.set_defaults(run=check)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
