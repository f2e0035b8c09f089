import numpy as np
import pytest

from postprocess.waveform import Settle, WaveformError, crossings, read_table, settled_period, startup_time
from tests.synthetic import square, write_table


def test_square_wave_period_exact(tmp_path):
    period = 33.3e-6
    edges = 5e-6 + period * np.arange(14)
    time, out = square(edges, duty=0.3, stop=edges[-1] + 1e-6, step=2e-9)
    path = tmp_path / "out.txt"
    write_table(path, {"time": time, "out": out})

    table = read_table(path, ["time", "out"])
    value, found = settled_period(table["time"], table["out"], 0.6)
    assert value == pytest.approx(period, rel=1e-6)
    assert found[0] == pytest.approx(edges[0] + 2e-9, abs=1e-9)


def test_rising_and_falling_edges_not_swapped():
    period = 10e-6
    edges = 1e-6 + period * np.arange(5)
    time, out = square(edges, duty=0.3, stop=edges[-1], rise=1e-9, step=1e-9)
    rising = crossings(time, out, 0.6, rising=True)
    falling = crossings(time, out, 0.6, rising=False)
    assert rising[:3] == pytest.approx(edges[:3] + 0.5e-9, abs=1e-10)
    assert falling[:3] == pytest.approx(edges[:3] + 3e-6 + 0.5e-9, abs=1e-10)


def slow_start_edges(stop, final=1 / 48e-6, depth=0.05, tau=400e-6):
    """Edges of f(t) = final (1 - depth exp(-t / tau)), by integrating the phase."""
    time = np.linspace(0.0, stop, 2_000_001)
    frequency = final * (1.0 - depth * np.exp(-time / tau))
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    cycles = np.arange(1, int(phase[-1]) + 1)
    return np.interp(cycles, phase, time)


def test_slow_exponential_short_run_is_not_settled():
    edges = slow_start_edges(400e-6)
    assert not Settle(np.diff(edges)).ok


def test_slow_exponential_startup_known_answer():
    # The period is within 1% of its final value once 0.05 exp(-t / 400 us) < 0.01, at 644 us.
    edges = slow_start_edges(4e-3)
    settle = Settle(np.diff(edges))
    assert settle.ok
    assert settle.value == pytest.approx(48e-6, rel=1e-4)
    expected = 400e-6 * np.log(5.0)
    assert startup_time(edges, settle.value) == pytest.approx(expected, abs=48e-6)


def test_settle_needs_four_periods():
    assert not Settle([1.0, 1.0, 1.0]).ok
    assert Settle([1.0, 1.0, 1.0, 1.0]).ok


def test_settle_rejects_last_step_in_either_order():
    assert not Settle([1.0, 1.0, 1.0, 1.002]).ok
    assert not Settle([1.002, 1.0, 1.0, 1.0]).ok
    assert Settle([1.0005, 1.0, 1.0, 1.0]).ok


def test_startup_time_takes_last_outlier_in_either_order():
    edges = np.array([0.0, 1.2, 2.2, 3.25, 4.25, 5.25, 6.25])
    assert startup_time(edges, 1.0) == pytest.approx(4.25)
    edges = np.array([0.0, 1.0, 2.05, 3.05, 4.05, 5.05])
    assert startup_time(edges, 1.0) == pytest.approx(3.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        read_table(tmp_path / "absent.txt", ["time"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time out\n0 0\n1e-9 zz\n2e-9 1.2\n")
    with pytest.raises(WaveformError, match="unreadable number"):
        read_table(path, ["time", "out"])


def test_truncated_row_fails(tmp_path):
    path = tmp_path / "cut.txt"
    path.write_text("time out\n0 0\n1e-9\n2e-9 1.2\n")
    with pytest.raises(WaveformError):
        read_table(path, ["time", "out"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time out\n0 0\n1e-9 0\n2e-9 1.2\n")
    with pytest.raises(WaveformError, match="no column isup"):
        read_table(path, ["time", "isup"])
