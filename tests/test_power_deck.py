import re
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]


def elements(lines):
    return {tuple(line.lower().split()) for line in lines if re.match(r"^[xc]", line, re.I)}


def top_level():
    text = (ROOT / "spice" / "foyertimer.spice").read_text()
    body = text.split(".subckt foyertimer", 1)[1].split(".ends", 1)[0]
    return elements(body.splitlines()[1:])


def power_deck():
    """The power deck's blocks and wire loads, with each ammetered supply and ground named as in the top level."""
    lines = []
    for line in (ROOT / "benches" / "power.sp").read_text().splitlines():
        words = ["vdd" if re.fullmatch(r"vdd_\w+", word) else "vss" if word == "0" else word for word in line.split()]
        lines.append(" ".join(words))
    return elements(line for line in lines if not line.startswith("xload"))


# The power deck places the blocks itself to put an ammeter in each vdd, so it must not drift from
# the top level that every other bench simulates.
def test_power_deck_places_the_top_level():
    assert power_deck() == top_level()


def test_a_changed_wire_load_is_seen():
    changed = {tuple(word.replace("30f", "31f") for word in line) for line in top_level()}
    assert power_deck() != changed
