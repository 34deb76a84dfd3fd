import multiprocessing
import os
import platform
import resource
import signal
import time
from collections import Counter
from datetime import datetime, timezone
from importlib import metadata
from multiprocessing.connection import wait
from pathlib import Path

from salix.liberty import parser, writer
from salix.liberty.errors import LibertyError
from salix.liberty.tree import Attribute, Group

# a file this large (the ccsnoise files are 68 and 71 MB) takes about 650 MiB to prove, so one runs at a time
HEAVY_BYTES = 32e6


def label(item):
    if isinstance(item, Group):
        return f"{item.kind}({', '.join(value.text for value in item.args)})"
    return item.name


def place(item):
    values = item.args if isinstance(item, Group) else [item.value] if isinstance(item, Attribute) else item.values
    for value in values:
        if value.place():
            return value.place()
    return None


def first_difference(first, second):
    """None when the trees are equal as the tree classes define it, else where they first part."""
    stack = [(first, second, label(first))]
    while stack:
        one, other, trail = stack.pop()
        if type(one) is not type(other):
            return f"{trail}: {type(one).__name__} against {type(other).__name__}"
        if isinstance(one, Group):
            if one.kind != other.kind or one.args != other.args:
                return f"{trail}: group {label(one)} against {label(other)}"
            if len(one.items) != len(other.items):
                where = place(one.items[0]) if one.items else None
                near = f" (near {where})" if where else ""
                return f"{trail}: {len(one.items)} statements against {len(other.items)}{near}"
            for left, right in zip(reversed(one.items), reversed(other.items)):
                stack.append((left, right, f"{trail}/{label(left)}"))
        elif one.key() != other.key():
            where = place(one)
            return f"{trail}: {label(one)} differs" + (f" (first at {where})" if where else "")
    return None


def line_counts(text):
    plain = Counter(hash(line) for line in text.splitlines())
    squeezed = Counter(hash(b"".join(line.split())) for line in text.splitlines())
    return plain, squeezed


def differing_lines(source, written):
    """Lines of source with no twin in written, as text and apart from white space, counted as multisets."""
    kit, kit_squeezed = line_counts(Path(source).read_bytes())
    ours, ours_squeezed = line_counts(Path(written).read_bytes())
    return (sum(kit.values()), sum(ours.values()), sum((kit - ours).values()),
            sum((kit_squeezed - ours_squeezed).values()))


def prove(source, output):
    """Parse, write, parse again and compare one file; run in a worker process of its own."""
    result = {"file": str(source), "name": Path(source).name, "megabytes": Path(source).stat().st_size / 1e6}
    started = time.perf_counter()
    first = parser.parse_file(source)
    result["parse"] = time.perf_counter() - started

    started = time.perf_counter()
    writer.write_file(first, output)
    result["write"] = time.perf_counter() - started

    started = time.perf_counter()
    second = parser.parse_file(output)
    result["parse_again"] = time.perf_counter() - started

    difference = first_difference(first, second)
    result["result"] = "equal" if difference is None else f"differs: {difference}"
    del first, second

    counts = differing_lines(source, output)
    result.update(zip(("lines", "written_lines", "differing", "differing_squeezed"), counts))
    return result


def worker(source, output, connection):
    # the parent handles signals; a worker ends with the default action
    signal.signal(signal.SIGINT, signal.SIG_DFL)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    try:
        result = prove(source, output)
    except (LibertyError, OSError) as error:
        result = {"file": str(source), "name": Path(source).name, "result": f"failed: {error}"}
    except Exception as error:
        result = {"file": str(source), "name": Path(source).name, "result": f"failed: {type(error).__name__}: {error}"}
    result["peak_mib"] = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    connection.send(result)
    connection.close()


def check_inputs(paths, output_dir):
    names = Counter(Path(path).name for path in paths)
    twice = [name for name, count in names.items() if count > 1]
    if twice:
        raise LibertyError(f"{', '.join(twice)} given twice; each output is named after its input")
    for path in paths:
        if not Path(path).is_file():
            raise LibertyError(f"{path}: no such file")
    if Path(output_dir).exists() and not Path(output_dir).is_dir():
        raise LibertyError(f"{output_dir}: not a directory")


def run(paths, output_dir, jobs):
    """Round-trip every file with at most jobs workers and one heavy file in flight; results in input order."""
    if jobs < 1:
        raise LibertyError(f"{jobs} workers; give at least 1")
    check_inputs(paths, output_dir)
    output_dir = Path(output_dir)
    output_dir.mkdir(parents=True, exist_ok=True)

    # fork, so that each worker starts from this process as it stands, and its peak memory is its own
    context = multiprocessing.get_context("fork")
    heavy = {path for path in paths if Path(path).stat().st_size > HEAVY_BYTES}
    waiting = sorted(paths, key=lambda path: path not in heavy)
    running, results = {}, {}
    try:
        while waiting or running:
            heavy_running = any(path in heavy for path, _, _ in running.values())
            while len(running) < jobs:
                startable = [path for path in waiting if not (heavy_running and path in heavy)]
                if not startable:
                    break
                path = startable[0]
                waiting.remove(path)
                receiver, sender = context.Pipe(duplex=False)
                process = context.Process(target=worker, args=(path, output_dir / Path(path).name, sender),
                                          name=f"roundtrip {Path(path).name}")
                process.start()
                sender.close()
                running[process.sentinel] = (path, process, receiver)
                heavy_running = heavy_running or path in heavy

            for sentinel in wait(list(running)):
                path, process, receiver = running.pop(sentinel)
                process.join()
                try:
                    results[path] = receiver.recv()
                except EOFError:
                    results[path] = {"file": str(path), "name": Path(path).name,
                                     "result": f"failed: worker ended with exit code {process.exitcode} and no result"}
                receiver.close()
    finally:
        for path, process, receiver in running.values():
            process.kill()
            process.join()
    return [results[path] for path in paths]


def passed(results):
    return all(result["result"] == "equal" for result in results)


def figure(result, key, form):
    return form.format(result[key]) if key in result else "n/a"


def report(results, path, command, jobs, wall):
    cores = len(os.sched_getaffinity(0))
    when = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "# Round trip of the Liberty files",
        "",
        "Each file is parsed, written and parsed again, and the two trees are compared statement by statement "
        "(group names and arguments, attribute names, values with their quoting, and order, numbers by the float "
        "they denote). Every file runs in a worker process of its own, and its peak memory is that worker's "
        "maximum resident set size. Lines differing counts the lines of the input that have no identical line in "
        "the written file, matched as multisets, so it does not depend on where a line moved. It is a measure of "
        "layout and not a check.",
        "",
        f"This file was written by `salix lib roundtrip` on {when}, with {jobs} workers on {cores} cores "
        f"(Python {platform.python_version()}, lark {metadata.version('lark')}). Command:",
        "",
        "```",
        command,
        "```",
        "",
        "| File | Size (MB) | Parse (s) | Write (s) | Parse again (s) | Peak memory (MiB) | Result | Lines | "
        "Lines differing | Differing apart from white space |",
        "|---|---:|---:|---:|---:|---:|---|---:|---:|---:|",
    ]
    for result in results:
        lines.append(
            f"| {result['name']} | {figure(result, 'megabytes', '{:.1f}')} "
            f"| {figure(result, 'parse', '{:.1f}')} | {figure(result, 'write', '{:.1f}')} "
            f"| {figure(result, 'parse_again', '{:.1f}')} | {figure(result, 'peak_mib', '{:.0f}')} "
            f"| {result['result'].replace('|', '/')} | {figure(result, 'lines', '{}')} "
            f"| {figure(result, 'differing', '{}')} | {figure(result, 'differing_squeezed', '{}')} |"
        )
    equal = sum(result["result"] == "equal" for result in results)
    lines += ["", f"{equal} of {len(results)} files gave equal trees. The run took {wall:.0f} s of wall time.", ""]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp")
    temporary.write_text("\n".join(lines))
    os.replace(temporary, path)
    return path
