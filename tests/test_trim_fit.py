import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parents[1]
SOURCES = [ROOT / "model" / "ft_trim_fit.sv", ROOT / "model" / "ft_trim_fit_run.sv"]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "scripts"))
import char  # noqa: E402


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    path = tmp_path_factory.mktemp("fit") / "ft_trim_fit.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), *map(str, SOURCES)], check=True)
    return path


def ratio(code):
    return 0.70 + 0.01 * code


def periods(t0, k, *codes):
    return [t0 + k / ratio(code) for code in codes]


def fit(program, tmp_path, code_a, period_a, code_b, period_b):
    return char.run_fit(program, code_a, period_a, code_b, period_b, tmp_path)


def run_raw(program, *arguments):
    return subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)


# FIT AND CODE
def test_known_law_gives_back_t0_k_and_the_code(program, tmp_path):
    # K chosen so that 125 us falls exactly on code 28 (r = 0.98)
    t0, k = 2.0, 123.0 * 0.98
    period_0, period_63 = periods(t0, k, 0, 63)
    result = fit(program, tmp_path, 0, period_0, 63, period_63)
    assert result["t0_us"] == pytest.approx(t0, rel=1e-7)
    assert result["k_us"] == pytest.approx(k, rel=1e-7)
    assert result["code"] == 28
    assert (result["refit_low"], result["refit_high"]) == (24, 32)


def test_code_rounds_to_the_nearest(program, tmp_path):
    # 125 us at r = 0.9940 is code 29.4, and at 0.9960 code 29.6
    for best_ratio, code in ((0.9940, 29), (0.9960, 30)):
        k = 120.0 * best_ratio
        result = fit(program, tmp_path, 10, *periods(5.0, k, 10), 50, *periods(5.0, k, 50))
        assert result["code"] == code


def test_swapped_pair_gives_the_same_fit(program, tmp_path):
    period_a, period_b = periods(1.5, 118.0, 24, 32)
    forward = fit(program, tmp_path, 24, period_a, 32, period_b)
    backward = fit(program, tmp_path, 32, period_b, 24, period_a)
    assert backward["t0_us"] == pytest.approx(forward["t0_us"], rel=1e-9)
    assert backward["k_us"] == pytest.approx(forward["k_us"], rel=1e-9)
    assert backward["code"] == forward["code"]


@pytest.mark.parametrize("k, code, refit", [(125.0 * 0.60, 0, (0, 8)), (125.0 * 1.50, 63, (55, 63))])
def test_code_clamps_at_both_ends(program, tmp_path, k, code, refit):
    result = fit(program, tmp_path, 0, *periods(0.0, k, 0), 63, *periods(0.0, k, 63))
    assert result["code"] == code
    assert (result["refit_low"], result["refit_high"]) == refit


# The refit pair stays eight codes apart and inside the range. A fit whose code lies within four
# codes of either end takes the first or the last eight codes.
@pytest.mark.parametrize("code, refit", [(0, (0, 8)), (1, (0, 8)), (2, (0, 8)), (3, (0, 8)), (4, (0, 8)),
                                         (5, (1, 9)), (58, (54, 62)), (59, (55, 63)), (60, (55, 63)),
                                         (61, (55, 63)), (62, (55, 63)), (63, (55, 63))])
@pytest.mark.parametrize("target_us", [125.0, 1e3 / 32.768])
def test_refit_pair_near_the_ends(program, tmp_path, code, refit, target_us):
    # the target falls a fifth of a code above the code, and the fit rounds to it
    t0 = 0.05 * target_us
    k = (target_us - t0) * ratio(code + 0.2)
    result = char.run_fit(program, 0, *periods(t0, k, 0), 63, *periods(t0, k, 63), tmp_path, target_us)
    assert result["code"] == code
    assert (result["refit_low"], result["refit_high"]) == refit


def test_target_sets_the_code(program, tmp_path):
    # at r = 0.98 the law gives 125 us, and at r = 1.26 its period times 30.5176 / 125
    t0, k = 2.0, 123.0 * 0.98
    laws = periods(t0, k, 0, 63)
    assert char.run_fit(program, 0, laws[0], 63, laws[1], tmp_path)["code"] == 28
    assert char.run_fit(program, 0, laws[0], 63, laws[1], tmp_path, 125.0)["code"] == 28
    assert char.run_fit(program, 0, laws[0], 63, laws[1], tmp_path, t0 + k / 1.26)["code"] == 56
    variant = [period * 30.517578125 / 125.0 for period in laws]
    assert char.run_fit(program, 0, variant[0], 63, variant[1], tmp_path, 30.517578125)["code"] == 28


def test_target_below_t0_takes_the_fastest_code(program, tmp_path):
    result = fit(program, tmp_path, 0, *periods(130.0, 20.0, 0), 63, *periods(130.0, 20.0, 63))
    assert result["code"] == 63


# GARBLED AND MISSING INPUT
GOOD = {"code_a": "0", "period_a_us": "170.0", "code_b": "63", "period_b_us": "95.0"}


@pytest.mark.parametrize("name, value", [("period_a_us", "abc"), ("period_a_us", "12x"), ("period_a_us", "nan"),
                                         ("period_b_us", "-3"), ("code_b", "64"), ("code_b", "6.5"),
                                         ("code_b", "0"), ("period_a_us", "10.0"), ("target_us", "30.5x"),
                                         ("target_us", "-30.5")])
def test_garbled_input_fails_the_icarus_run(program, name, value):
    arguments = [f"+{key}={value if key == name else text}" for key, text in (GOOD | {name: value}).items()]
    done = run_raw(program, *arguments)
    assert done.returncode != 0
    assert "code =" not in done.stdout


@pytest.mark.parametrize("name", list(GOOD))
def test_missing_input_fails_the_icarus_run(program, name):
    done = run_raw(program, *[f"+{key}={text}" for key, text in GOOD.items() if key != name])
    assert done.returncode != 0
    assert f"missing +{name}" in done.stdout + done.stderr


def test_good_input_runs(program):
    done = run_raw(program, *[f"+{key}={text}" for key, text in GOOD.items()])
    assert done.returncode == 0
    assert "code = " in done.stdout


@pytest.mark.parametrize("period_a", [float("nan"), float("inf"), -1.0])
def test_garbled_input_fails_the_command(program, tmp_path, period_a):
    with pytest.raises(char.CharError, match="trim fit failed"):
        fit(program, tmp_path, 0, period_a, 63, 95.0)
