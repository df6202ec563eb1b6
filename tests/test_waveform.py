import pytest

from signals import square, write_table
from waveform import WaveformError, crossings, mean_period, read_table


def test_period_of_known_clock():
    for period in (125e-6, 62.5e-6):
        time, clk = square(period, 1 / 3, 6 * period, start=period / 7)
        edges = crossings(time, clk, 0.9)
        assert mean_period(edges, 3) == pytest.approx(period, rel=1e-3)


def test_rising_and_falling_edges_differ():
    period = 100e-6
    time, clk = square(period, 1 / 3, 4 * period, start=10e-6)
    rising = crossings(time, clk, 0.9, rising=True)
    falling = crossings(time, clk, 0.9, rising=False)
    assert rising[0] == pytest.approx(10e-6, abs=0.5e-6)
    assert falling[0] == pytest.approx(10e-6 + period / 3, abs=0.5e-6)


def test_too_few_edges_fail():
    time, clk = square(100e-6, 0.5, 250e-6)
    with pytest.raises(WaveformError):
        mean_period(crossings(time, clk, 0.9), 3)


def test_table_round_trip(tmp_path):
    path = tmp_path / "clk.txt"
    time, clk = square(50e-6, 0.5, 200e-6)
    write_table(path, ["time", "v(clk)"], [time, clk])
    table = read_table(path)
    assert table["v(clk)"][:5] == pytest.approx(clk[:5])


@pytest.mark.parametrize("content", ["", "time v(clk)\n", "time v(clk)\n0 0\n1e-6 x\n2e-6 1\n",
                                     "time v(clk)\n0 0\n1e-6\n2e-6 1\n", "time v(clk)\n0 0\n2e-6 1\n1e-6 0\n",
                                     "time v(clk)\n0 0\n1e-6 nan\n2e-6 1\n"])
def test_garbled_table_fails(tmp_path, content):
    path = tmp_path / "bad.txt"
    path.write_text(content)
    with pytest.raises(WaveformError):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "absent.txt")
