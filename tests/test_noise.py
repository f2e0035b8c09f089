import math

import numpy as np
import pytest
from scipy.special import sici

from model import noise
from model.blocks import SimulationError
from postprocess.waveform import WaveformError

GATE = 1e-3


def flicker_integral(x):
    # antiderivative of sin(x)^2 / x^3, which tends to 0 at infinity
    return sici(2 * x)[1] - math.sin(2 * x) / (2 * x) - math.sin(x) ** 2 / (2 * x ** 2)


# AVERAGE OVER A GATE
def test_white_psd_averages_to_s_over_two_gates():
    frequency = np.geomspace(1e-4 / GATE, 1e4 / GATE, 161)
    psd = np.full_like(frequency, 3e-25)
    sigma = noise.averaged_current_rms(frequency, psd, GATE, lowest=frequency[0])
    assert sigma ** 2 == pytest.approx(3e-25 / (2 * GATE), rel=0.01)


def test_flicker_psd_matches_closed_form():
    frequency = np.geomspace(0.1 / GATE, 1e4 / GATE, 121)
    psd = 2e-23 / frequency
    sigma = noise.averaged_current_rms(frequency, psd, GATE)
    expected = -2e-23 * flicker_integral(math.pi * 0.1)
    assert sigma ** 2 == pytest.approx(expected, rel=0.01)


def test_gate_halves_white_variance_when_doubled():
    frequency = np.geomspace(1e-2, 1e7, 141)
    psd = np.full_like(frequency, 1e-25)
    short = noise.averaged_current_rms(frequency, psd, GATE, lowest=1e-2)
    long = noise.averaged_current_rms(frequency, psd, 2 * GATE, lowest=1e-2)
    assert (short / long) ** 2 == pytest.approx(2.0, rel=0.01)


def test_default_lower_limit_is_a_tenth_of_the_gate_rate():
    frequency = np.geomspace(1.0, 1e6, 121)
    psd = 1e-22 / frequency + 1e-25
    default = noise.averaged_current_rms(frequency, psd, GATE)
    assert default == pytest.approx(noise.averaged_current_rms(frequency, psd, GATE, lowest=100.0), rel=1e-9)
    assert default < noise.averaged_current_rms(frequency, psd, GATE, lowest=1.0)


def test_spectrum_starting_above_the_lower_limit_is_rejected():
    frequency = np.geomspace(1e3, 1e6, 31)
    with pytest.raises(ValueError, match="lower limit"):
        noise.averaged_current_rms(frequency, np.full_like(frequency, 1e-25), GATE)


@pytest.mark.parametrize("bad", [0.0, -1e-25])
def test_zero_or_negative_psd_is_rejected(bad):
    frequency = np.geomspace(1.0, 1e6, 61)
    psd = np.full_like(frequency, 1e-25)
    psd[30] = bad
    with pytest.raises(WaveformError, match="positive"):
        noise.averaged_current_rms(frequency, psd, GATE)


def test_flicker_corner_of_known_spectrum():
    frequency = np.geomspace(0.1, 1e6, 141)
    psd = 4e-23 / frequency + 1e-25
    # twice the level at 10 kHz, which holds 4e-27 of flicker as well
    corner = 4e-23 / (1e-25 + 2 * 4e-27)
    assert noise.flicker_corner(frequency, psd) == pytest.approx(corner, rel=0.01)


# RECIPROCAL COUNT
def test_quantisation_by_hand():
    # 30 whole periods in 1 ms, 100 ns clock: 100 ns / sqrt(6) = 40.82 ns over 1 ms
    assert noise.quantisation_rms(30e3, 1e-3, 10e6) == pytest.approx(4.0825e-5, rel=1e-4)


def test_quantisation_counts_whole_periods_only():
    # 30.5 kHz fits 30 whole periods, 0.98361 ms
    assert noise.quantisation_rms(30.5e3, 1e-3, 10e6) == pytest.approx(4.1505e-5, rel=1e-4)


def test_quantisation_needs_one_period():
    with pytest.raises(ValueError):
        noise.quantisation_rms(500.0, 1e-3, 10e6)


def test_resolution_adds_in_quadrature():
    assert noise.resolution_kelvin(3e-5, 4e-5, 300.0) == pytest.approx(0.015, rel=1e-12)
    assert noise.resolution_kelvin(4e-5, 3e-5, 300.0) == pytest.approx(0.015, rel=1e-12)


# CORE SPECTRUM FILES
ICHG = 200e-9
VR = 0.277
THERMAL = 4 * 1.380649e-23 * 300.15 * ICHG / VR


def write_raw(path, frequency, vectors):
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    data = np.column_stack([frequency] + list(vectors.values())).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


class FakeCorner:
    """Writes the noise deck's outputs instead of running ngspice."""

    def __init__(self, folder, resistor_scale=1.0, figures=None, spectrum=True, raw=True):
        self.folder = folder
        self.resistor_scale = resistor_scale
        self.figures = {"ichg_na": ICHG * 1e9, "vr_mv": VR * 1e3} if figures is None else figures
        self.spectrum = spectrum
        self.raw = raw

    def run(self, name, celsius, **params):
        assert name == "noise" and params["transresistance"] == noise.TRANSRESISTANCE
        frequency = np.geomspace(0.1, 1e7, 161)
        total = np.sqrt(1e-22 / frequency + 2 * THERMAL) * noise.TRANSRESISTANCE
        resistor = np.sqrt(THERMAL) * noise.TRANSRESISTANCE * self.resistor_scale
        if self.spectrum:
            rows = [" frequency onoise_spectrum inoise_spectrum"]
            rows += [f" {f:.10e} {o:.10e} {o * 1e5:.10e}" for f, o in zip(frequency, total)]
            (self.folder / "noise.txt").write_text("\n".join(rows) + "\n")
        if self.raw:
            write_raw(self.folder / "contributions.raw", frequency, {
                "onoise_n.xcore.x116.nr1": np.full_like(frequency, resistor),
                "onoise_n.xcore.x116.nr1_body thermal noise": np.full_like(frequency, resistor),
                "onoise_n.xcore.x3.nsg13_lv_nmos": total,
                "onoise_spectrum": total})
        return self.figures, self.folder


def test_core_spectrum_is_read_in_amperes(tmp_path):
    result = noise.current_noise(FakeCorner(tmp_path), 27.0, 0.3, 0.79, 0.21)
    assert result.current == pytest.approx(ICHG, rel=1e-9)
    assert result.psd[-1] == pytest.approx(1e-29 + 2 * THERMAL, rel=1e-6)
    assert result.resistors == pytest.approx(np.full(161, THERMAL), rel=1e-9)
    assert result.thermal == pytest.approx(THERMAL, rel=1e-9)
    assert result.output_resistance == pytest.approx(1e11, rel=1e-6)


def test_missing_spectrum_file_raises(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        noise.current_noise(FakeCorner(tmp_path, spectrum=False), 27.0, 0.3, 0.79, 0.21)


def test_garbled_spectrum_file_raises(tmp_path):
    corner = FakeCorner(tmp_path)
    corner.run("noise", 27.0, transresistance=noise.TRANSRESISTANCE)
    text = (tmp_path / "noise.txt").read_text().replace("e-0", "x-0", 1)
    corner.spectrum = False
    (tmp_path / "noise.txt").write_text(text)
    with pytest.raises(WaveformError, match="unreadable number"):
        noise.current_noise(corner, 27.0, 0.3, 0.79, 0.21)


def test_missing_contributions_raise(tmp_path):
    with pytest.raises(WaveformError, match="no such raw file"):
        noise.current_noise(FakeCorner(tmp_path, raw=False), 27.0, 0.3, 0.79, 0.21)


def test_truncated_contributions_raise(tmp_path):
    corner = FakeCorner(tmp_path)
    corner.run("noise", 27.0, transresistance=noise.TRANSRESISTANCE)
    content = (tmp_path / "contributions.raw").read_bytes()
    (tmp_path / "contributions.raw").write_bytes(content[:-8])
    corner.raw = False
    with pytest.raises(WaveformError, match="bytes of data"):
        noise.current_noise(corner, 27.0, 0.3, 0.79, 0.21)


@pytest.mark.parametrize("scale", [0.0, 0.5, 2.0])
def test_resistor_noise_off_from_4kt_over_r_raises(tmp_path, scale):
    # a density scale of 0.5 or 2 is a factor of 4 in PSD
    with pytest.raises(SimulationError, match="resistors|no noise"):
        noise.current_noise(FakeCorner(tmp_path, resistor_scale=scale), 27.0, 0.3, 0.79, 0.21)


def test_missing_operating_point_raises(tmp_path):
    with pytest.raises(SimulationError, match="no value for"):
        noise.current_noise(FakeCorner(tmp_path, figures={}), 27.0, 0.3, 0.79, 0.21)
