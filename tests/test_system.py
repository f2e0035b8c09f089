import numpy as np
import pytest

from model import system, trim
from model.blocks import Corner, SimulationError, converter_resistors, half_periods, require, spice_number
from postprocess.waveform import WaveformError
from synthetic import ping_pong, write_table

CELSIUS = np.array([-30.0, 0.0, 27.0, 55.0, 85.0, 125.0])
ETA = 1.3
RESISTANCE = 1.4e6
CAPACITANCE = 5.6e-12
SWING = 0.6


def ideal_blocks(**changes):
    figures = {"celsius": CELSIUS, "eta": np.full(6, ETA), "stack": system.analytic_stack(ETA, CELSIUS),
               "offset": np.zeros(6), "copy": np.ones(6), "resistance": np.full(6, RESISTANCE),
               "capacitance": np.full(6, CAPACITANCE), "swing": np.full(6, SWING), "delay": np.zeros(6)}
    figures.update(changes)
    return system.Blocks(**figures)


def test_ideal_ptat_is_proportional_and_reads_true():
    model = system.Model(ideal_blocks())
    kelvin = system.RANGE_CELSIUS + system.ZERO_CELSIUS
    frequency = model.frequency(system.RANGE_CELSIUS)
    assert np.allclose(frequency / kelvin, frequency[0] / kelvin[0], rtol=1e-12)
    readings = dict(zip(system.RANGE_CELSIUS, frequency))
    assert max(abs(error) for error in trim.errors(readings, (0.0, 0.0, 0.0)).values()) < 1e-9


def test_frequency_known_answer():
    # 4 x 1.3 x 25.865 mV x ln 8 = 279.7 mV over 1.4 MOhm, 50 ns of delay
    model = system.Model(ideal_blocks(delay=np.full(6, 50e-9)))
    current = system.CELLS * ETA * system.thermal_voltage(27.0) * np.log(8) / RESISTANCE
    expected = current / (2 * (CAPACITANCE * SWING + current * 50e-9))
    assert model.charging_current(27.0) == pytest.approx(current, rel=1e-12)
    assert model.frequency(27.0) == pytest.approx(expected, rel=1e-12)
    # a factor of 2 in C or a swapped delay sign would move f by far more than that
    assert model.frequency(27.0) < current / (2 * CAPACITANCE * SWING) * (1 - 1e-3)
    assert model.frequency(27.0) > current / (2 * (2 * CAPACITANCE * SWING + current * 50e-9)) * 1.9


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_constant_offset_known_error_at_both_ends(offset):
    model = system.Model(ideal_blocks(offset=np.full(6, offset)))
    readings = {float(c): float(model.frequency(c)) for c in system.RANGE_CELSIUS}
    error = trim.errors(readings, (0.0, 0.0, 0.0))
    slope = system.CELLS * ETA * system.BOLTZMANN_OVER_CHARGE * np.log(8)
    trim_kelvin = 27.0 + system.ZERO_CELSIUS
    for celsius in (-30.0, 125.0):
        kelvin = celsius + system.ZERO_CELSIUS
        expected = offset * (trim_kelvin - kelvin) / (slope * trim_kelvin + offset)
        assert error[celsius] == pytest.approx(expected, rel=1e-9)
    assert np.sign(error[125.0]) == -np.sign(offset)
    assert np.sign(error[-30.0]) == np.sign(offset)


def test_stack_shape_is_one_at_trim_and_follows_the_stack():
    # the simulated stack 1% above the analytic one at 125 C only
    stack = system.analytic_stack(ETA, CELSIUS) * (1 + 0.01 * (CELSIUS - 27.0) / 98.0 * (CELSIUS > 27.0))
    model = system.Model(ideal_blocks(stack=stack))
    assert model.shape(27.0) == pytest.approx(1.0, abs=1e-12)
    assert model.stack_voltage(125.0) == pytest.approx(stack[-1], rel=1e-12)
    assert model.stack_voltage(27.0) == pytest.approx(system.analytic_stack(ETA, 27.0), rel=1e-12)


def test_model_holds_the_simulated_points_and_refuses_outside():
    delay = np.array([54, 50, 47, 44, 40, 36]) * 1e-9
    model = system.Model(ideal_blocks(delay=delay))
    assert np.allclose(model.figure("delay", CELSIUS), delay, rtol=1e-12)
    with pytest.raises(ValueError, match="outside"):
        model.frequency(130.0)


def test_blocks_reject_bad_figures():
    with pytest.raises(ValueError, match="capacitance"):
        ideal_blocks(capacitance=np.full(6, -1.0))
    with pytest.raises(ValueError, match="eta"):
        ideal_blocks(eta=np.array([1.3, 1.3, np.nan, 1.3, 1.3, 1.3]))
    with pytest.raises(ValueError, match="temperatures"):
        ideal_blocks(celsius=np.array([27.0, 27.0, 27.0, 55.0, 85.0, 125.0]))


def test_slopes_known_answer():
    celsius = np.array([-30.0, 27.0, 85.0, 125.0])
    volts = 0.2 + 1e-3 * (celsius + 30.0)
    assert system.local_slope(celsius, volts, 27.0) == pytest.approx(1e-3, rel=1e-9)
    assert system.secant_slope(celsius, volts, -30.0, 125.0) == pytest.approx(1e-3, rel=1e-9)
    assert system.analytic_slope(1.0) == pytest.approx(4 * 8.617333262e-5 * np.log(8), rel=1e-12)


# BLOCK OUTPUT
def test_half_periods_known_answer(tmp_path):
    half, delay = 16e-6, 50e-9
    time, ca, cb, q = ping_pong(half, delay, 12)
    path = tmp_path / "oscillator.txt"
    write_table(path, {"time": time, "q": q, "vref": np.full_like(time, 0.6), "ca": ca, "cb": cb})
    ramp = half_periods(path)
    assert ramp["rise"] + ramp["delay"] == pytest.approx(half, rel=1e-3)
    assert ramp["delay"] == pytest.approx(delay, rel=0.3)
    assert ramp["slope"] == pytest.approx(0.6 / (half - delay), rel=1e-3)
    assert ramp["slope"] * ramp["rise"] == pytest.approx(0.6, rel=1e-3)


def test_half_periods_missing_and_garbled(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        half_periods(tmp_path / "absent.txt")
    path = tmp_path / "oscillator.txt"
    path.write_text("time q vref ca cb\n0 0 0.6 0 0\n1e-9 0 0.6 zero 0\n")
    with pytest.raises(WaveformError, match="unreadable"):
        half_periods(path)
    time, ca, cb, q = ping_pong(16e-6, 50e-9, 3)
    write_table(path, {"time": time, "q": q, "vref": np.full_like(time, 0.6), "ca": ca, "cb": cb})
    with pytest.raises(WaveformError, match="latch edges"):
        half_periods(path)


def test_require_names_the_missing_figure():
    assert require({"a": 1.0, "b": 2.0}, ["b", "a"], "deck") == [2.0, 1.0]
    with pytest.raises(SimulationError, match="no value for cell_mv"):
        require({"a": 1.0}, ["a", "cell_mv"], "deck")


def test_corner_needs_its_environment(tmp_path):
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        Corner({"SIGNOFF_DIR": str(tmp_path)})
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core VDD VSS ICHG PB NB\n.ends core\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "0.6"}
    with pytest.raises(SimulationError, match="temperature"):
        Corner(environment)
    header.write_text(".temp 27\n.param vdd=1.2\n")
    corner = Corner(environment)
    deck = corner.deck("benches/core.sp", -30.0, {"vhold": 0.3})
    assert ".temp -30\n" in deck and ".param vhold=0.3" in deck
    assert "netlist/core.spice" not in deck and "netlist/ptat_stack.spice" in deck


def test_converter_resistors_from_netlist(tmp_path):
    path = tmp_path / "vtoi.spice"
    path.write_text("xr TOP PED VSS rppd w=0.5u l=49u b=53   ; sets ICHG\nxped PED VSS VSS rppd w=0.5u l=60.35u b=19\n")
    resistor, pedestal = converter_resistors(path)
    assert resistor == {"w": pytest.approx(0.5e-6), "l": pytest.approx(49e-6), "b": 53.0}
    assert pedestal["l"] == pytest.approx(60.35e-6)
    path.write_text("xr TOP PED VSS rppd w=0.5u l=49u\n")
    with pytest.raises(SimulationError):
        converter_resistors(path)


def test_spice_numbers():
    assert spice_number("49u") == pytest.approx(49e-6)
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice_number("53") == 53.0
    with pytest.raises(SimulationError):
        spice_number("4x")


def test_extracted_cell_nodes_are_flat(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* fratick, extracted by Magic\n.subckt fratick VDD VSS VREF OUT\n.ends fratick\n"
                       ".subckt oscillator VDD VSS ICHG VREF PB NB Q\n.ends oscillator\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "0.6"}
    deck = Corner(environment).deck("benches/osc.sp", 27.0, {})
    assert "v(xdut.xosc_capa)" in deck and "v(xdut.xosc.capa)" not in deck
    assert "v(xdut.q)" in deck
    assert "netlist/fratick.spice" not in deck and "netlist/oscillator.spice" not in deck
