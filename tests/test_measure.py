import numpy as np
import pytest

from postprocess import measure
from postprocess.waveform import WaveformError
from tests.synthetic import ping_pong, square, write_table


def osc_folder(tmp_path, half=16.5e-6, delay=60e-9, count=24, current=2.5e-6, kick=False):
    time, ca, cb, q = ping_pong(half, delay, count)
    out = q.copy()
    supply = np.full_like(time, 1.2)
    vref = np.full_like(time, 0.6)
    if kick:
        # VREF lifted over the ramp from 30 to 10 ns before each latch edge, as the comparator's kick does
        for edge in time[1:][np.diff(q) != 0]:
            vref[(time >= edge - 30e-9) & (time < edge - 10e-9)] = 0.7
    write_table(tmp_path / "osc.txt", {
        "time": time, "out": out, "vsup": supply, "isup": np.full_like(time, current),
        "ca": ca, "cb": cb, "vref": vref, "q": q})
    return tmp_path


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_osc_known_answer(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    measure.osc(osc_folder(tmp_path))
    found = figures(capsys)
    assert found["f_khz"] == pytest.approx(1e-3 / 33e-6, rel=1e-4)
    assert found["power_uw"] == pytest.approx(3.0, rel=1e-4)
    assert found["delay_ns"] == pytest.approx(60.0, abs=1.0)
    assert found["dead_time_pct"] == pytest.approx(100 * 60e-9 / 16.5e-6, rel=0.02)


def test_osc_delay_ignores_the_kick_on_vref(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    measure.osc(osc_folder(tmp_path, kick=True))
    assert figures(capsys)["delay_ns"] == pytest.approx(60.0, abs=1.0)


def test_osc_dead_bias_gives_no_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(WaveformError, match="bias is down"):
        measure.osc(osc_folder(tmp_path, current=0.5e-6))
    assert capsys.readouterr().out == ""


def test_main_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure", "osc"]) == 2


def test_main_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "osc"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such waveform file" in captured.err


def mismatch_log(tmp_path, offset_kelvin=0.0, gain=0.68):
    # ICHG in nA proportional to absolute temperature plus a constant offset in kelvin
    lines = [f"{name} = {gain * (celsius + 273.15 + offset_kelvin):.9f}"
             for celsius, name in measure.MISMATCH_NAMES.items()]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    return tmp_path


@pytest.fixture
def no_correction(monkeypatch):
    monkeypatch.setattr(measure.trim, "load_correction", lambda quantity: (0.0, 0.0))


def test_mismatch_exact_ptat_reads_zero(tmp_path, capsys, no_correction):
    measure.mismatch(mismatch_log(tmp_path))
    found = figures(capsys)
    assert found["error_cold_c"] == pytest.approx(0.0, abs=1e-5)
    assert found["error_hot_c"] == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("offset", [1.0, -1.0])
def test_mismatch_constant_offset_known_error(tmp_path, capsys, no_correction, offset):
    measure.mismatch(mismatch_log(tmp_path, offset_kelvin=offset))
    found = figures(capsys)

    # trimmed at 300.15 K, the offset reads as offset * (300.15 - T) / (300.15 + offset)
    assert found["error_cold_c"] == pytest.approx(offset * 57.0 / (300.15 + offset), abs=1e-5)
    assert found["error_hot_c"] == pytest.approx(-offset * 98.0 / (300.15 + offset), abs=1e-5)
    assert found["error_cold_c"] * offset > 0
    assert found["error_hot_c"] * offset < 0


def test_mismatch_missing_value_fails(tmp_path):
    (tmp_path / "run.log").write_text("ichg_m30_na = 162.0\nichg_p27_na = 200.0\n")
    with pytest.raises(WaveformError, match="ichg_p125_na"):
        measure.mismatch(tmp_path)


def late_vref_folder(tmp_path, vref_high=0.6):
    # VREF ramps from 200 to 210 us; the first period after it is 40 us, then 30 us
    edges = np.concatenate([[260e-6, 300e-6], np.arange(330e-6, 1.2e-3, 30e-6)])
    time, out = square(edges, duty=0.5, stop=1.2e-3)
    vref = vref_high * np.clip((time - 200e-6) / 10e-6, 0.0, 1.0)
    write_table(tmp_path / "late_vref.txt", {
        "time": time, "out": out, "vsup": np.full_like(time, 1.2), "vref": vref})
    return tmp_path


def test_late_vref_known_answer(tmp_path, capsys):
    measure.late_vref(late_vref_folder(tmp_path))
    found = figures(capsys)
    # first settled period ends at 330 us; VREF passes 1% of its final value at 200.1 us
    assert found["time_us"] == pytest.approx(330.0 - 200.1, abs=0.1)


def test_late_vref_without_reference_fails(tmp_path, capsys):
    with pytest.raises(WaveformError, match="VREF never arrives"):
        measure.late_vref(late_vref_folder(tmp_path, vref_high=0.0))
    assert capsys.readouterr().out == ""
