import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "scripts"))
import char  # noqa: E402
import search_cosim  # noqa: E402

DECKS = sorted((ROOT / "benches").rglob("*.sp")) + sorted((ROOT / "tests" / "cases").glob("*.sp"))
ANALYSES = {"op", "tran", "ac", "noise", "dc", "tf", "pz", "sens", "disto"}
UIC_ONLY = {"iref_start.sp", "iref_current.sp"}


class DeckError(Exception):
    pass


def statements(text):
    """Deck lines after the title, continuations joined and comments dropped, in lower case."""
    joined = []
    for raw in text.lower().splitlines()[1:]:
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise DeckError("a continuation line with nothing to continue")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def solves_operating_point(lines):
    """Whether any analysis of the deck starts from an operating point rather than from .ic alone."""
    analyses = [line.lstrip(".").split() for line in lines if line.lstrip(".").split()[0] in ANALYSES]
    if not analyses:
        raise DeckError("no analysis in the deck")
    return any(words[0] != "tran" or "uic" not in words for words in analyses)


def steps_sources_alone(lines):
    """Whether the last word on each setting leaves the operating point to source stepping alone."""
    settings = {}
    for line in lines:
        words = line.split()
        if words[0] in (".option", ".options"):
            for word in words[1:]:
                name, _, value = word.partition("=")
                settings[name] = value
        elif words[0] == "optran":
            return False    # the command overrides noopiter, gminsteps and srcsteps
    return settings.get("gminsteps") == "0" and "noopiter" in settings and settings.get("srcsteps", "1") != "0"


def deck_is_safe(text):
    lines = statements(text)
    return not solves_operating_point(lines) or steps_sources_alone(lines)


# THE PROJECT'S DECKS
@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_every_operating_point_comes_from_source_stepping(deck):
    assert deck_is_safe(deck.read_text()), f"{deck.name} solves an operating point by another way"


def test_reference_start_decks_solve_no_operating_point():
    alone = {deck.name for deck in DECKS if not solves_operating_point(statements(deck.read_text()))}
    assert UIC_ONLY <= alone


def char_bench(tmp_path):
    bench = char.Bench.__new__(char.Bench)
    bench.header, bench.netlist, bench.folder, bench.res = tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, "typ"
    bench.macro = "foyertimer"
    return bench


def test_char_decks_step_sources_alone(tmp_path):
    bench = char_bench(tmp_path)
    period = bench.period_deck("period", 28, 1.8, 27, 400, 0.025)
    leak = bench.leak_deck("leak", 28, 1.98, 70, ["@m.xdut.x1.msky130_fd_pr__pfet_01v8[id]"])
    assert deck_is_safe(period) and solves_operating_point(statements(period))
    assert deck_is_safe(leak) and solves_operating_point(statements(leak))


def test_search_deck_steps_sources_alone(tmp_path):
    text = search_cosim.deck(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "s.vvp", 1.8, 27, 0.99507, 20000)
    assert deck_is_safe(text) and solves_operating_point(statements(text))


# KNOWN CASES
BODY = """title
vsup vdd 0 1.8
xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 clk foyertimer
{options}
.control
{analysis}
.endc
.end
"""
SAFE = ".options gminsteps=0 noopiter"


@pytest.mark.parametrize("options, analysis, safe", [
    (SAFE, "tran 20n 850u 0 0.1u", True),
    ("", "tran 20n 850u 0 0.1u", False),
    (".options gminsteps=0", "tran 20n 850u 0 0.1u", False),
    (".options noopiter", "op", False),
    (SAFE + "\n.options gminsteps=1", "op", False),
    (SAFE + " srcsteps=0", "op", False),
    (SAFE, "optran 0 0 1 100n 10u 0\ntran 20n 850u", False),
    (".options gminsteps=0\n+ noopiter", "noise v(clk) vsup dec 10 1 1meg", True),
    ("", "tran 0.5u 2m 0 2u uic", True),
    ("", "tran 0.5u 2m 0 2u uic\nop", False),
])
def test_known_decks(options, analysis, safe):
    assert deck_is_safe(BODY.format(options=options, analysis=analysis)) == safe


@pytest.mark.parametrize("text", ["", "title only\n", "title\nvsup vdd 0 1.8\n.end\n", "title\n+ noopiter\nop\n"])
def test_garbled_deck_fails(text):
    with pytest.raises(DeckError):
        deck_is_safe(text)
