import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import MeasureError
from measure import model_fit

THERMAL = 0.025852
ROOT = Path(__file__).resolve().parents[2]

CORE = """* ladder_core, extracted
.subckt ladder_core INP INN XP XN YP YN OUTP OUTN VDD VSS
X0 VDD INP XP XP sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
X1 XN INN VDD XN sky130_fd_pr__nfet_01v8_lvt w=8
+ l=0.5
X2 XP XN sky130_fd_pr__cap_mim_m3_1 l=25.75 w=25.75
Cw0 XP OUTP 60f
.ends ladder_core
"""


# EKV

def test_ekv_fit_recovers_slope_and_specific_current():
    slope, specific = 1.35, 20e-6
    points = [(current, model_fit.ekv_gm(current, slope, specific, THERMAL)) for current in (2e-6, 30e-6)]
    for order in (points, points[::-1]):
        fitted = model_fit.ekv_fit(*order, THERMAL)
        assert fitted[0] == pytest.approx(slope, rel=1e-6)
        assert fitted[1] == pytest.approx(specific, rel=1e-6)


def test_ekv_overdrive_is_zero_at_the_threshold_current():
    # ln(exp(sqrt(ic)) - 1) vanishes at sqrt(ic) = ln 2
    assert model_fit.ekv_overdrive(math.log(2) ** 2 * 5e-6, 1.3, 5e-6, THERMAL) == pytest.approx(0, abs=1e-12)
    assert model_fit.ekv_overdrive(30e-6, 1.3, 5e-6, THERMAL) > 0.05


def test_ekv_fit_refuses_gm_over_current_that_rises_with_current():
    with pytest.raises(MeasureError):
        model_fit.ekv_fit((2e-6, 40e-6), (30e-6, 900e-6), THERMAL)
    with pytest.raises(MeasureError):
        model_fit.ekv_fit((2e-6, 40e-6), (2e-6, 40e-6), THERMAL)


def test_power_law():
    assert model_fit.power_law((2.0, 8.0), (4.0, 32.0)) == pytest.approx(2)
    with pytest.raises(MeasureError):
        model_fit.power_law((2.0, 0.0), (4.0, 32.0))


# CAPACITANCES

def test_capacitances_sum_by_kind():
    pairs = [("xp", "xn", 1e-12), ("xn", "xp", 0.5e-12), ("xp", "outp", 2e-12), ("outn", "xn", 2e-12),
             ("xp", "vdd", 0.1e-12), ("xn", "vss", 0.1e-12), ("xp", "yn", 0.3e-12), ("yp", "xn", 0.3e-12),
             ("vdd", "vss", 5e-12), ("yp", "yp", 1e-12)]
    totals = model_fit.sum_capacitances(pairs)
    assert totals["c_xx"] == pytest.approx(1.5e-12)
    assert totals["c_xz"] == pytest.approx(2e-12)
    assert totals["c_x"] == pytest.approx(0.1e-12)
    assert totals["c_xy_cross"] == pytest.approx(0.3e-12)
    assert totals["c_xy"] == 0 and totals["c_yy"] == 0


def test_capacitances_refuse_bad_values():
    with pytest.raises(MeasureError):
        model_fit.sum_capacitances([("xp", "xn", -1e-12)])
    with pytest.raises(MeasureError):
        model_fit.sum_capacitances([("xp", "tail", 1e-12)])


def test_device_capacitances_follow_the_body_on_a_swapped_device():
    nodes = model_fit.oriented({"d": "outp", "g": "yn", "s": "yp", "b": "outp"})
    assert (nodes["d"], nodes["s"], nodes["swapped"]) == ("yp", "outp", True)
    values = {"cgs": -1e-18, "cgd": -15e-15, "cgb": -2e-15, "cgso": 2e-15, "cgdo": 2e-15, "cgbo": 0.0,
              "capbd": 1e-15, "capbs": 3e-15}
    totals = model_fit.sum_capacitances(model_fit.device_capacitances(nodes, values))
    # gate yn to source outp: 15 fF intrinsic, 2 fF overlap, 2 fF to the body
    assert totals["c_yz_cross"] == pytest.approx((15e-15 + 2e-15 + 2e-15) / 2)
    # the listed source yp is the true drain, so its 3 fF junction reaches outp
    assert totals["c_yz"] == pytest.approx(3e-15 / 2)


def test_read_core():
    mos, mim, wires = model_fit.read_core(CORE)
    assert [nodes["s"] for _, nodes in mos] == ["xp", "xn"]
    assert model_fit.device_number(mos[1][1]) == 1
    assert mim == [("x2", ["xp", "xn"])]
    assert wires == [("xp", "outp", pytest.approx(60e-15))]


def test_read_core_refuses_missing_or_garbled_netlists():
    with pytest.raises(MeasureError):
        model_fit.read_core(CORE.replace(".ends ladder_core", ""))
    with pytest.raises(MeasureError):
        model_fit.read_core(CORE.replace("Cw0 XP OUTP 60f", "Cw0 XP OUTP sixty"))
    with pytest.raises(MeasureError):
        model_fit.read_core(CORE.replace("X0 VDD INP XP XP", "X0 VDD INP XP VSS"))


# NOISE AND DISTORTION

def test_fit_noise_recovers_white_and_flicker():
    frequency = np.logspace(3, 7, 81)
    white, flicker = model_fit.fit_noise(frequency, 2e-16 + 5e-12 / frequency, 1e3, 5e6)
    assert white == pytest.approx(2e-16, rel=1e-6)
    assert flicker == pytest.approx(5e-12, rel=1e-6)


def test_fit_noise_refuses_negative_density():
    frequency = np.logspace(3, 7, 81)
    with pytest.raises(MeasureError):
        model_fit.fit_noise(frequency, 1e-16 - 2e-12 / frequency, 1e3, 5e6)


@pytest.mark.parametrize("a3", [-0.04, 0.04])
def test_cubic_coefficient_keeps_its_sign(a3):
    tone, amplitude, gain, delay = 470e3, 0.1, 0.93, 60e-9
    time = np.linspace(0, 8 / tone, 8001)
    # a linear-phase filter: the same delay for the tone and its third harmonic
    x = amplitude * np.sin(2 * np.pi * tone * (time - delay))
    signal = gain * (x + a3 * x ** 3)
    first, third = model_fit.harmonic_phasors(time, signal, tone, 2 / tone)
    assert abs(first) == pytest.approx(gain * amplitude, rel=1e-3)
    assert model_fit.cubic_coefficient(first, third, amplitude) == pytest.approx(a3, rel=1e-2)


def test_cubic_coefficient_refuses_no_tone():
    with pytest.raises(MeasureError):
        model_fit.cubic_coefficient(0j, 1e-6 + 0j, 0.1)


# RESPONSE FIGURES

def test_cutoff_and_notch_of_a_known_response():
    frequency = np.logspace(4, 8, 4001)
    notch = 5.0

    def transfer(f):
        s = 1j * f / 1e6
        return (1 + (s / notch) ** 2) / ((1 + s) * (1 + 0.05 * s) ** 2)

    gain_db = 20 * np.log10(np.abs(transfer(frequency)))
    cutoff = model_fit.cutoff_frequency(frequency, gain_db)
    exact = brentq(lambda f: abs(transfer(f)) - 10 ** (-3 / 20), 1e5, 3e6)
    assert cutoff == pytest.approx(exact, rel=1e-3)
    assert model_fit.notch_frequency(frequency, gain_db, cutoff) == pytest.approx(notch * 1e6, rel=2e-3)
    assert model_fit.gain_at(frequency, gain_db, 1e4) == pytest.approx(0, abs=1e-3)


def test_notch_refuses_a_response_without_a_zero():
    frequency = np.logspace(4, 8, 401)
    gain_db = -10 * np.log10(1 + (frequency / 1e6) ** 2)
    with pytest.raises(MeasureError):
        model_fit.notch_frequency(frequency, gain_db, 1e6)


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 100001)
    signal = 0.1 * (1 - np.exp(-(time - 1e-6).clip(0) / 1e-6))
    # the band is 1% of the value at the end, which is 1.2e-4 short of 0.1
    final = 1 - math.exp(-9)
    exact = -math.log(0.01 * final + math.exp(-9)) * 1e-6
    assert model_fit.settling_time(time, signal, 1e-6) == pytest.approx(exact, rel=1e-3)
    with pytest.raises(MeasureError):
        model_fit.settling_time(time, np.sin(time * 1e6) + 2, 0)


# CARD

def test_card_round_trip_and_drift():
    parameters = {"i_bit0": 2e-6, "c_xx": 13e-12, "vt1": 0.4, "vdd_logic": 1.8}
    text = model_fit.card_text(parameters, "slateladder_tt", ["Generated by test"])
    assert text.splitlines()[0] == "* Generated by test"
    card = model_fit.read_card(text)
    assert card == pytest.approx(parameters)
    assert model_fit.drift_pct(card, parameters)[0] == pytest.approx(0, abs=1e-6)
    moved = dict(parameters, vt1=0.44)
    assert model_fit.drift_pct(card, moved) == (pytest.approx(100 * 0.04 / 0.44), "vt1")


def test_card_refuses_other_models_and_missing_parameters():
    with pytest.raises(MeasureError):
        model_fit.read_card(".model other nmos vth0=0.4\n")
    with pytest.raises(MeasureError):
        model_fit.read_card("* nothing here\n")
    with pytest.raises(MeasureError):
        model_fit.drift_pct({"vt1": 0.4}, {"vt1": 0.4, "c_xx": 1e-12})


# TEMPERATURE

def test_temperature_law_recovers_a_power_and_a_slope():
    temperatures = (-40.0, 27.0, 85.0)
    kelvin = np.array(temperatures) + 273.15
    assert model_fit.temperature_law(temperatures, 3e-6 * (kelvin / 300) ** 1.7, "power") == pytest.approx(1.7)
    assert model_fit.temperature_law(temperatures, 0.5 - 1.2e-3 * (kelvin - 300), "linear") == \
        pytest.approx(-1.2e-3)
    falling = model_fit.temperature_law(temperatures[::-1], 3e-6 * (kelvin[::-1] / 300) ** -0.8, "power")
    assert falling == pytest.approx(-0.8)


def test_temperature_law_refuses_one_temperature_and_bad_values():
    with pytest.raises(MeasureError):
        model_fit.temperature_law((27.0,), (1e-6,), "power")
    with pytest.raises(MeasureError):
        model_fit.temperature_law((27.0, 27.0), (1e-6, 2e-6), "linear")
    with pytest.raises(MeasureError):
        model_fit.temperature_law((-40.0, 85.0), (1e-6, -2e-6), "power")
    with pytest.raises(MeasureError):
        model_fit.temperature_law((-40.0, 85.0), (0.4, math.nan), "linear")


def test_header_at_changes_only_the_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include models.spice\n.temp 27\n.param vdd=3.3\n")
    copy = model_fit.header_at(tmp_path, header, -40.0)
    assert copy.read_text() == ".include models.spice\n.temp -40\n.param vdd=3.3\n"
    header.write_text(".include models.spice\n.param vdd=3.3\n")
    with pytest.raises(MeasureError):
        model_fit.header_at(tmp_path, header, -40.0)
    header.write_text(".temp 27\n.temp 85\n")
    with pytest.raises(MeasureError):
        model_fit.header_at(tmp_path, header, -40.0)


def test_device_fit_recovers_both_ranges():
    slope, specific, threshold, weak_slope = 1.35, 20e-6, 0.45, 1.42
    currents = {"15": 30e-6, "1": 2e-6, "15l": 0.25e-6, "1l": 0.017e-6}
    points = {}
    for number in (1, 2, 3):
        for tag, current in currents.items():
            n = weak_slope if tag.endswith("l") else slope
            points[tag, number] = {
                "gm": model_fit.ekv_gm(current, n, specific, THERMAL),
                "vgs": threshold + number * 0.01 + model_fit.ekv_overdrive(current, n, specific, THERMAL)}
    found = model_fit.device_fit(points, currents, THERMAL)
    for number in (1, 2, 3):
        assert found[number]["n"] == pytest.approx(slope, rel=1e-6)
        assert found[number]["is"] == pytest.approx(specific, rel=1e-6)
        assert found[number]["vt"] == pytest.approx(threshold + number * 0.01, abs=1e-9)
        assert found[number]["n_low"] == pytest.approx(weak_slope, rel=1e-6)
        assert found[number]["vt_low"] == pytest.approx(threshold + number * 0.01, abs=1e-9)


# THE MODULE AGAINST ITS CARD
# With every gds at zero the model's DC output is the input less the three EKV gate-source voltages at
# the tail current, so a card can be checked against the same equations in Python.

BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
CARD = {"tnom": -40.0, "i_floor": 1e-9, "i_bit0": 2e-6, "i_bit1": 4e-6, "i_bit2": 8e-6, "i_bit3": 16e-6,
        "i_ref": 30e-6, "i_bit0_low": 16e-9, "i_bit1_low": 32e-9, "i_bit2_low": 64e-9, "i_bit3_low": 128e-9,
        "i_ref_low": 240e-9, "tail_tc": 2e-4, "tail_tc_low": -3e-4,
        "n1": 1.40, "is1": 70e-6, "vt1": 0.55, "n1_low": 1.45, "vt1_low": 0.56, "is_texp1": 1.9, "vt_tc1": -0.4e-3,
        "n2": 1.42, "is2": 80e-6, "vt2": 0.54, "n2_low": 1.47, "vt2_low": 0.55, "is_texp2": 1.6, "vt_tc2": -0.6e-3,
        "n3": 1.43, "is3": 85e-6, "vt3": 0.53, "n3_low": 1.48, "vt3_low": 0.54, "is_texp3": 1.5, "vt_tc3": -0.8e-3,
        "n_texp1": -0.09, "n_texp2": -0.08, "n_texp3": -0.07, "n_low_texp1": -0.04, "n_low_texp2": -0.05,
        "n_low_texp3": -0.06, "gds1": 0, "gds2": 0, "gds3": 0, "gds1_low": 0, "gds2_low": 0, "gds3_low": 0}
INPUT_CM = 2.8

MODULE_DECK = """model card against its equations
.include {card}
vdd vdd 0 3.3
vin in 0 {input_cm}
vpark park 0 0
vbias bias 0 1.8
vrange range 0 {range}
vq q 0 1.8
nmodel in in outp outn park bias range q q q q vdd 0 card_under_test
.control
pre_osdi {osdi}
set num_threads=1
option temp={temperature}
op
print v(outp) v(outn)
.endc
.end
"""


def expected_output(card, temperature, low):
    kelvin, nominal = temperature + 273.15, card["tnom"] + 273.15
    thermal = BOLTZMANN_OVER_CHARGE * kelvin
    suffix = "_low" if low else ""
    current = sum(card[f"i_bit{bit}{suffix}"] for bit in range(4)) * (1 + card["tail_tc" + suffix] * (kelvin - nominal))
    current += card["i_floor"]
    output = INPUT_CM
    for number in (1, 2, 3):
        specific = card[f"is{number}"] * (kelvin / nominal) ** card[f"is_texp{number}"]
        threshold = card[f"vt{number}{suffix}"] + card[f"vt_tc{number}"] * (kelvin - nominal)
        slope = card[f"n{number}{suffix}"] * (kelvin / nominal) ** card[f"n{'_low' if low else ''}_texp{number}"]
        output -= threshold + model_fit.ekv_overdrive(current, slope, specific, thermal)
    return output


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    target = folder / "slateladder.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model/slateladder.va"), "-o", str(target)], capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0 and target.is_file(), done.stdout + done.stderr
    return target


def module_output(tmp_path, osdi, card, temperature, low):
    card_file = tmp_path / "test.card"
    card_file.write_text(model_fit.card_text(card, "card_under_test"))
    deck = tmp_path / "module.sp"
    deck.write_text(MODULE_DECK.format(card=card_file, input_cm=INPUT_CM, range=1.8 * low, osdi=osdi,
                                       temperature=temperature))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = dict(re.findall(r"^v\((outp|outn)\)\s*=\s*(\S+)", done.stdout, re.MULTILINE))
    assert done.returncode == 0 and len(values) == 2, done.stdout[-1500:] + done.stderr[-1500:]
    assert float(values["outp"]) == pytest.approx(float(values["outn"]), abs=1e-9)
    return float(values["outp"])


@pytest.mark.parametrize("low", [0, 1])
def test_card_at_its_own_tnom_reproduces_its_fit(tmp_path, osdi, low):
    at_tnom = module_output(tmp_path, osdi, CARD, CARD["tnom"], low)
    assert at_tnom == pytest.approx(expected_output(CARD, CARD["tnom"], low), abs=1e-5)
    # The exponents must not act at tnom: a card without them gives the same output there.
    still = dict(CARD, tail_tc=0, tail_tc_low=0, is_texp1=0, is_texp2=0, is_texp3=0, vt_tc1=0, vt_tc2=0, vt_tc3=0,
                 n_texp1=0, n_texp2=0, n_texp3=0, n_low_texp1=0, n_low_texp2=0, n_low_texp3=0)
    assert module_output(tmp_path, osdi, still, CARD["tnom"], low) == pytest.approx(at_tnom, abs=1e-6)


@pytest.mark.parametrize("low", [0, 1])
def test_card_scales_from_tnom(tmp_path, osdi, low):
    hot = module_output(tmp_path, osdi, CARD, 85.0, low)
    assert hot == pytest.approx(expected_output(CARD, 85.0, low), abs=1e-5)
    # against a scaling from 27 C, or with the threshold slope's sign swapped
    assert abs(hot - expected_output(dict(CARD, tnom=27.0), 85.0, low)) > 5e-3
    flipped = dict(CARD, vt_tc1=-CARD["vt_tc1"], vt_tc2=-CARD["vt_tc2"], vt_tc3=-CARD["vt_tc3"])
    assert abs(hot - expected_output(flipped, 85.0, low)) > 5e-3
