"""Netlist rules of the Alconvey cells and benches."""
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "cells"
LEAVES = ["ccii_follower", "ccii_output", "ccii_zmirror", "ccii_bias", "ccii_testsw", "ccii_mode",
          "ccii_pulldown"]
OWN = {"ccii_follower", "ccii_output", "ccii_zmirror", "ccii_bias", "ccii_testsw", "ccii_mode",
       "ccii_pulldown", "ccii_core", "alconvey"}
TOP_PORTS = "VDD VSS Y X Z IREF EN TM0 TM1 VTREF".split()


def cards(path):
    """SPICE cards with continuation lines joined and comments dropped."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def netlists():
    return [BUILT / f"{cell}.spice" for cell in LEAVES] + [
        ROOT / "cells" / "ccii_core.spice", ROOT / "cells" / "alconvey.spice"]


def test_every_leaf_is_built():
    for cell in LEAVES:
        path = BUILT / f"{cell}.spice"
        assert path.is_file(), f"{path} is missing: run make netlist"
        assert re.search(rf"^\.subckt {cell}\b", path.read_text(), re.M | re.I)


@pytest.mark.parametrize("path", netlists(), ids=lambda p: p.stem)
def test_mos_have_junction_areas(path):
    for card in cards(path):
        if re.search(r"sky130_fd_pr__[np]fet_", card):
            for key in ("ad", "as", "pd", "ps"):
                assert re.search(rf"\b{key}\s*=", card, re.I), f"{path.name}: no {key} in {card[:60]}"


@pytest.mark.parametrize("path", netlists(), ids=lambda p: p.stem)
def test_no_multiplier_on_own_subcircuits(path):
    for card in cards(path):
        words = card.split()
        if words[0][0] in "xX" and any(w.lower() in OWN for w in words):
            for word in words:
                match = re.fullmatch(r"m\s*=\s*(\S+)", word, re.I)
                assert not match or match.group(1) == "1", f"{path.name}: {card[:60]}"


def test_no_ideal_elements_in_cells():
    for path in netlists():
        for card in cards(path):
            first = card[0].lower()
            assert first not in "vieghbf", f"{path.name}: ideal element {card[:40]}"


def test_top_port_order():
    text = (ROOT / "cells" / "alconvey.spice").read_text()
    header = re.search(r"^\.subckt alconvey (.*)$", text, re.M).group(1).split()
    assert header == TOP_PORTS


@pytest.mark.parametrize("deck", sorted((ROOT / "benches").glob("*.sp")), ids=lambda p: p.stem)
def test_bench_deck_basics(deck):
    text = deck.read_text()
    assert not text.startswith(("*", ".")), "a deck starts with its title line"
    assert "num_threads=1" in text
    assert ".end" in text
