import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "doc" / "plots"))
sys.path.insert(0, str(ROOT / "scripts"))
import char_record  # noqa: E402
import plot_startup  # noqa: E402
import plot_trim_curve as trim  # noqa: E402
from char_record import SheetError  # noqa: E402
from signals import square, write_table  # noqa: E402
from waveform import WaveformError  # noqa: E402

T0_US, K_US = 12.0, 110.0


def char_json(path, code=28, t0_us=T0_US, k_us=K_US, drop=None, period_us=125.0):
    rows = [{"code": code, "vdd": vdd, "temp": temp, "period_us": period_us}
            for temp in (0, 27, 70) for vdd in (1.62, 1.8, 1.98)]
    rows.append({"code": 0, "vdd": 1.8, "temp": 27, "period_us": 170.0})
    record = {"figures": {"trim_code": code}, "second_fit": {"t0_us": t0_us, "k_us": k_us}, "periods_us": rows}
    if drop:
        del record[drop]
    path.write_text(json.dumps(record))
    return path


def curve_csv(path, periods, corner="tt"):
    lines = ["# made by a test", "corner,code,vdd,temp,period_us"]
    lines += [f"{corner},{code},1.8,27,{period}" for code, period in periods.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


# MODEL ERROR
def test_model_period_follows_the_ratio():
    # r is 1.00 at code 30 and 0.70 at code 0
    assert trim.model_period_us(T0_US, K_US, 30) == pytest.approx(122.0, rel=1e-12)
    assert trim.model_period_us(T0_US, K_US, 0) == pytest.approx(12.0 + 110.0 / 0.7, rel=1e-12)


def test_model_error_sign_and_size():
    # transistors 3 % faster than the model at code 0, 1.5 % slower at code 63
    model = {code: trim.model_period_us(T0_US, K_US, code) for code in (0, 63)}
    periods = {0: model[0] / 1.03, 63: model[63] / 0.985}
    errors = trim.model_errors_pct(periods, T0_US, K_US)
    assert errors[0] == pytest.approx(3.0, abs=1e-9)
    assert errors[63] == pytest.approx(-1.5, abs=1e-9)


# CODE RANGE
PROFILE = {0: 5.0, 8: 3.0, 16: 1.0, 24: 0.0, 32: -0.5, 40: -1.0, 48: -3.0, 56: -4.0, 63: -6.0}


def test_range_is_interpolated_between_codes():
    # low side crosses 2 % at code 12, high side at code 44
    assert trim.code_range(PROFILE, 28) == (12, 44)
    assert trim.interpolated(PROFILE, 12) == pytest.approx(2.0)
    assert trim.interpolated(PROFILE, 44) == pytest.approx(-2.0)


def test_range_with_the_other_side_tighter():
    mirrored = {code: -error for code, error in PROFILE.items()}
    assert trim.code_range(mirrored, 28) == (12, 44)
    tight_high = {0: -2.5, 8: -1.0, 16: 0.0, 24: 0.5, 32: 1.5, 40: 4.0, 48: 6.0, 56: 8.0, 63: 9.0}
    assert trim.code_range(tight_high, 20) == (3, 33)


def test_range_reaches_the_end_codes():
    flat = {code: 0.5 for code in PROFILE}
    assert trim.code_range(flat, 4) == (0, 63)


def test_range_fails_when_the_chosen_code_misses():
    with pytest.raises(SheetError):
        trim.code_range(PROFILE, 4)
    with pytest.raises(SheetError):
        trim.code_range({28: 0.0}, 28)


# INPUTS
def test_curve_reads_corners_and_skips_comments(tmp_path):
    path = curve_csv(tmp_path / "curve.csv", {0: 169.0, 63: 94.5})
    assert trim.read_curve(path) == {"tt": {0: 169.0, 63: 94.5}}


@pytest.mark.parametrize("text", [
    "corner,code,vdd,temp,period_us\ntt,0,1.8,27,abc\ntt,63,1.8,27,94\n",
    "corner,code,vdd,temp,period_us\ntt,0,1.8,27,-169\ntt,63,1.8,27,94\n",
    "corner,code,vdd,temp,period_us\ntt,0,1.8,27\ntt,63,1.8,27,94\n",
    "corner,code,vdd,temp,period_us\ntt,0,1.62,27,169\ntt,63,1.8,27,94\n",
    "corner,code,vdd,temp,period_us\ntt,0,1.8,27,169\ntt,0,1.8,27,168\ntt,63,1.8,27,94\n",
    "corner,code,vdd,temp,period_us\ntt,0,1.8,27,169\n",
    "code,period_us\n0,169\n63,94\n",
    "",
])
def test_garbled_curve_fails(tmp_path, text):
    path = tmp_path / "curve.csv"
    path.write_text(text)
    with pytest.raises(SheetError):
        trim.read_curve(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(SheetError):
        trim.read_curve(tmp_path / "none.csv")
    with pytest.raises(SheetError):
        char_record.read_char(tmp_path / "none.json")


@pytest.mark.parametrize("drop", ["figures", "second_fit", "periods_us"])
def test_incomplete_char_record_fails(tmp_path, drop):
    with pytest.raises(SheetError):
        char_record.read_char(char_json(tmp_path / "char.json", drop=drop))


def test_garbled_char_record_fails(tmp_path):
    path = tmp_path / "char.json"
    path.write_text('{"figures": {"trim_code": 28}, ')
    with pytest.raises(SheetError):
        char_record.read_char(path)
    with pytest.raises(SheetError):
        char_record.read_char(char_json(path, k_us=-110.0))


def test_corner_arguments():
    assert char_record.corner_paths(["tt=a.json", "ff_hot=b.json"]) == {"tt": "a.json", "ff_hot": "b.json"}
    for bad in (["a.json"], ["tt=a", "tt=b"], ["=a"], []):
        with pytest.raises(SheetError):
            char_record.corner_paths(bad)


# FREQUENCY AFTER TRIM
def test_spread_in_khz(tmp_path):
    record = char_record.read_char(char_json(tmp_path / "char.json", period_us=100.0))
    spread = char_record.spread_khz(record)
    assert len(spread) == 9
    assert spread[(1.62, 0)] == pytest.approx(10.0, rel=1e-12)


def test_spread_missing_a_point_fails(tmp_path):
    record = char_record.read_char(char_json(tmp_path / "char.json"))
    del record["periods_us"][(28, 1.98, 70)]
    with pytest.raises(SheetError):
        char_record.spread_khz(record)


# WHOLE SCRIPT
def test_trim_script_prints_errors_and_range(tmp_path):
    # crossings at codes 11.8 and 43.8, clear of the rounding in the file
    profile = {**PROFILE, 8: 2.9, 48: -3.1}
    periods = {code: trim.model_period_us(T0_US, K_US, code) / (1 + profile[code] / 100) for code in profile}
    curve = curve_csv(tmp_path / "curve.csv", periods)
    record = char_json(tmp_path / "char.json")
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / "plot_trim_curve.py"), str(curve),
                           f"tt={record}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "+5.000" in done.stdout and "-6.000" in done.stdout
    assert "from code 12 to code 43" in done.stdout


def test_trim_script_fails_on_unmatched_corners(tmp_path):
    curve = curve_csv(tmp_path / "curve.csv", {0: 169.0, 63: 94.5})
    record = char_json(tmp_path / "char.json")
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / "plot_trim_curve.py"), str(curve),
                           f"ff_hot={record}"], capture_output=True, text=True)
    assert done.returncode != 0


# START-UP
def test_startup_marks_and_missing_bias_column(tmp_path):
    period = 125e-6
    time, clk = square(period, 1 / 3, 2.5e-3, start=0.5e-3, step=period / 600)
    _, reference = square(period, 1 / 3, 2.5e-3, step=period / 600)
    names = ["time", "v(clk)", "v(clkref)", "v(vsupref)", "v(xdut.iref)"]
    columns = [time, clk, reference[:len(time)], [1.8] * len(time), [0.5] * len(time)]
    write_table(tmp_path / "startup.txt", names, columns)
    start_ms, settle_ms = plot_startup.marks_ms(plot_startup.read_startup(tmp_path / "startup.txt"))
    assert start_ms == pytest.approx(0.625, abs=1e-3)
    assert settle_ms == pytest.approx(0.5, abs=1e-3)
    write_table(tmp_path / "old.txt", names[:-1], columns[:-1])
    with pytest.raises(WaveformError):
        plot_startup.read_startup(tmp_path / "old.txt")
