import pytest

from model import mismatch
from model.mismatch import MismatchError, Side, Term, three_sigma, trim_error

STACK = {-30.0: 0.22, 27.0: 0.28, 125.0: 0.37}

KIT_PARAMS = """* mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
.param sg13g2_lv_pmos_dw_mm      = 4e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9
"""


def one_device(name, gm_over_id):
    return Side(gm_over_id, {name: 1.0}, {name: 1.0})


def term_over_temperature(name, build):
    """A Term from a function giving {device: eps per unit} at each temperature."""
    tables = {celsius: build(celsius) for celsius in mismatch.ESTIMATE_CELSIUS}
    return Term(name, [(1.0, {celsius: tables[celsius][key] for celsius in tables}) for key in tables[27.0]])


# OFFSET AND GAIN TERMS
def test_constant_offset_reads_high_cold_and_low_hot():
    offset = 1e-3
    sensitivity = {}
    for celsius, stack in STACK.items():
        threshold, _ = mismatch.pair(one_device("a", 30.0), one_device("b", 30.0), 1.0 / stack)
        sensitivity[celsius] = threshold["a"]
    cold = trim_error(offset, sensitivity, -30.0)
    hot = trim_error(offset, sensitivity, 125.0)
    assert cold == pytest.approx(243.15 * (offset / 0.22 - offset / 0.28), rel=1e-9)
    assert hot == pytest.approx(398.15 * (offset / 0.37 - offset / 0.28), rel=1e-9)
    assert cold > 0 > hot
    assert trim_error(offset, sensitivity, 27.0) == 0.0


def test_ptat_offset_ratio_gives_error_linear_in_temperature():
    # with VP exactly PTAT the error is dV / VP(27 C) times (300.15 K - T)
    offset = 2e-3
    stack = {celsius: 0.28 * (celsius + 273.15) / 300.15 for celsius in STACK}
    sensitivity = {celsius: 1.0 / value for celsius, value in stack.items()}
    assert trim_error(offset, sensitivity, 125.0) == pytest.approx(-98.0 * offset / 0.28, rel=1e-9)
    assert trim_error(offset, sensitivity, -30.0) == pytest.approx(57.0 * offset / 0.28, rel=1e-9)


def test_constant_gm_over_id_trims_out():
    term = term_over_temperature("copy", lambda celsius: mismatch.mirror(
        one_device("in", 11.0), one_device("out", 11.0), 1.0)[0])
    assert term.error(-30.0) == 0.0
    assert term.error(125.0) == 0.0


def test_falling_gm_over_id_leaves_known_error():
    gm_over_id = {-30.0: 14.0, 27.0: 11.0, 125.0: 8.0}
    term = term_over_temperature("copy", lambda celsius: mismatch.mirror(
        one_device("in", 11.0), one_device("out", gm_over_id[celsius]), 1.0)[0])
    sigma = 0.17e-3
    term.parts = [(sigma, sensitivity) for _, sensitivity in term.parts]
    assert term.error(125.0) == pytest.approx(398.15 * 3.0 * sigma, rel=1e-9)
    assert term.error(-30.0) == pytest.approx(243.15 * 3.0 * sigma, rel=1e-9)
    out = [sensitivity for _, sensitivity in term.parts][1]
    assert trim_error(sigma, out, 125.0) > 0 > trim_error(sigma, out, -30.0)


def test_current_factor_of_weak_inversion_pair_trims_out():
    # 1/(gm/Id) = n kT/q and VP both follow T, so their ratio is constant
    term = term_over_temperature("pair factor", lambda celsius: mismatch.pair(
        one_device("a", 1.0 / (1.3 * 8.617e-5 * (celsius + 273.15))),
        one_device("b", 1.0 / (1.3 * 8.617e-5 * (celsius + 273.15))),
        1.0 / (0.28 * (celsius + 273.15) / 300.15))[1])
    assert term.error(125.0) == pytest.approx(0.0, abs=1e-12)


def test_root_sum_of_squares_of_two_terms():
    def known(error):
        return Term("known", [(1.0, {-30.0: error / 243.15, 27.0: 0.0, 125.0: -2.0 * error / 398.15})])

    terms = [known(0.3), known(0.4)]
    assert three_sigma(terms, -30.0) == pytest.approx(1.5, rel=1e-12)
    assert three_sigma(terms, 125.0) == pytest.approx(3.0, rel=1e-12)
    assert three_sigma(list(reversed(terms)), 125.0) == pytest.approx(3.0, rel=1e-12)


# SERIES CHANNEL
def test_series_shares_of_saturated_section_over_linear_one():
    # top: gm 5, saturated; bottom: gm 2 and gds 6, linear
    gm_over_id, threshold, factor = mismatch.series_shares([5.0, 2.0], [0.0, 6.0], [0.0, 0.0], [1.0, 1.0])
    assert gm_over_id == pytest.approx(8.0 / 2.2, rel=1e-12)
    assert list(threshold) == pytest.approx([0.75, 0.25], rel=1e-12)
    assert list(factor) == pytest.approx([1.2 / 2.2, 1.0 / 2.2], rel=1e-12)


def test_series_shares_follow_the_order():
    # a source-end section with no output conductance sets the current alone
    gm_over_id, threshold, factor = mismatch.series_shares([2.0, 5.0], [6.0, 0.0], [0.0, 0.0], [1.0, 1.0])
    assert gm_over_id == pytest.approx(5.0, rel=1e-12)
    assert list(threshold) == pytest.approx([0.0, 1.0], abs=1e-12)
    assert list(factor) == pytest.approx([0.0, 1.0], abs=1e-12)


def test_single_section_is_the_device():
    gm_over_id, threshold, factor = mismatch.series_shares([3.0], [0.1], [0.5], [0.2])
    assert gm_over_id == pytest.approx(15.0)
    assert list(threshold) == [pytest.approx(1.0)] and list(factor) == [pytest.approx(1.0)]


# KIT AND NETLIST
def test_kit_coefficients_and_sigma(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(KIT_PARAMS)
    coefficients = mismatch.kit_coefficients(path)
    assert coefficients["pmos"]["delvto"] == 0.0022
    assert coefficients["nmos"]["dl"] == 2e-9
    device = mismatch.Device("xcopy", "pmos", 4e-6, 40e-6, 1.0, ("d", "g", "s", "b"))
    assert mismatch.threshold_sigma(device, coefficients) == pytest.approx(0.0022 / 160 ** 0.5, rel=1e-9)
    assert mismatch.factor_sigma(device, coefficients) == pytest.approx(
        ((0.0033 / 160 ** 0.5) ** 2 + 1e-6 + (5e-5) ** 2) ** 0.5, rel=1e-9)


def test_missing_kit_coefficient_fails(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(KIT_PARAMS.replace(".param sg13g2_lv_pmos_dl_mm      = 2e-9\n", ""))
    with pytest.raises(MismatchError, match="sg13g2_lv_pmos_dl_mm"):
        mismatch.kit_coefficients(path)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(MismatchError, match="nothing.lib"):
        mismatch.kit_coefficients(tmp_path / "nothing.lib")


def test_unreadable_netlist_size_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a b\nxgood a b b b sg13_lv_nmos w=1u l=2u\n"
                    "xbad a b b b sg13_lv_nmos w=wide l=2u\n.ends cell\n")
    with pytest.raises(MismatchError, match="cell.xbad"):
        mismatch.devices(path, "cell")


def test_missing_netlist_length_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a b\nxshort a b b b sg13_lv_pmos w=1u\n.ends cell\n")
    with pytest.raises(MismatchError, match="cell.xshort"):
        mismatch.devices(path, "cell")


def test_project_netlists_give_the_matched_groups():
    circuit = mismatch.read_circuit()
    assert circuit.cells == ("x1_", "x2_", "x3_", "x4_")
    assert [name for _, name in circuit.groups["cell_diode"]] == ["xmna1", "xmna2", "xmna3", "xmna4"]
    assert len(circuit.groups["k_side"]) == 8
    copy = circuit.devices[("vtoi_output", "xcopyout1")]
    assert (copy.kind, copy.width, copy.length) == ("pmos", pytest.approx(80e-6), pytest.approx(10e-6))
    assert [name for _, name in circuit.groups["copy_out"]] == ["xcopyout1", "xcopyout2", "xcopyout3", "xcopyout4"]
    assert [name for _, name in circuit.groups["ota_diode"]] == [f"xload{n}" for n in range(1, 11)]
    assert [name for _, name in circuit.groups["shift_source"]] == ["xms1a", "xms1b"]
    assert [name for _, name in circuit.groups["lift_sink"]] == ["xmk2a", "xmk2b"]


# ASSEMBLY
def synthetic_circuit():
    groups = {"unit": "ua", "k_side": "kb", "cell_diode": "na", "cell_output": "nb", "ota_plus": "ip",
              "ota_minus": "im", "ota_diode": "ld", "ota_output": "lo", "copy_in": "ci", "copy_out": "co",
              "shift_source": "sa", "lift_source": "sb", "shift_sink": "ka", "lift_sink": "kc"}
    devices = {("cell", name): mismatch.Device(name, "nmos", 1e-6, 1e-6, 1.0, ()) for name in groups.values()}
    return mismatch.Circuit(("x1_",), {group: (("cell", name),) for group, name in groups.items()}, devices)


def synthetic_figures(gm_over_id):
    figures = {}
    for name, value in gm_over_id.items():
        prefix = "x1_" if name in ("ua", "kb", "na", "nb", "sa", "sb", "ka", "kc") else ""
        figures.update({f"{prefix}{name}_ids": 1e-7, f"{prefix}{name}_gm": value * 1e-7,
                        f"{prefix}{name}_gds": 1e-9, f"{prefix}{name}_gmb": 1e-8})
    return figures


def test_sensitivities_scale_each_group():
    gm_over_id = {"ua": 28.0, "kb": 32.0, "na": 15.0, "nb": 15.0, "ip": 30.0, "im": 30.0,
                  "ld": 14.0, "lo": 14.0, "ci": 11.0, "co": 11.0, "sa": 12.0, "sb": 13.0, "ka": 18.0, "kc": 19.0}
    found = mismatch.sensitivities(synthetic_figures(gm_over_id), 0.28, synthetic_circuit())
    cell_split = 0.5 * (1 / 28.0 + 1 / 32.0)
    assert found["stack pair threshold"][("x1_", "cell", "ua")] == pytest.approx(1 / 0.28, rel=1e-9)
    assert found["stack pair current factor"][("x1_", "cell", "kb")] == pytest.approx(1 / (32.0 * 0.28), rel=1e-9)
    assert found["stack mirror threshold"][("x1_", "cell", "na")] == pytest.approx(-15.0 * cell_split / 0.28, rel=1e-9)
    assert found["stack mirror threshold"][("x1_", "cell", "nb")] == pytest.approx(15.0 * cell_split / 0.28, rel=1e-9)
    assert found["OTA mirror current factor"][("", "cell", "lo")] == pytest.approx(-1 / (30.0 * 0.28), rel=1e-9)
    assert found["copy threshold"][("", "cell", "co")] == pytest.approx(-11.0, rel=1e-9)
    assert found["copy current factor"][("", "cell", "co")] == pytest.approx(1.0, rel=1e-9)


def test_shift_and_lift_currents_act_on_opposite_sides():
    # every device carries 100 nA, so each source is one branch's worth of current
    gm_over_id = {"ua": 28.0, "kb": 32.0, "na": 15.0, "nb": 15.0, "ip": 30.0, "im": 30.0,
                  "ld": 14.0, "lo": 14.0, "ci": 11.0, "co": 11.0, "sa": 12.0, "sb": 13.0, "ka": 18.0, "kc": 19.0}
    found = mismatch.sensitivities(synthetic_figures(gm_over_id), 0.28, synthetic_circuit())
    cell_split = 0.5 * (1 / 28.0 + 1 / 32.0)
    threshold = found["stack shift threshold"]
    assert threshold[("x1_", "cell", "sa")] == pytest.approx(12.0 * cell_split / 0.28, rel=1e-6)
    assert threshold[("x1_", "cell", "sb")] == pytest.approx(-13.0 * cell_split / 0.28, rel=1e-6)
    assert threshold[("x1_", "cell", "ka")] == pytest.approx(-18.0 * cell_split / 0.28, rel=1e-6)
    assert threshold[("x1_", "cell", "kc")] == pytest.approx(19.0 * cell_split / 0.28, rel=1e-6)
    assert found["stack shift current factor"][("x1_", "cell", "sa")] == pytest.approx(cell_split / 0.28, rel=1e-6)


def test_missing_device_figure_fails():
    figures = synthetic_figures({name: 20.0 for name in ("ua", "kb", "na", "nb", "ip", "im", "ld", "lo", "ci",
                                                         "sa", "sb", "ka", "kc")})
    with pytest.raises(mismatch.SimulationError, match="co_gm"):
        mismatch.sensitivities(figures, 0.28, synthetic_circuit())
