import argparse
import sys
import time

from .errors import SalixError
from .liberty.errors import LibertyError


def pincap(arguments):
    from .pincap.build import Build
    started = time.time()
    build = Build(arguments.corner, arguments.cells.split(","), arguments.build, arguments.jobs,
                  library=arguments.library)
    if arguments.refine:
        from .pincap.refine import refine
        command = " ".join(["salix"] + arguments.argv)
        worst, left_out = refine(build, arguments.report, command)
        missing = [f"{short} {name} ({share:.3f})" for short, tables in left_out.items() for name, share in tables.items()]
        print(f"wrote {arguments.report}; worst midpoint share {worst:.3f}; left out: {', '.join(missing) or 'none'}")
    if arguments.only != "write":
        kinds = ("capacitance", "tables") if arguments.only == "all" else (arguments.only,)
        build.measure(kinds)
    target = build.write()
    for label, counts in build.runner.by_label.items():
        print(f"{label}: {counts['processes']} ngspice processes, {counts['transients']} transients, "
              f"{counts['cached_runs']} runs from the cache")
    stats = build.runner.stats
    print(f"wrote {target}: {stats['processes']} ngspice processes, {stats['transients']} transients, "
          f"{stats['cached_runs']} runs from the cache, {time.time() - started:.0f} s")


def midpoints(arguments):
    from .pincap.build import Build
    from .pincap.midpoints import check
    build = Build(arguments.corner, arguments.cells.split(","), arguments.build, arguments.jobs)
    worst = check(build, arguments.report)
    print(f"wrote {arguments.report}; worst midpoint error share {worst:.3f}")


def classes(arguments):
    from .pincap.classes import ATTRIBUTES, by_kind, run, summary
    report, images, pins = run(arguments.corner, arguments.library, arguments.report, arguments.build)
    for kind, members in by_kind(pins).items():
        if not members:
            print(f"{kind}: no pins")
            continue
        ratios = []
        for attribute in ATTRIBUTES:
            found = summary([pin.ratio(attribute) for pin in members])
            ratios.append(f"{attribute} {found.median:.3f} ({found.least:.3f} to {found.greatest:.3f})")
        count = f"{len(members)} pin" + ("s" if len(members) > 1 else "")
        print(f"{kind}: {count}, median ratio " + ", ".join(ratios))
    print(f"wrote {report} and {len(images)} histograms under {images[0].parent}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="salix")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function in (("pincap", pincap), ("midpoints", midpoints)):
        command = commands.add_parser(name)
        command.set_defaults(function=function)
        command.add_argument("--corner", default="tt_025C_1v80")
        command.add_argument("--cells", default="mux2i_1,mux4_2,xnor3_1,fa_2,a311oi_1,ebufn_4")
        command.add_argument("--build", default="build")
        command.add_argument("--jobs", type=int, default=None)
        if name == "pincap":
            command.add_argument("--only", choices=("all", "capacitance", "tables", "write"), default="all")
            command.add_argument("--library", default="salix_pincap_lib")
            command.add_argument("--refine", action="store_true")
        command.add_argument("--report", default=None, help="default: reports/midpoints_CORNER.md")
    command = commands.add_parser("classes")
    command.set_defaults(function=classes)
    command.add_argument("--corner", default="tt_025C_1v80")
    command.add_argument("--library", default=None, help="default: build/lib/salix_pincap_lib_CORNER.lib")
    command.add_argument("--report", default=None, help="default: reports/capacitance_classes_CORNER.md")
    command.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)
    arguments.argv = list(argv if argv is not None else sys.argv[1:])
    report = "capacitance_classes" if arguments.command == "classes" else "midpoints"
    arguments.report = arguments.report or f"reports/{report}_{arguments.corner}.md"
    try:
        arguments.function(arguments)
    except (SalixError, LibertyError) as error:
        print(f"salix: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
