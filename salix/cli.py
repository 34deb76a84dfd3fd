import argparse
import sys
import time

from .errors import SalixError
from .liberty.errors import LibertyError


def pincap(arguments):
    from .pincap.build import Build
    started = time.time()
    build = Build(arguments.corner, arguments.cells.split(","), arguments.build, arguments.jobs)
    if arguments.only != "write":
        kinds = ("capacitance", "tables") if arguments.only == "all" else (arguments.only,)
        build.measure(kinds)
    target = build.write()
    stats = build.runner.stats
    print(f"wrote {target}: {stats['processes']} ngspice processes, {stats['transients']} transients, "
          f"{stats['cached_runs']} runs from the cache, {time.time() - started:.0f} s")


def midpoints(arguments):
    from .pincap.build import Build
    from .pincap.midpoints import check
    build = Build(arguments.corner, arguments.cells.split(","), arguments.build, arguments.jobs)
    worst = check(build, arguments.report)
    print(f"wrote {arguments.report}; worst midpoint error share {worst:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="salix")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function in (("pincap", pincap), ("midpoints", midpoints)):
        command = commands.add_parser(name)
        command.set_defaults(function=function)
        command.add_argument("--corner", default="tt_025C_1v80")
        command.add_argument("--cells", default="mux2i_1,ebufn_4")
        command.add_argument("--build", default="build")
        command.add_argument("--jobs", type=int, default=None)
        if name == "pincap":
            command.add_argument("--only", choices=("all", "capacitance", "tables", "write"), default="all")
        else:
            command.add_argument("--report", default="reports/midpoints_tt_025C_1v80.md")
    arguments = parser.parse_args(argv)
    try:
        arguments.function(arguments)
    except (SalixError, LibertyError) as error:
        print(f"salix: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
