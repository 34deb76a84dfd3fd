import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import CASES

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "libs" / "salix_pincap_lib_tt_025C_1v80.lib"
LIBRARY_NAME = "salix_pincap_lib_tt_025C_1v80"
SCRIPT = CASES / "sta" / "sdf_findings.tcl"
TIMEOUT_S = 60
# write_sdf -digits 6 in ns rounds each delay to 1 fs
TOLERANCE_S = 1e-15
TWO_SENSE_PINS = ["mux/S", "parity/A", "parity/B", "parity/C"]
ONE_SENSE_PINS = ["buffer/A", "mux/A0", "mux/A1"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ARC = re.compile(rf"arc (\S+) (\S+) (combinational|tristate_enable|tristate_disable) (positive_unate|negative_unate) "
                 rf"(rise|fall) (rise|fall) ({NUMBER}) ([01])")


class SessionError(Exception):
    """A tool problem, kept apart from AssertionError so that it never passes for a strict xfail."""


@dataclass(frozen=True)
class Arc:
    start: str
    end: str
    role: str
    sense: str
    start_edge: str
    end_edge: str

    def __str__(self):
        return f"{self.start} {self.start_edge} to {self.end} {self.end_edge} ({self.sense})"


@dataclass(frozen=True)
class Timed:
    delay: float
    annotated: bool


@dataclass
class RoundTrip:
    written: dict
    back: dict
    sdf: str


# sessions

def read_session(session, output, status):
    lines = [line.rstrip() for line in output.splitlines() if line.strip()]
    warnings = [line for line in lines if re.match(r"Warning\b", line)]
    errors = [line for line in lines if re.match(r"Error\b", line)]
    if status != 0 or errors or warnings:
        first = (errors + warnings + lines[-1:] + ["no output"])[0]
        raise SessionError(f"sta {session} session: exit status {status}, {len(warnings)} warnings, "
                           f"{len(errors)} errors: {first}")

    expected = [f"library {LIBRARY_NAME}"]
    if not lines or lines[0] != expected[0]:
        raise SessionError(f"sta {session} session: {lines[:1] or 'no output'} before the library line")
    ending = ["wrote sdf", "done"] if session == "write" else ["done"]
    if lines[-len(ending):] != ending:
        raise SessionError(f"sta {session} session ends with {lines[-len(ending):]}, not {ending}")

    arcs = {}
    for line in lines[1:-len(ending)]:
        found = ARC.fullmatch(line)
        if found is None:
            raise SessionError(f"sta {session} session: cannot read '{line}'")
        arc = Arc(*found.groups()[:6])
        if arc in arcs:
            raise SessionError(f"sta {session} session: arc {arc} twice")
        arcs[arc] = Timed(float(found[7]), found[8] == "1")
    if not arcs:
        raise SessionError(f"sta {session} session: no timing arc")
    return arcs


def run_session(session, sdf):
    if shutil.which("sta") is None:
        raise SessionError("sta is not on PATH")
    if not LIBRARY.is_file():
        raise SessionError(f"Liberty file {LIBRARY} is missing")
    settings = {"SALIX_STA_SESSION": session, "SALIX_STA_LIBERTY": str(LIBRARY), "SALIX_STA_SDF": str(sdf)}
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                              env=dict(os.environ, **settings), capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SessionError(f"sta {session} session did not finish within {TIMEOUT_S} s") from None
    return read_session(session, done.stdout + done.stderr, done.returncode)


@pytest.fixture(scope="module")
def round_trip(tmp_path_factory):
    sdf = tmp_path_factory.mktemp("sdf_findings") / "sdf_findings.sdf"
    written = run_session("write", sdf)
    if not sdf.is_file():
        raise SessionError(f"write_sdf left no {sdf}")
    if any(timed.annotated for timed in written.values()):
        raise SessionError("the write session holds annotated arcs before any SDF was read")

    back = run_session("read", sdf)
    if sorted(back, key=str) != sorted(written, key=str):
        raise SessionError("the read session holds other timing arcs than the write session")
    return RoundTrip(written, back, sdf.read_text())


# arcs

def pins_by_senses(arcs):
    senses = {}
    for arc in arcs:
        if arc.role == "combinational":
            senses.setdefault((arc.start, arc.end), set()).add(arc.sense)
    two = sorted(start for (start, _), found in senses.items() if len(found) == 2)
    one = sorted(start for (start, _), found in senses.items() if len(found) == 1)
    if two != TWO_SENSE_PINS or one != ONE_SENSE_PINS:
        raise SessionError(f"OpenSTA gives two-sense pins {two} and one-sense pins {one}, not {TWO_SENSE_PINS} and "
                           f"{ONE_SENSE_PINS}")
    return two, one


def picoseconds(seconds):
    return f"{seconds * 1e12:.3f} ps"


def misread(round_trip, arcs):
    found = []
    for arc in sorted(arcs, key=str):
        timed, back = round_trip.written[arc], round_trip.back[arc]
        if not back.annotated:
            found.append(f"{arc}: {picoseconds(timed.delay)} written, not annotated")
        elif abs(back.delay - timed.delay) > TOLERANCE_S:
            found.append(f"{arc}: {picoseconds(timed.delay)} written, {picoseconds(back.delay)} read back")
    return found


# round trip

@pytest.mark.sta
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="OpenSTA 3.1.0: read_sdf skips the two-value IOPATH TE_B Z that write_sdf writes for "
                          "ebufn_4, so the three-state enable arc is left unannotated")
def test_the_three_state_enable_arc_is_annotated_from_the_sdf(round_trip):
    enable = [arc for arc in round_trip.written if arc.start == "buffer/TE_B" and arc.role == "tristate_enable"]
    if len(enable) != 2:
        raise SessionError(f"{len(enable)} three-state enable arcs from buffer/TE_B, not 2")
    written = re.findall(r"\(IOPATH TE_B Z [^\n]*?\)\)", round_trip.sdf) or ["no IOPATH TE_B Z"]

    missed = [arc for arc in enable if not round_trip.back[arc].annotated]
    assert not missed, (f"read_sdf leaves {'; '.join(misread(round_trip, missed))}; the SDF holds "
                        f"{' '.join(written)}")


@pytest.mark.sta
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="OpenSTA 3.1.0: write_sdf writes both senses of a two-sense pin as plain IOPATH entries, "
                          "and read_sdf applies the second entry to both senses")
def test_each_sense_of_a_two_sense_pin_reads_back_its_own_delay(round_trip):
    two, _ = pins_by_senses(round_trip.written)
    arcs = [arc for arc in round_trip.written if arc.role == "combinational" and arc.start in two]

    found = misread(round_trip, arcs)
    assert not found, "the SDF read back gives two-sense pins other delays:\n" + "\n".join(found)


@pytest.mark.sta
def test_the_other_arcs_read_back_within_a_femtosecond(round_trip):
    _, one = pins_by_senses(round_trip.written)
    arcs = [arc for arc in round_trip.written if arc.role == "combinational" and arc.start in one]
    assert len(arcs) == 6

    found = misread(round_trip, arcs)
    assert not found, "the SDF read back gives other delays:\n" + "\n".join(found)
