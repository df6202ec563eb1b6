import re
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
BLOCKS = ("xiref", "xtrim", "xring", "xschmitt")


def elements(lines):
    return {tuple(line.lower().split()) for line in lines if re.match(r"^[xc]", line, re.I)}


def top_level(text=None):
    text = text or (ROOT / "spice" / "foyertimer.spice").read_text()
    body = text.split(".subckt foyertimer", 1)[1].split(".ends", 1)[0]
    return elements(body.splitlines()[1:])


def block_copy(text=None):
    """The power deck's copy of the four blocks, its ammetered supplies, trim pins and clock named as in the top level."""
    text = text or (ROOT / "benches" / "power.sp").read_text()
    renames = {"vddblocks": "vdd", "clkblocks": "clk", "0": "vss"}
    lines = []
    for line in text.splitlines():
        if not line.lower().startswith(BLOCKS):
            continue
        words = []
        for word in line.split():
            word = "vdd" if re.fullmatch(r"vdd_\w+", word) else renames.get(word, word)
            words.append(re.sub(r"^trimblocks(\d)$", r"trim\1", word))
        lines.append(" ".join(words))
    return elements(lines)


# The power deck builds the macro again from its blocks to put an ammeter in each vdd, so that
# copy must not drift from the top level that the macro is checked against.
def test_power_deck_blocks_are_connected_as_the_top_level():
    assert block_copy() == top_level()


def test_a_crossed_net_in_the_copy_is_seen():
    text = (ROOT / "benches" / "power.sp").read_text().replace("xring vdd_ring 0 ringin q0", "xring vdd_ring 0 iref q0")
    assert block_copy(text) != top_level()


def test_a_missing_block_is_seen():
    text = "\n".join(line for line in (ROOT / "benches" / "power.sp").read_text().splitlines()
                     if not line.startswith("xschmitt"))
    assert block_copy(text) != top_level()
