"""The model's equations on cases with known answers."""

import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import ModelError, kit, noise, read, sweep, testpath  # noqa: E402
from model.fit import Access, Line, Parameters  # noqa: E402

NMOS_1X1 = {"kind": kit.NMOS, "w": 1.0, "l": 1.0, "parts": 1}


# mismatch

def test_pelgrom_threshold_falls_with_root_area():
    assert kit.threshold_sigma(NMOS_1X1) == pytest.approx(3.9e-3, rel=1e-9)
    assert kit.threshold_sigma({**NMOS_1X1, "w": 4.0}) == pytest.approx(1.95e-3, rel=1e-9)
    assert kit.threshold_sigma({"kind": kit.PMOS, "w": 1.0, "l": 1.0, "parts": 1}) == pytest.approx(2.2e-3)


def test_gain_sigma_adds_mobility_width_and_length():
    # 0.5 %, 4 nm of 1 um and 2 nm of 1 um
    assert kit.gain_sigma(NMOS_1X1) == pytest.approx(math.sqrt(0.005 ** 2 + 0.004 ** 2 + 0.002 ** 2))
    # four fingers of 0.25 um: width error 16 nm / 2, length error 2 nm / 2
    fingers = {**NMOS_1X1, "parts": 4}
    assert kit.gain_sigma(fingers) == pytest.approx(math.sqrt(0.005 ** 2 + 0.008 ** 2 + 0.001 ** 2))


def test_current_sigma_weights_threshold_by_gm_over_id():
    assert kit.current_sigma(NMOS_1X1, 10) == pytest.approx(math.hypot(0.039, kit.gain_sigma(NMOS_1X1)))
    assert kit.current_sigma(NMOS_1X1, 20) == pytest.approx(math.hypot(0.078, kit.gain_sigma(NMOS_1X1)))
    with pytest.raises(ValueError):
        kit.current_sigma(NMOS_1X1, -5)


def test_offset_sigma_of_a_pair_is_root_two_of_one_device():
    expected = math.sqrt(2) * math.hypot(3.9e-3, kit.gain_sigma(NMOS_1X1) / 10)
    assert kit.offset_sigma(NMOS_1X1, 10) == pytest.approx(expected)


def test_mirror_sigma_averages_its_input_devices():
    one = kit.current_sigma(NMOS_1X1, 10)
    assert kit.mirror_sigma(NMOS_1X1, 10, NMOS_1X1, 10) == pytest.approx(one * math.sqrt(2))
    assert kit.mirror_sigma(NMOS_1X1, 10, NMOS_1X1, 10, input_count=2) == pytest.approx(one * math.sqrt(1.5))


def test_rppd_sigma_of_the_bl_standing_load():
    # sheet 1.5 %/sqrt(43), width 0.01/0.5/sqrt(86), length 0.01/86/sqrt(0.5)
    expected = math.sqrt((0.015 / math.sqrt(43)) ** 2 + (0.02 / math.sqrt(86)) ** 2 + (0.01 / 86 / math.sqrt(0.5)) ** 2)
    assert kit.resistor_sigma(kit.RESISTORS["bl_standing"]) == pytest.approx(expected)
    assert kit.resistor_sigma(kit.RESISTORS["bl_standing"]) == pytest.approx(0.00315, rel=0.01)


def _instance(path, name):
    for line in (ROOT / path).read_text().splitlines():
        if line.split() and line.split()[0] == name:
            return line
    raise AssertionError(f"{name} not in {path}")


@pytest.mark.parametrize("name", sorted(kit.DEVICES))
def test_drawn_sizes_match_the_schematic(name):
    device = kit.DEVICES[name]
    line = _instance(device["file"], device["name"])
    size = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
    assert float(size["w"]) == device["w"] and float(size["l"]) == device["l"], line
    assert int(size.get("ng", 1)) == device["parts"], line
    assert ("nmos" in line) == (device["kind"] is kit.NMOS), line


@pytest.mark.parametrize("name", sorted(kit.RESISTORS))
def test_resistor_sizes_match_the_schematic(name):
    resistor = kit.RESISTORS[name]
    size = dict(re.findall(r"(\w+)=([\d.]+)u", _instance(resistor["file"], resistor["name"])))
    assert (float(size["w"]), float(size["l"])) == (resistor["w"], resistor["l"])


def test_junction_sigma_matches_the_bench_model():
    assert "agauss(1, 0.04*mtj_mc, 1)" in (ROOT / "benches" / "mtj.sp").read_text()
    assert kit.JUNCTION_SIGMA == 0.04


# noise

def test_integrated_white_and_flicker():
    frequency = np.logspace(0, 6, 13)
    assert noise.integrated(frequency, np.full(13, 1e-9)) == pytest.approx(1e-18 * (1e6 - 1), rel=1e-6)
    # density 1e-9 at 1 Hz falling as 1/sqrt(f): power 1e-18/f, integral 1e-18 ln(1e6)
    assert noise.integrated(frequency, 1e-9 / np.sqrt(frequency)) == pytest.approx(1e-18 * math.log(1e6), rel=1e-6)


def test_windowed_white_noise_is_s_over_two_t():
    frequency = np.logspace(0, 13, 131)
    assert noise.windowed(frequency, np.full(131, 1e-12), 1e-9) == pytest.approx(1e-24 / 2e-9, rel=0.01)
    # twice the window, half the variance
    assert noise.windowed(frequency, np.full(131, 1e-12), 2e-9) == pytest.approx(1e-24 / 4e-9, rel=0.01)


@pytest.mark.parametrize("frequency, density", [
    ([1e3], [1e-9]),
    ([1e3, 1e2], [1e-9, 1e-9]),
    ([1e3, 1e4], [1e-9, 0.0]),
    ([1e3, 1e4], [1e-9, float("nan")]),
])
def test_noise_rejects_bad_spectra(frequency, density):
    with pytest.raises(ModelError):
        noise.integrated(frequency, density)
    with pytest.raises(ModelError):
        noise.windowed(frequency, density, 1e-9)


# test path on a linear cell

R_ACCESS = 1e3
VDD = 1.2


def linear_access(r=R_ACCESS, scale=1.0):
    nx = np.linspace(-0.5, 2.0, 251)
    levels = np.array([0.1, 0.2, 0.3])
    return Access(levels, nx, np.array([scale * (nx - level) / r for level in levels]))


def flat_line(level, standing=5e-6):
    current = np.linspace(-100e-6, 400e-6, 501)
    driver = np.clip(current + standing, 0, None)
    return Line(current, np.full_like(current, level), driver, 10 * driver, 10 * driver, driver,
                0.1 * driver, current)


def linear_params():
    params = Parameters(corner="tt", vdd=VDD)
    params.access_on = linear_access()
    params.access_off = linear_access(scale=1e-9)
    params.junction = {"p": 10e3, "ap": 20e3}
    params.bl, params.sl = flat_line(0.4), flat_line(0.2)
    params.ith = {1: 2e-6, 2: 1.8e-6}
    params.gm_over_id = {"ith1": 8.0, "ith2": 10.0, "vbp": 8.0, "vbn": 10.0, "vbn_copy": 10.0}
    params.r_term = 20e3
    params.tn_noise_v = 1e-3
    params.latch = {"window": 3e-10, "gm_over_id": {"read": 8.0, "test": 4.0}, "noise": {"read": 5e-4, "test": 1e-3}}
    return params


def test_short_current_signs():
    assert testpath.short_current("supply", 200e3, 0.2, VDD) == pytest.approx(5e-6)
    assert testpath.short_current("ground", 20e3, 0.2, VDD) == pytest.approx(-10e-6)
    assert testpath.short_current(None, None, 0.2, VDD) == 0
    with pytest.raises(ModelError):
        testpath.short_current("supply", -1.0, 0.2, VDD)
    with pytest.raises(ModelError):
        testpath.short_current("sideways", 1e3, 0.2, VDD)


def test_inner_node_solves_kcl():
    # (0.4 - x)/10k + (1.2 - x)/200k = (x - 0.2)/1k
    expected = (0.4 / 10e3 + 1.2 / 200e3 + 0.2 / 1e3) / (1 / 10e3 + 1 / 200e3 + 1 / 1e3)
    assert testpath.inner_node(linear_access(), 10e3, 0.4, 0.2, VDD, "supply", 200e3) == pytest.approx(expected, abs=1e-7)


def test_supply_short_gives_test1_its_current_and_test2_the_reverse():
    params = linear_params()
    currents = testpath.line_currents(params, "supply", 200e3, "selected", "p")
    short = (VDD - currents["nx"]) / 200e3
    assert short == pytest.approx(4.9e-6, rel=0.02)
    assert testpath.output(currents, 1) == pytest.approx(short, rel=1e-5)
    assert testpath.output(currents, 2) == pytest.approx(-short, rel=1e-5)


def test_ground_short_gives_test2_its_current():
    params = linear_params()
    currents = testpath.line_currents(params, "ground", 20e3, "selected", "p")
    short = currents["nx"] / 20e3
    assert testpath.output(currents, 2) == pytest.approx(short, rel=1e-5)
    assert testpath.output(currents, 1) < 0


def test_unselected_supply_short_pushes_its_current_into_bl():
    params = linear_params()
    for state, r_junction in (("p", 10e3), ("ap", 20e3)):
        currents = testpath.line_currents(params, "supply", 200e3, "unselected", state)
        assert testpath.output(currents, 1) == pytest.approx((VDD - 0.4) / (200e3 + r_junction), rel=1e-4)


def test_a_copy_stops_at_zero():
    assert testpath.output({"bl": -5e-6, "sl": 20e-6}, 1) == pytest.approx(20e-6)
    assert testpath.output({"bl": 20e-6, "sl": -5e-6}, 2) == pytest.approx(20e-6)
    with pytest.raises(ModelError):
        testpath.output({"bl": 1e-6, "sl": 1e-6}, 3)


def test_flag_probability_against_ith():
    params = linear_params()
    good = testpath.flag_probability(params, row="selected", state="p", test=1)
    assert good["output"] == pytest.approx(0, abs=1e-12)
    assert good["probability"] == pytest.approx(0.5 * math.erfc(2e-6 / good["sigma"] / math.sqrt(2)), rel=1e-6)
    strong = testpath.flag_probability(params, "supply", 50e3)
    assert strong["probability"] > 0.999999 and strong["test"] == 1


def _flags(p_values):
    return {(test, state): {"probability": p_values[(test, state)]} for test in (1, 2) for state in ("p", "ap")}


def test_good_column_takes_the_worse_state_in_either_order():
    worse_p = _flags({(1, "p"): 1e-6, (2, "p"): 3e-6, (1, "ap"): 1e-9, (2, "ap"): 2e-9})
    worse_ap = _flags({(1, "p"): 1e-9, (2, "p"): 2e-9, (1, "ap"): 1e-6, (2, "ap"): 3e-6})
    assert testpath.good_column_probability(worse_p) == pytest.approx(16 * 4e-6)
    assert testpath.good_column_probability(worse_ap) == pytest.approx(16 * 4e-6)
    with pytest.raises(ModelError):
        testpath.good_column_probability({(1, "p"): {"probability": 1e-6}})


def test_worst_corner_in_either_order():
    assert sweep.worst_corner({"ss_cold": 5.1, "ff_hot": 8.2}) == "ss_cold"
    assert sweep.worst_corner({"ff_hot": 8.2, "ss_cold": 5.1}) == "ss_cold"
    with pytest.raises(ModelError):
        sweep.worst_corner({})


# read path

def test_leg_conductances_from_the_second_point():
    # BL falls 2 mV, the cell loses 0.2 uA and the resistor draws 1 uA
    values = {"cell": 20e-6, "bl": 0.2, "pert_cell": 19.8e-6, "pert_bl": 0.198, "pert_res_bl": 1e-6}
    gm, cell = read.leg(values, "cell", "bl", "pert_cell", "pert_bl", "pert_res_bl")
    assert cell == pytest.approx(1e-4)
    assert gm == pytest.approx(4e-4)
    with pytest.raises(ModelError):
        read.leg({**values, "pert_bl": 0.202}, "cell", "bl", "pert_cell", "pert_bl", "pert_res_bl")


def test_junction_and_clamp_sigma_in_current():
    # 20 uA x 4 % x (10k / 10k) x 4/5
    assert read.junction_sigma(20e-6, 0.2, 10e3, 4e-4, 1e-4) == pytest.approx(0.64e-6)
    sigma_vt = kit.threshold_sigma(kit.DEVICES["clamp"])
    assert read.clamp_sigma(4e-4, 1e-4) == pytest.approx(sigma_vt * 0.8e-4)


def _read_values(hold):
    return {"cell": 20e-6, "refp": 20e-6, "refa": 10e-6, "hold": hold, "bl": 0.2, "blrp": 0.2, "blra": 0.22,
            "vsn": 0.6, "pert_cell": 19.8e-6, "pert_refp": 19.8e-6, "pert_refa": 9.9e-6, "pert_bl": 0.198,
            "pert_blrp": 0.198, "pert_blra": 0.218, "pert_vsn": 0.59, "pert_res_bl": 1e-6,
            "pert_res_blrp": 1e-6, "pert_res_blra": 1.1e-6, "noise": 2e-8}


def test_read_margin_sign_by_state():
    params = linear_params()
    params.sense_window = {"fast": 4e-9}
    params.read = {"fast": {"sn_capacitance": 50e-15, "p": _read_values(5e-6), "ap": _read_values(-4e-6)}}
    p_read = read.read_error(params, "fast", "p")
    ap_read = read.read_error(params, "fast", "ap")
    assert p_read["margin"] == pytest.approx(5e-6) and ap_read["margin"] == pytest.approx(4e-6)
    assert p_read["probability"] == pytest.approx(0.5 * math.erfc(5e-6 / p_read["sigma"] / math.sqrt(2)))
    # the latch's offset reaches SN's current through C/T
    offset = kit.offset_sigma(kit.DEVICES["latch_pair"], 8.0)
    assert p_read["terms"]["latch_offset"] == pytest.approx(offset * 50e-15 / 4e-9)


def test_mirror_gm_over_id_from_vsn():
    # input 30 -> 31.8 uA (cells 29.7, drawn 2.1) while VSN falls 10 mV: (1.8/30)/0.01
    assert read.mirror_gm_over_id(_read_values(5e-6)) == pytest.approx((1.8e-6 / 30e-6) / 0.01, rel=1e-6)
