from pathlib import Path

import pytest

from salix.pincap.cells import Cell, Output
from salix.pincap.corner import Corner
from salix.liberty.function import Function
from salix.spice.runner import Runner

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def corner():
    twenty, eighty, half = {"rise": 0.2, "fall": 0.2}, {"rise": 0.8, "fall": 0.8}, {"rise": 0.5, "fall": 0.5}
    return Corner("tt_025C_1v80", "tt", 1.8, 25.0, 1e-9, 1e-12, twenty, eighty, half, half, 1.0)


@pytest.fixture
def inverter_cell():
    def make(name):
        return Cell(name, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A"], [Output("Y", Function("!A"))])
    return make


@pytest.fixture
def three_state_cell():
    return Cell("tri", ["A", "EN_B", "VGND", "VNB", "VPB", "VPWR", "Z"], ["A", "EN_B"],
                [Output("Z", Function("A"), Function("EN_B"))])


class DeckReached(Exception):
    pass


@pytest.fixture
def decks(monkeypatch):
    """Deck names that a test reaches; the first run stops the test instead of starting ngspice."""
    reached = []

    def stop(runner, deck):
        reached.append(deck.name)
        raise DeckReached

    monkeypatch.setattr(Runner, "run", stop)
    return reached
