import re
from pathlib import Path

import pytest

import char

ROOT = Path(__file__).absolute().parents[1]
BUILD = ROOT / "build"
CELLS = ("foyertimer", "ft_iref", "ft_trim", "ft_ring", "ft_schmitt")
INSTANCE = re.compile(r"^(x\w+)\s.*\s(foyertimer|ft_iref|ft_trim|ft_ring|ft_schmitt)\s*$", re.I | re.M)


def nets(cell):
    """Every net of the cell's extraction, as the simulated netlist names it."""
    path = BUILD / "pex" / f"{cell}.spice"
    if not path.is_file():
        path = BUILD / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"no extraction of {cell}: run make layout extract first"
    text = path.read_text()
    body = text.split(f".subckt {cell} ", 1)[1].split(".ends", 1)[0]
    found = set(body.splitlines()[0].split())
    for line in body.splitlines()[1:]:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0].lower() in "xc":
            found.update(words[1:-1] if words[0][0].lower() == "x" else words[1:3])
    return found


def probed(deck_text):
    """(cell, net) for every inner net a deck sets or reads through an instance of a drawn cell."""
    instances = {name.lower(): cell for name, cell in INSTANCE.findall(deck_text)}
    found = set()
    for instance, net in re.findall(r"\b(x\w+)\.(\w+)", deck_text):
        if instance.lower() in instances and not net.startswith("m"):
            found.add((instances[instance.lower()], net))
    return found


DECKS = sorted((ROOT / "benches").glob("*.sp"))


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.stem)
def test_every_probed_net_keeps_its_name_in_the_extraction(deck):
    missing = [(cell, net) for cell, net in sorted(probed(deck.read_text())) if net not in nets(cell)]
    assert not missing, f"{deck.name} reaches nets that no extraction names: {missing}"


def test_char_start_state_and_probes_are_named_in_the_macro():
    names = nets("foyertimer")
    for net in char.START_STATE:
        assert char.node(net).split(".", 1)[1] in names
    for path in (char.LEAK_PATH, char.LEG_PATH):
        assert path["gate"] in names and path["channel"] <= names


def test_probe_finder_sees_a_renamed_net():
    deck = "xdut vdd 0 iref ft_iref\n.ic v(xdut.pd1)=1 v(xdut.nosuchnet)=0\nxrq a b c sky130_fd_pr__res_xhigh_po\n"
    assert probed(deck) == {("ft_iref", "pd1"), ("ft_iref", "nosuchnet")}
