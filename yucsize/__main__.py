"""yucsize command line."""

import argparse
import sys
import traceback

from . import compare, gmid, halfcheck, invariants, record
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


def guarded(work, what):
    """The result of work, or the exit code 2 where an input can't be read or the work crashed."""
    try:
        return work(), None
    except (InputError, ValueError, ArithmeticError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
    except Exception:
        # Exit with 2, not Python's 1, because 1 says that a figure missed
        traceback.print_exc()
        print(f"error: {what} crashed", file=sys.stderr, flush=True)
    return None, 2


def check_half(args):
    print(f"checking one half of {args.record} in ngspice against the equation core", flush=True)

    def work():
        results = halfcheck.check(args.record, args.tables, args.runs, args.without)
        return results, halfcheck.report(results)

    outcome, code = guarded(work, "the half check")
    if code:
        return code
    results, missed = outcome
    if missed:
        names = "; ".join(f"{corner} {difference.figure} ({difference.difference_db:+.2f} dB against "
                          f"{difference.tolerance_db:g} dB)" for corner, difference in missed)
        print(f"refused: {len(missed)} figures miss: {names}", file=sys.stderr, flush=True)
        return 1
    print(f"accepted: every figure holds at {len(results)} corners", flush=True)
    return 0


def check_compare(args):
    print(f"comparing the {args.netlist} figures of {args.values} with the predictions of {args.record}", flush=True)

    def work():
        results = compare.check(args.record, args.values, args.netlist, args.report)
        return results, compare.report(results)

    outcome, code = guarded(work, "the comparison")
    if code:
        return code
    results, failed = outcome
    if failed:
        names = "; ".join(f"{result.figure} at {result.corner} ({'; '.join(result.reasons)})" for result in failed)
        print(f"refused: {len(failed)} of {len(results)} figures fail: {names}", file=sys.stderr, flush=True)
        return 1
    print(f"accepted: {len(results)} of {len(results)} figures hold", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yucsize", description="yucsize sizing tool.")
    commands = parser.add_subparsers(dest="command", required=True)
    checker = commands.add_parser("check", help="refuse a sizing record that breaks an invariant")
    checker.add_argument("record", help="sizing record, for example design/uwb_lna/sizing.yaml")
    checker.add_argument("--tables", default=str(gmid.BUILD), help="folder of the device tables")
    checker.set_defaults(run=check)
    halves = commands.add_parser("halfcheck", help="hold one half of a record in ngspice against the equation core")
    halves.add_argument("record", help="sizing record, for example design/uwb_lna/sizing.yaml")
    halves.add_argument("--tables", default=str(gmid.BUILD), help="folder of the device tables")
    halves.add_argument("--runs", default=str(halfcheck.RUNS), help="folder of the run folders, one per corner")
    halves.add_argument("--without", action="append", default=[], metavar="PART",
                        help="a part to take out of the prediction, for example junctions; may be repeated")
    halves.set_defaults(run=check_half)
    comparer = commands.add_parser("compare", help="hold the record's predictions against the sign-off run's figures")
    comparer.add_argument("record", nargs="?", default=str(record.RECORD), help="sizing record, by default %(default)s")
    comparer.add_argument("--values", default=str(compare.VALUES), help="values table of the sign-off run")
    comparer.add_argument("--netlist", default=compare.NETLIST, help="netlist of the rows to compare, for example schematic")
    comparer.add_argument("--report", help="report.json of the run, by default the one two folders above the values table")
    comparer.set_defaults(run=check_compare)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
