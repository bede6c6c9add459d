import math

import numpy as np
import pytest

from measure import MeasureError
from measure import noise as noisemod
from measure.noise import device_generators, input_noise, instance_path, integrate
from measure.raw import read_plot

KT4 = 4 * 1.380649e-23 * 300.15  # ngspice's default 27 C

# generator names as ngspice 45 writes them with points per summary (checked against real runs below):
# BSIM devices with dots, resistors with underscores, a device total next to its generators
NFET = "m.xdut.xm1.msky130_fd_pr__nfet_01v8"
HV = "m.xbias.xm5.msky130_fd_pr__nfet_g5v0d10v5"
FREQUENCY = np.logspace(3, 7, 81)
A, B, C = 3e-9, 20e-9, 4e-9  # channel, 1/f at 1 kHz, resistor: V/sqrt(Hz) at the output


def gain(frequency):
    return 2 / np.sqrt(1 + (frequency / 1e6) ** 2)


def synthetic(hv_channel=None):
    f = FREQUENCY
    flat = np.ones_like(f)
    hv = np.where(f > 1e5, np.nan, 2e-9) if hv_channel is None else hv_channel
    vectors = {
        "frequency": f,
        f"onoise.{NFET}.rd": 0 * flat,
        f"onoise.{NFET}.id": A * flat,
        f"onoise.{NFET}.1overf": B * np.sqrt(1e3 / f),
        f"onoise.{NFET}": np.sqrt(A ** 2 + B ** 2 * 1e3 / f),
        "onoise_r.xdut.rs_thermal": C * flat,
        "onoise_r.xdut.rs_1overf": 0 * flat,
        "onoise_r.xdut.rs": C * flat,
        f"onoise.{HV}.id": hv,
        f"onoise.{HV}.1overf": 5e-9 * flat,
        f"onoise.{HV}": 5e-9 * flat,  # finite, too low
    }
    total = np.sqrt(A ** 2 + B ** 2 * 1e3 / f + C ** 2 + 25e-18)
    vectors["onoise_spectrum"] = total
    vectors["inoise_spectrum"] = total / gain(f)
    return [("Noise Spectral Density Curves", vectors)]


def expected_v2(low, high, channel=True, resistor=True):
    """Output noise power of the synthetic run over [low, high]."""
    v2 = 0.0
    if channel:
        v2 += A ** 2 * (high - low) + B ** 2 * 1e3 * math.log(high / low)
    if resistor:
        v2 += C ** 2 * (high - low)
    return v2


def expected_input_v2(low, high, channel=True, resistor=True):
    """The same divided by gain(f) squared, which is (1 + (f/1 MHz)^2) / 4, frequency by frequency."""
    flat = (high - low) + (high ** 3 - low ** 3) / 3e12
    falling = math.log(high / low) + (high ** 2 - low ** 2) / 2e12
    v2 = 0.0
    if channel:
        v2 += A ** 2 * flat + B ** 2 * 1e3 * falling
    if resistor:
        v2 += C ** 2 * flat
    return v2 / 4


# names and grouping

@pytest.mark.parametrize("device, path", [
    (NFET, "xdut.xm1"),
    ("m.xa.m1", "xa.m1"),
    ("r.xdut.rs", "xdut.rs"),
    ("r1", "r1"),
    ("rn", "rn"),
])
def test_instance_path(device, path):
    assert instance_path(device) == path


def test_device_generators(write_raw):
    groups = device_generators(read_plot(write_raw(synthetic())))
    assert sorted(groups) == sorted([NFET, "r.xdut.rs", HV])
    assert sorted(groups[NFET]) == sorted(f"onoise.{NFET}.{g}" for g in ("rd", "id", "1overf"))
    assert sorted(groups["r.xdut.rs"]) == ["onoise_r.xdut.rs_1overf", "onoise_r.xdut.rs_thermal"]


# integration: each segment a power law

def test_integrate_known_shapes():
    f = np.logspace(3, 7, 41)
    assert integrate(f, np.full_like(f, 2.0), 1e3, 1e6) == pytest.approx(2.0 * (1e6 - 1e3), rel=1e-12)
    assert integrate(f, 5.0 / f, 2e3, 3e6) == pytest.approx(5.0 * math.log(3e6 / 2e3), rel=1e-12)
    assert integrate(f, 1e-12 * f ** 2, 1e4, 1e5) == pytest.approx(1e-12 * (1e15 - 1e12) / 3, rel=1e-9)
    assert integrate(f, np.zeros_like(f), 1e3, 1e7) == 0.0


def test_integrate_outside_sweep():
    f = np.logspace(3, 7, 41)
    with pytest.raises(MeasureError, match="does not cover"):
        integrate(f, np.ones_like(f), 1e2, 1e6)
    with pytest.raises(MeasureError, match="does not cover"):
        integrate(f, np.ones_like(f), 1e3, 1e8)


# known sums on a synthetic file

def test_known_sum_given_band(write_raw):
    plot = read_plot(write_raw(synthetic()))
    result = input_noise(plot, ["xdut.*"], low=1e3, high=1e6)
    assert result.irn_v == pytest.approx(math.sqrt(expected_input_v2(1e3, 1e6)), rel=2e-3)
    assert result.onoise_v == pytest.approx(math.sqrt(expected_v2(1e3, 1e6)), rel=1e-9)
    assert result.gain == pytest.approx(2.0, rel=1e-5)
    assert [item.path for item in result.left_out] == ["xbias.xm5"]


def test_referred_frequency_by_frequency(write_raw):
    # Dividing the output noise by the gain at 1 kHz alone gives 13% less over this band.
    plot = read_plot(write_raw(synthetic()))
    result = input_noise(plot, ["xdut.rs"], low=1e3, high=1e6)
    assert result.irn_v == pytest.approx(math.sqrt(expected_input_v2(1e3, 1e6, channel=False)), rel=2e-3)
    assert result.irn_v > 1.1 * result.onoise_v / result.gain


@pytest.mark.parametrize("patterns, channel, resistor", [
    (["xdut.xm1"], True, False),
    (["xdut.rs"], False, True),
    (["xdut.rs", "xdut.xm1"], True, True),
    (["xdut.xm1", "xdut.rs"], True, True),
])
def test_each_device(write_raw, patterns, channel, resistor):
    plot = read_plot(write_raw(synthetic()))
    result = input_noise(plot, patterns, low=1e4, high=2e6)
    assert result.irn_v == pytest.approx(math.sqrt(expected_input_v2(1e4, 2e6, channel, resistor)), rel=2e-3)


def test_gain_and_corner_from_run(write_raw):
    plot = read_plot(write_raw(synthetic()))
    result = input_noise(plot, ["xdut.*"])
    assert result.gain == pytest.approx(2.0, rel=1e-5)
    assert result.high == pytest.approx(1e6, rel=1e-3)
    assert result.irn_v == pytest.approx(math.sqrt(expected_input_v2(1e3, 1e6)), rel=3e-3)


def test_nan_gain_fails(write_raw):
    plots = synthetic()
    vectors = plots[0][1]
    vectors["inoise_spectrum"] = np.where(FREQUENCY > 1e5, np.nan, vectors["inoise_spectrum"])
    plot = read_plot(write_raw(plots))
    with pytest.raises(MeasureError, match="no finite gain"):
        input_noise(plot, ["xdut.*"], high=1e6)
    assert input_noise(plot, ["xdut.*"], high=5e4).irn_v > 0


# NaN or negative generators

def test_nan_generator_fails(write_raw):
    plot = read_plot(write_raw(synthetic()))
    with pytest.raises(MeasureError, match="xbias.xm5"):
        input_noise(plot, ["xbias.*"], high=1e6)
    with pytest.raises(MeasureError, match="xbias.xm5"):
        input_noise(plot, ["*"], high=1e6)


def test_negative_generator_fails(write_raw):
    plot = read_plot(write_raw(synthetic(hv_channel=np.where(FREQUENCY > 1e6, -1e-9, 1e-9))))
    with pytest.raises(MeasureError, match="negative or NaN"):
        input_noise(plot, ["xbias.xm5", "xdut.*"], high=1e6)


def test_pattern_matching_nothing(write_raw):
    plot = read_plot(write_raw(synthetic()))
    with pytest.raises(MeasureError, match="matches no noisy device"):
        input_noise(plot, ["xdut.*", "xcore.*"], high=1e6)


def test_cli_synthetic(write_raw, cli):
    path = write_raw(synthetic())
    status, figures, out, _ = cli(noisemod.main, path, "--include", "xdut.*", "--f3db", "1meg")
    assert status == 0
    assert figures["irn_uv"] == pytest.approx(math.sqrt(expected_input_v2(1e3, 1e6)) * 1e6, rel=2e-3)
    assert figures["onoise_uv"] == pytest.approx(math.sqrt(expected_v2(1e3, 1e6)) * 1e6, rel=1e-5)
    assert figures["summed"] == 2
    assert "left out xbias.xm5 (negative or NaN noise)" in out
    assert cli(noisemod.main, path, "--include", "xbias.*", "--f3db", "1meg")[0] == 1


# real ngspice runs: r1 and r1_a also check that r1_a is not read as a generator of r1

DIVIDER = """noise of a loaded divider
vin in 0 dc 0 ac 1
r1 in out 10k
r1_a out 0 30k
c1 out 0 10p
{extra}
.noise v(out) vin dec 20 1k 100meg {summary}
"""
RP = 7.5e3
FP = 1 / (2 * math.pi * RP * 10e-12)


def divider_irn(low, high, share=1.0):
    # The output density 4kT Rp / (1 + (f/fp)^2) over the gain 0.75 / sqrt(1 + (f/fp)^2) is flat.
    return math.sqrt(share * KT4 * RP * (high - low)) / 0.75


def test_real_names(spice):
    plot = read_plot(spice(DIVIDER.format(extra="", summary=1)), "noise spectral")
    groups = {device: sorted(names) for device, names in device_generators(plot).items()}
    assert groups == {"r1": ["onoise_r1_1overf", "onoise_r1_thermal"],
                      "r1_a": ["onoise_r1_a_1overf", "onoise_r1_a_thermal"]}


BSIM = """kit-free BSIM4 wrapped as the kit wraps its devices
vin in 0 dc 0.9 ac 1
vdd vdd 0 1.8
rl vdd out 10k
xdut in out cell
.subckt cell g d
xm1 d g 0 0 sky130_fd_pr__nfet_01v8
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b nch w=1u l=1u
.ends
.model nch nmos level=54 version=4.5
.noise v(out) vin dec 5 1k 1meg 1
"""


def test_real_bsim_names(spice):
    groups = device_generators(read_plot(spice(BSIM), "noise spectral"))
    assert sorted(groups) == [NFET, "rl"]
    assert {f"onoise.{NFET}.id", f"onoise.{NFET}.1overf", f"onoise.{NFET}.rd"} <= set(groups[NFET])
    assert instance_path(NFET) == "xdut.xm1"


@pytest.mark.parametrize("patterns, share", [
    (["r1"], 0.75),
    (["r1_a"], 0.25),
    (["r1", "r1_a"], 1.0),
    (["r1*"], 1.0),
])
def test_real_divider(spice, patterns, share):
    plot = read_plot(spice(DIVIDER.format(extra="", summary=1)), "noise spectral")
    result = input_noise(plot, patterns)
    assert result.high == pytest.approx(FP, rel=5e-3)
    assert result.irn_v == pytest.approx(divider_irn(1e3, FP, share), rel=3e-3)


def test_real_negative_resistor(spice, cli):
    # ngspice writes the square root of a negative density as NaN 
    raw = spice(DIVIDER.format(extra="rn out 0 -1meg", summary=1))
    assert np.isnan(read_plot(raw).vector("onoise_rn_thermal")).all()
    assert cli(noisemod.main, raw, "--include", "r1", "--f3db", "1meg")[0] == 0
    status, _, _, err = cli(noisemod.main, raw, "--include", "r*", "--f3db", "1meg")
    assert status == 1 and "rn" in err


def test_real_run_without_summary(spice, cli):
    raw = spice(DIVIDER.format(extra="", summary=""))
    status, _, _, err = cli(noisemod.main, raw, "--include", "r1")
    assert status == 1 and "points per summary" in err


def test_cli_missing_inputs(spice, cli, tmp_path):
    assert cli(noisemod.main, tmp_path / "none.raw", "--include", "r1")[0] == 1
    tran = spice("tran only\nv1 a 0 1\nr1 a 0 1k\n.tran 1n 10n\n", "tran")
    assert cli(noisemod.main, tran, "--include", "r1")[0] == 1
    assert cli(noisemod.main, tran)[0] == 2
