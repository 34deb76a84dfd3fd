import argparse
import os
import sys
import time

from .errors import SalixError
from .liberty.errors import LibertyError
from .pincap.build import DEFAULT_CELLS, DEFAULT_LIBRARY, NETLISTS
from .spice.runner import Stopped, restore_signals, stop_on_signals


def pincap(arguments):
    from .pincap.build import Build
    started = time.time()
    build = Build(arguments.corner, arguments.cells.split(","), arguments.build, arguments.jobs,
                  library=arguments.library, netlist=arguments.netlist)
    build.check_target(arguments.replace)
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
    build = Build(arguments.corner, arguments.cells.split(","), arguments.build, arguments.jobs,
                  netlist=arguments.netlist)
    worst = check(build, arguments.report)
    print(f"wrote {arguments.report}; worst midpoint error share {worst:.3f}")


def histories(arguments):
    from .pincap.build import Build
    from .pincap.histories import check
    build = Build(arguments.corner, arguments.cells.split(","), arguments.build, arguments.jobs,
                  netlist=arguments.netlist)
    command = " ".join(["salix"] + arguments.argv)
    worst = check(build, arguments.report, command)
    print(f"wrote {arguments.report}; worst share between the histories {worst:.3f}")


def classes(arguments):
    from .pincap.classes import ATTRIBUTES, NETLISTS, by_class, far_classes, run, summary, verdict
    report, images, pins = run(arguments.corner, arguments.cells.split(","), arguments.build, arguments.jobs,
                               arguments.report)
    for pin_class, members in by_class(pins).items():
        if not members:
            print(f"{pin_class}: no pins")
            continue
        count = f"{len(members)} pin" + ("s" if len(members) > 1 else "")
        for netlist in NETLISTS:
            ratios = []
            for attribute in ATTRIBUTES:
                found = summary([pin.ratio(netlist, attribute) for pin in members])
                ratios.append(f"{attribute} {found.median:.3f} ({found.least:.3f} to {found.greatest:.3f})")
            print(f"{pin_class}: {count}, {netlist}, median ratio " + ", ".join(ratios))
    print(verdict(pins))
    print(far_classes(pins))
    print(f"wrote {report} and {len(images)} histograms under {images[0].parent}")


def charlib(arguments):
    from .pincap.charlib import run
    report, rows, outcomes = run(arguments.corner, arguments.cells.split(","), arguments.build, arguments.jobs,
                                 arguments.report, arguments.charlib)
    for short, outcome in outcomes.items():
        if outcome["error"] is not None:
            print(f"{short}: CharLib failed: {outcome['error']}")
            continue
        pins = [f"{row.pin} {row.charlib_f / 1e-15:.3f} fF ({row.ratio('salix'):.3f} of Salix)"
                for row in rows if row.short == short and row.charlib_f is not None]
        print(f"{short}: " + ", ".join(pins))
    print(f"wrote {report}")


def paths(arguments):
    from .paths import PathError, run
    command = " ".join(["salix"] + arguments.argv)
    rows, worst, misses, written, stats, seconds = run(arguments.corner, arguments.build, arguments.jobs,
                                                       library=arguments.library, report=arguments.report,
                                                       command=command, progress=sys.stderr)
    for row in rows:
        print(f"{row.name} {row.edge}: OpenSTA {row.sta * 1e12:.1f} ps, ngspice {row.ngspice * 1e12:.1f} ps, "
              f"{row.error * 100:+.1f}%")
    print(f"wrote {written}: {stats['transients']} transients, {stats['cached_runs']} runs from the cache, "
          f"{seconds:.0f} s")
    if misses:
        raise PathError("timed paths beyond 10% of ngspice: " +
                        ", ".join(f"{row.name} {row.edge} {row.error * 100:+.1f}%" for row in misses))
    print(f"paths: PASS, worst {worst.name} {worst.edge} {worst.error * 100:+.1f}%")


def passgate_fit(arguments):
    from .passgate.fit import run
    command = " ".join(["salix"] + arguments.argv)
    data, target, written, context = run(arguments.corner, arguments.build, arguments.jobs, arguments.report, command)
    for name, entry in data["devices"].items():
        for width, fit in entry["widths"].items():
            line, general = fit["line"], fit["general"]["residuals"]
            worst = max(region["residuals"]["rms"] for region in fit["regions"])
            print(f"{name} W {width} um: V_TO {line['v_to']:.4f} V, d1 {line['d1']:.4f}, d2 {line['d2']:.4f} V, "
                  f"worst region rms {worst * 100:.1f}%, general rms {general['rms'] * 100:.1f}%")
    print(f"wrote {target} and {written}: {context['runs']} runs, {context['cached']} from the cache, "
          f"{context['seconds']:.0f} s")


def passgate_validate(arguments):
    from .passgate.validate import ValidationFailed, run
    command = " ".join(["salix"] + arguments.argv)
    try:
        print(run(arguments.corner, arguments.build, arguments.jobs, arguments.report, command))
    except ValidationFailed as failure:
        print("\n".join(failure.lines))
        raise


def lib_roundtrip(arguments):
    from .liberty.roundtrip import passed, report, run
    started = time.time()
    results = run(arguments.files, arguments.output_dir, arguments.jobs)
    command = " ".join(["salix"] + arguments.argv)
    root = os.environ.get("PDK_ROOT")
    if root:
        command = command.replace(root.rstrip("/") + "/", "$PDK_ROOT/")
    written = report(results, arguments.report, command, arguments.jobs, time.time() - started)
    for result in results:
        print(f"{result['name']}: {result['result']}")
    if not passed(results):
        failed = sum(result["result"] != "equal" for result in results)
        raise LibertyError(f"{failed} of {len(results)} files did not round-trip; see {written}")
    print(f"wrote {written}; {len(results)} files round-trip to equal trees")


def read_library(path):
    from .liberty.parser import parse_file
    return parse_file(path), str(path)


def write_library(library, path):
    from .liberty.writer import write_file
    write_file(library, path)
    print(f"wrote {path}")


def lib_edit(arguments):
    from .liberty.edit import edit
    if not arguments.operations:
        raise LibertyError("give at least one --set, --add, --rename or --delete")
    library, source = read_library(arguments.input)
    for operation, text, count in edit(library, source, arguments.operations):
        print(f"{operation} {text}: {count} statement" + ("s" if count != 1 else ""))
    write_library(library, arguments.output)


def lib_subset(arguments):
    from .liberty.subset import subset
    names = [name.strip() for name in arguments.cells.split(",") if name.strip()]
    if not names:
        raise LibertyError("--cells names no cell")
    library, source = read_library(arguments.input)
    write_library(subset(library, source, names), arguments.output)


def lib_merge(arguments):
    from .liberty.merge import merge
    first, first_source = read_library(arguments.first)
    second, second_source = read_library(arguments.second)
    write_library(merge(first, first_source, second, second_source, arguments.replace), arguments.output)


def lib_scale(arguments):
    from .liberty.scale import scale
    library, source = read_library(arguments.input)
    write_library(scale(library, source, arguments.time, arguments.capacitance, arguments.keep), arguments.output)


def lib_lookup(arguments):
    from .liberty.lookup import arc_lookup
    library, source = read_library(arguments.input)
    value = arc_lookup(library, source, arguments.cell, arguments.pin, arguments.related_pin, arguments.table,
                       arguments.slew, arguments.load, arguments.timing_type, arguments.sense, arguments.when)
    print(repr(value))


def number(text):
    from .liberty.tree import read_number
    try:
        return read_number(text)
    except LibertyError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None


class Operation(argparse.Action):
    """Keeps --set, --add, --rename and --delete in the order given."""

    def __call__(self, parser, namespace, values, option_string=None):
        operations = getattr(namespace, "operations", None) or []
        operations.append((self.dest, values))
        namespace.operations = operations


def lib_options(commands):
    command = commands.add_parser("lib", help="round-trip, edit, subset, merge, scale and look up Liberty files")
    operations = command.add_subparsers(dest="operation", required=True)

    command = operations.add_parser("roundtrip", help="parse, write, parse again and compare each file")
    command.set_defaults(function=lib_roundtrip)
    command.add_argument("files", nargs="+", metavar="FILE")
    command.add_argument("--output-dir", required=True, help="folder for the written files, one per input")
    command.add_argument("--jobs", type=workers, default=min(4, len(os.sched_getaffinity(0))),
                         help="worker processes at once, at least 1 (default: %(default)s)")
    command.add_argument("--report", default="reports/roundtrip.md", help="default: %(default)s")

    command = operations.add_parser("edit", help="set, add, rename or delete statements by path")
    command.set_defaults(function=lib_edit, operations=[])
    command.add_argument("input", metavar="IN")
    command.add_argument("--output", required=True, metavar="OUT")
    command.add_argument("--set", dest="set", action=Operation, metavar="PATH=VALUE")
    command.add_argument("--add", dest="add", action=Operation, metavar="PATH=VALUE")
    command.add_argument("--rename", dest="rename", action=Operation, metavar="PATH=NEWNAME")
    command.add_argument("--delete", dest="delete", action=Operation, metavar="PATH")

    command = operations.add_parser("subset", help="keep the named cells with the templates they use")
    command.set_defaults(function=lib_subset)
    command.add_argument("input", metavar="IN")
    command.add_argument("--cells", required=True, help="full cell names, comma-separated")
    command.add_argument("--output", required=True, metavar="OUT")

    command = operations.add_parser("merge", help="add the cells of library B to library A")
    command.set_defaults(function=lib_merge)
    command.add_argument("first", metavar="A")
    command.add_argument("second", metavar="B")
    command.add_argument("--output", required=True, metavar="OUT")
    command.add_argument("--replace", action="store_true", help="take B's cell where both libraries hold it")

    command = operations.add_parser("scale", help="convert to other time and capacitance units")
    command.set_defaults(function=lib_scale)
    command.add_argument("input", metavar="IN")
    command.add_argument("--time", required=True, help="new time unit, such as 1ps")
    command.add_argument("--capacitance", required=True, help="new capacitance unit, such as 1fF")
    command.add_argument("--keep", action="append", default=[], metavar="ATTRIBUTE",
                         help="copy this attribute as it is, for an attribute whose value carries no unit "
                              "(may be repeated)")
    command.add_argument("--output", required=True, metavar="OUT")

    command = operations.add_parser("lookup", help="value of one table of one arc at a slew and a load")
    command.set_defaults(function=lib_lookup)
    command.add_argument("input", metavar="IN")
    command.add_argument("--cell", required=True)
    command.add_argument("--pin", required=True, help="the arc's output or constrained pin")
    command.add_argument("--related-pin", required=True)
    command.add_argument("--table", required=True, help="cell_rise, rise_transition, rise_power and so on")
    command.add_argument("--slew", type=number, required=True, help="in the library's time unit")
    command.add_argument("--load", type=number, required=True, help="in the library's capacitance unit")
    command.add_argument("--timing-type", default=None)
    command.add_argument("--sense", default=None, help="timing_sense of the arc")
    command.add_argument("--when", default=None, help="the arc's when condition, as the library writes it")


def extract(arguments):
    from .extract import extract as run
    cells = [name.strip() for name in arguments.cells.split(",") if name.strip()]
    if not cells:
        raise SalixError("--cells names no cell")

    def done(result):
        print(f"wrote {result.path}: {result.transistors} transistors, {result.capacitors} capacitors "
              f"({result.capacitance:.2f} fF), {result.seconds:.1f} s")
    run(cells, arguments.build, arguments.jobs, done=done)


def extract_options(commands):
    command = commands.add_parser("extract", help="extract the cells from the kit layouts with Magic, C only")
    command.set_defaults(function=extract)
    command.add_argument("--cells", default=",".join(DEFAULT_CELLS),
                         help="short cell names, comma-separated (default: the six cells of the library)")
    command.add_argument("--build", default="build", help="build folder (default: %(default)s)")
    command.add_argument("--jobs", type=workers, default=len(os.sched_getaffinity(0)),
                         help="Magic processes at once, at least 1 (default: %(default)s)")


def jobs(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a count") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} ngspice processes; give at least 1")
    return value


def workers(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a count") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} worker processes; give at least 1")
    return value


def run_options(command):
    command.add_argument("--corner", default="tt_025C_1v80", help="kit corner, as the kit names it (default: %(default)s)")
    command.add_argument("--build", default="build", help="build folder (default: %(default)s)")
    command.add_argument("--jobs", type=jobs, default=None,
                         help="ngspice processes at once, at least 1 (default: one per core)")


def cell_options(command, netlist=True):
    run_options(command)
    command.add_argument("--cells", default=",".join(DEFAULT_CELLS),
                         help="short cell names, comma-separated (default: the six cells of the library)")
    if netlist:
        command.add_argument("--netlist", choices=NETLISTS, default="extracted",
                             help="Magic's C-only extraction from salix extract, or the kit's SPICE (default: %(default)s)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="salix")
    commands = parser.add_subparsers(dest="command", required=True)

    command = pincap_parser = commands.add_parser("pincap", help="measure the cells and write their library")
    command.set_defaults(function=pincap)
    cell_options(command)
    command.add_argument("--only", choices=("all", "capacitance", "tables", "write"), default="all",
                         help="measure one part and take the other from the build folder, or only write the library "
                              "(default: %(default)s)")
    command.add_argument("--library", default=None,
                         help=f"library name, written to BUILD/lib/LIBRARY_CORNER.lib (default: {DEFAULT_LIBRARY}); "
                              f"required with --cells other than the six")
    command.add_argument("--replace", action="store_true",
                         help="write over a library that holds other cells")
    command.add_argument("--refine", action="store_true",
                         help="check every interval midpoint against ngspice first, add index points where one "
                              "misses, and rewrite the grid file and the midpoint report")
    command.add_argument("--report", default=None, help="midpoint report of --refine (default: reports/midpoints_CORNER.md)")

    command = commands.add_parser("midpoints", help="check the built tables at every interval midpoint")
    command.set_defaults(function=midpoints)
    cell_options(command)
    command.add_argument("--report", default=None, help="default: reports/midpoints_CORNER.md")

    command = commands.add_parser("histories", help="compare the tables' runs from the operating point and after "
                                                    "a prior opposite edge, at the screening points")
    command.set_defaults(function=histories)
    cell_options(command)
    command.add_argument("--report", default=None, help="default: reports/table_histories_CORNER.md")

    command = commands.add_parser("classes", help="measure pin capacitance on plain and extracted netlists and "
                                                  "compare both with the kit per pin class")
    command.set_defaults(function=classes)
    cell_options(command, netlist=False)
    command.add_argument("--report", default=None, help="default: reports/capacitance_classes_CORNER.md")

    command = commands.add_parser("charlib", help="compare CharLib's input capacitance from make charlib with "
                                                  "Salix's on the kit's SPICE and with the kit's values")
    command.set_defaults(function=charlib)
    cell_options(command, netlist=False)
    command.add_argument("--charlib", default=None, help="CharLib's run folder (default: BUILD/charlib)")
    command.add_argument("--report", default=None, help="default: reports/charlib_CORNER.md")

    command = commands.add_parser("paths", help="time the paths of sta/designs/paths.toml in OpenSTA and ngspice, "
                                                "and fail where they differ by more than 10%%")
    command.set_defaults(function=paths)
    run_options(command)
    command.add_argument("--library", default=None,
                         help="Liberty file to time (default: BUILD/lib/salix_pincap_lib_CORNER.lib)")
    command.add_argument("--report", default=None, help="default: reports/timed_paths_CORNER.md")

    command = commands.add_parser("passgate", help="the pass-transistor model")
    operations = command.add_subparsers(dest="operation", required=True)
    command = operations.add_parser("fit", help="sweep the switch devices in ngspice and fit their alpha-power laws "
                                                "and threshold lines")
    command.set_defaults(function=passgate_fit)
    run_options(command)
    command.add_argument("--report", default=None, help="default: reports/passgate_fits_CORNER.md")
    command = operations.add_parser("validate", help="run the waveform model's variants against ngspice on the "
                                                     "unseen points, and fail where a class of the gated variant "
                                                     "misses without a pending row")
    command.set_defaults(function=passgate_validate)
    run_options(command)
    command.add_argument("--report", default=None, help="default: reports/passgate_validation_CORNER.md")

    lib_options(commands)
    extract_options(commands)

    arguments = parser.parse_args(argv)
    arguments.argv = list(argv if argv is not None else sys.argv[1:])
    if arguments.command in ("lib", "extract", "charlib"):
        return guarded(arguments.function, arguments)
    if arguments.command == "pincap":
        if arguments.library is None and sorted(arguments.cells.split(",")) != sorted(DEFAULT_CELLS):
            pincap_parser.error("--cells other than the six cells of the library needs --library, "
                                "so that the six-cell library is not written over")
        arguments.library = arguments.library or DEFAULT_LIBRARY
    report = {"classes": "capacitance_classes", "histories": "table_histories", "paths": "timed_paths",
              "passgate": f"passgate_{'fits' if getattr(arguments, 'operation', None) == 'fit' else 'validation'}"
              }.get(arguments.command, "midpoints")
    arguments.report = arguments.report or f"reports/{report}_{arguments.corner}.md"

    return guarded(arguments.function, arguments)


def guarded(function, *arguments):
    """Run a command with one line for an error or a stop, and its exit status."""
    previous = stop_on_signals()
    try:
        function(*arguments)
    except (SalixError, LibertyError) as error:
        print(f"salix: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"salix: {where}{error.strerror or error}", file=sys.stderr)
        return 1
    except Stopped as stopped:
        print(f"salix: stopped by {stopped}; finished runs stay in the cache", file=sys.stderr)
        return stopped.status
    except KeyboardInterrupt:
        print("salix: interrupted; finished runs stay in the cache", file=sys.stderr)
        return 130
    finally:
        restore_signals(previous)
    return 0


if __name__ == "__main__":
    sys.exit(main())
