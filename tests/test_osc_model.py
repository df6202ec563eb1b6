import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "scripts"))
import char  # noqa: E402
import char_measure as measure  # noqa: E402

T0, K = 10.0, 113.0
LAW = {"code_low": 20, "code_high": 28, "supply_per_v": -0.02, "cold_per_k": -1e-3, "hot_per_k": 2e-3}


def ratio(code):
    return 0.70 + 0.01 * code


def law_us(code, vdd=1.8, temp=27.0):
    slope = LAW["cold_per_k"] if temp < 27 else LAW["hot_per_k"]
    return (T0 + K / ratio(code)) * (1 + LAW["supply_per_v"] * (vdd - 1.8)) * (1 + slope * (temp - 27))


def parameters(**changes):
    values = dict(LAW, period_low_us=law_us(LAW["code_low"]), period_high_us=law_us(LAW["code_high"]))
    return values | changes


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return char.compile_program(tmp_path_factory.mktemp("model") / "ft_osc_model.vvp", "ft_osc_model_run",
                                char.MODEL_SOURCES)


def run_raw(program, *arguments):
    return subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True, timeout=60)


# PERIOD LAW
@pytest.mark.parametrize("code, vdd, temp", [(24, 1.8, 27), (0, 1.8, 27), (63, 1.8, 27), (24, 1.62, 0),
                                             (24, 1.98, 70), (24, 1.98, 0), (5, 1.62, 70)])
def test_timed_period_follows_the_law(program, tmp_path, code, vdd, temp):
    period, _ = char.run_model(program, parameters(), code, vdd, temp, tmp_path)
    assert period == pytest.approx(law_us(code, vdd, temp), rel=1e-6)


def test_cold_and_hot_slopes_are_not_swapped(program, tmp_path):
    cold, _ = char.run_model(program, parameters(), 24, 1.8, 0, tmp_path)
    hot, _ = char.run_model(program, parameters(), 24, 1.8, 70, tmp_path)
    nominal = law_us(24)
    assert cold == pytest.approx(nominal * (1 + 27e-3), rel=1e-6)
    assert hot == pytest.approx(nominal * (1 + 86e-3), rel=1e-6)


def test_code_is_the_fit_code(program, tmp_path):
    # 125 us = 10 + 113 / r at r = 0.98261, code 28.26
    _, code = char.run_model(program, parameters(), 24, 1.8, 27, tmp_path)
    assert code == 28


def test_defaults_run_without_plusargs(program):
    done = run_raw(program, "+vdd=1.8", "+temp=27", "+trim=28")
    assert done.returncode == 0
    assert "code = 28" in done.stdout
    period = float(done.stdout.split("period_us = ")[1].split()[0])
    assert period == pytest.approx(124.72, rel=1e-3)


# Without its own periods, the model at another target scales the 8 kHz defaults to it.
def test_defaults_at_the_variant_target(program):
    # foyertimer_32k's own characterisation: char's model gave 30.5257 us at code 28, 1.8 V, 27 C
    done = run_raw(program, "+vdd=1.8", "+temp=27", "+trim=28", "+target_us=30.517578125")
    assert done.returncode == 0
    assert "code = 28" in done.stdout
    period = float(done.stdout.split("period_us = ")[1].split()[0])
    assert period == pytest.approx(30.5257, rel=1e-4)


def test_defaults_scale_to_another_target(program):
    done = run_raw(program, "+vdd=1.8", "+temp=27", "+trim=28", "+target_us=62.5")
    assert done.returncode == 0
    assert "code = 28" in done.stdout
    period = float(done.stdout.split("period_us = ")[1].split()[0])
    assert period == pytest.approx(124.72 * 0.5, rel=1e-3)


@pytest.mark.parametrize("target_us, code", [(125.0, 28), (1e3 / 32.768, 28), (10 + 113 / 1.10, 40), (10 + 113 / 0.80, 10)])
def test_code_follows_the_target(program, tmp_path, target_us, code):
    # 10 + 113 / r: r = 1.10 is code 40, r = 0.80 code 10; at the variant's target its periods are scaled
    scale = target_us / 125.0 if target_us < 100 else 1.0
    values = parameters(target_us=target_us, period_low_us=law_us(LAW["code_low"]) * scale,
                        period_high_us=law_us(LAW["code_high"]) * scale)
    period, found = char.run_model(program, values, 24, 1.8, 27, tmp_path)
    assert found == code
    assert period == pytest.approx(law_us(24) * scale, rel=1e-6)


# GARBLED AND MISSING INPUT
@pytest.mark.parametrize("name, value", [("supply_per_v", "abc"), ("period_low_us", "12x"), ("hot_per_k", "nan"),
                                         ("period_high_us", "-3"), ("code_high", "64"), ("code_low", "30"),
                                         ("cold_per_k", "0.5"), ("target_us", "0"), ("step_tau_us", "-1"),
                                         ("step_share", "1.5"), ("step_share", "x")])
def test_garbled_parameter_fails(program, tmp_path, name, value):
    with pytest.raises(char.CharError, match="model failed"):
        char.run_model(program, parameters(**{name: value}), 24, 1.8, 27, tmp_path)


@pytest.mark.parametrize("name", ["vdd", "temp", "trim"])
def test_missing_point_fails(program, name):
    point = {"vdd": "1.8", "temp": "27", "trim": "28"}
    done = run_raw(program, *[f"+{key}={value}" for key, value in point.items() if key != name])
    assert done.returncode != 0
    assert f"missing +{name}" in done.stdout + done.stderr
    assert "period_us" not in done.stdout


def test_falling_law_is_refused(program, tmp_path):
    with pytest.raises(char.CharError, match="model failed"):
        char.run_model(program, parameters(period_low_us=100.0, period_high_us=110.0), 24, 1.8, 27, tmp_path)


# SLOPES AND ERRORS
def spread(code=28):
    return {(vdd, temp): law_us(code, vdd, temp) for vdd in char.SUPPLIES for temp in char.TEMPERATURES}


def test_slopes_from_the_spread_give_back_the_law():
    period = spread()
    nominal = (1.8, 27)
    assert measure.supply_per_v(period, 1.62, 1.98, nominal) == pytest.approx(LAW["supply_per_v"], rel=1e-9)
    assert measure.temp_per_k(period, 0, nominal) == pytest.approx(LAW["cold_per_k"], rel=1e-9)
    assert measure.temp_per_k(period, 70, nominal) == pytest.approx(LAW["hot_per_k"], rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.supply_per_v(period, 1.98, 1.62, nominal)
    with pytest.raises(measure.MeasureError):
        measure.temp_per_k(period, 27, nominal)


def test_error_sign_and_factor_of_two():
    assert measure.error_pct(101.0, 100.0) == pytest.approx(1.0)
    assert measure.error_pct(99.0, 100.0) == pytest.approx(-1.0)
    assert measure.error_pct(200.0, 100.0) == pytest.approx(100.0)
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.error_pct(100.0, bad)


def test_largest_error_in_both_orders():
    assert measure.largest_error_pct([0.5, -1.5, 1.0]) == pytest.approx(1.5)
    assert measure.largest_error_pct([1.0, -1.5, 0.5][::-1]) == pytest.approx(1.5)
    assert measure.largest_error_pct([-0.2, 0.7]) == pytest.approx(0.7)
    assert measure.largest_error_pct([0.7, -0.2]) == pytest.approx(0.7)
    with pytest.raises(measure.MeasureError):
        measure.largest_error_pct([])


class ModelBench:
    def __init__(self, program, folder):
        self.program, self.folder = program, folder

    def model(self, parameters, code, vdd, temp):
        return char.run_model(self.program, parameters, code, vdd, temp, self.folder)


def errors_for(program, tmp_path, period, ends, code=28):
    low, high = LAW["code_low"], LAW["code_high"]
    values = char.model_parameters(low, high, (law_us(low), law_us(high)), period)
    return char.model_errors(ModelBench(program, tmp_path), values, code, period, ends, (low, high))


def test_model_errors_on_a_circuit_that_follows_the_law(program, tmp_path):
    errors, record = errors_for(program, tmp_path, spread(), [law_us(0), law_us(63)])
    assert abs(errors["trim point"]) < 1e-4
    assert len(errors["judged"]) == 4
    assert max(map(abs, errors["judged"])) < 1e-4
    assert abs(errors["end code 0"]) < 1e-4 and abs(errors["end code 63"]) < 1e-4
    assert {entry["role"] for entry in record} >= {"trim point", "judged", "sets the supply slope", "end code 0", "end code 63"}


def test_one_judged_point_off_is_the_largest_error(program, tmp_path):
    period = spread()
    period[(1.98, 70)] *= 1.03
    errors, _ = errors_for(program, tmp_path, period, [law_us(0), law_us(63)])
    assert measure.largest_error_pct(errors["judged"]) == pytest.approx(100 * (1 / 1.03 - 1) * -1, rel=1e-3)
    assert abs(errors["trim point"]) < 1e-4


def test_trim_point_and_end_codes_are_told_apart(program, tmp_path):
    period = spread()
    period[(1.8, 27)] *= 0.99
    errors, _ = errors_for(program, tmp_path, period, [law_us(0) * 1.02, law_us(63) / 1.01])
    # the slopes are relative to T(1.8 V, 27 C), so the judged points move with it
    assert errors["trim point"] == pytest.approx(100 * (1 / 0.99 - 1), rel=1e-3)
    assert errors["end code 0"] == pytest.approx(100 * (1 / 1.02 - 1), rel=1e-3)
    assert errors["end code 63"] == pytest.approx(100 * (1.01 - 1), rel=1e-3)


def test_a_code_other_than_the_fit_fails(program, tmp_path):
    with pytest.raises(char.CharError, match="chose code 28, the fit 30"):
        errors_for(program, tmp_path, spread(), [law_us(0), law_us(63)], code=30)


# STEP RESPONSE
# With T0 = 0 the period is K / r, so the phase after a step at a rising edge is
# (r_to t + D tau (1 - exp(-t / tau))) / K with D = share (r_from - r_to), and each rising edge
# comes where it reaches a whole number.
STEP_K = 100.0
STEP_CASES = [(0, 30, 100.0, -1.0), (0, 30, 200.0, -1.0), (0, 30, 100.0, 1.0), (40, 10, 100.0, -1.0),
              (40, 10, 50.0, 1.0), (0, 30, 0.0, -1.0)]


@pytest.fixture(scope="module")
def step_program(tmp_path_factory):
    return char.compile_program(tmp_path_factory.mktemp("step") / "step.vvp", "osc_model_step",
                                [ROOT / "model" / "ft_trim_fit.sv", ROOT / "model" / "ft_osc_model.sv",
                                 ROOT / "tests" / "cases" / "osc_model_step.sv"])


def step_edges(step_program, code_from, code_to, tau, share):
    arguments = [f"+code_from={code_from}", f"+code_to={code_to}", "+code_low=20", "+code_high=28",
                 f"+period_low_us={STEP_K / ratio(20)!r}", f"+period_high_us={STEP_K / ratio(28)!r}",
                 f"+step_tau_us={tau!r}", f"+step_share={share!r}"]
    done = run_raw(step_program, *arguments)
    assert done.returncode == 0, done.stdout + done.stderr
    return [float(value) for value in re.findall(r"^edge_us = (\S+)$", done.stdout, re.M)]


def expected_edges(code_from, code_to, tau, share, count=12):
    ratio_from, ratio_to = ratio(code_from), ratio(code_to)
    deviation = share * (ratio_from - ratio_to)

    def phase(moment):
        lag = deviation * tau * (1 - math.exp(-moment / tau)) if tau > 0 else 0.0
        return (ratio_to * moment + lag) / STEP_K

    edges, low = [], 0.0
    for number in range(1, count + 1):
        high = low + 10 * STEP_K
        for _ in range(200):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if phase(middle) < number else (low, middle)
        edges.append(high)
    return edges


@pytest.mark.parametrize("code_from, code_to, tau, share", STEP_CASES)
def test_step_response_follows_the_first_order_law(step_program, code_from, code_to, tau, share):
    found = step_edges(step_program, code_from, code_to, tau, share)
    assert len(found) == 12
    # the model's slices of a quarter time constant leave under 0.1 us of edge error
    assert found == pytest.approx(expected_edges(code_from, code_to, tau, share), abs=0.15)


def test_step_response_tells_time_constants_and_signs_apart(step_program):
    base = step_edges(step_program, 0, 30, 100.0, -1.0)
    for tau, share in ((200.0, -1.0), (100.0, 1.0), (0.0, -1.0)):
        assert max(abs(a - b) for a, b in zip(base, step_edges(step_program, 0, 30, tau, share))) > 5.0
    # an overshoot on a step up shortens the first periods, a lag lengthens them
    settled = STEP_K / ratio(30)
    assert base[0] < settled < step_edges(step_program, 0, 30, 100.0, 1.0)[0]


def test_default_step_response_is_the_measured_bound(step_program):
    done = run_raw(step_program, "+code_from=0", "+code_to=30")
    assert done.returncode == 0
    program_text = (ROOT / "model" / "ft_osc_model.sv").read_text()
    assert re.search(r"real step_tau_us = 170\.4;", program_text)
    assert re.search(r"real step_share  = -1\.0;", program_text)
