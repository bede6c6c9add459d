import numpy as np
import pytest

from measure import MeasureError
from measure import hd3 as hd3mod
from measure.hd3 import hd3

F = 1e6


def uneven(end, step, seed=3):
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0], np.cumsum(step * rng.uniform(0.2, 1.0, int(5 * end / step)))])
    return np.append(time[time < end], end)


def tone(time, amplitude, third_dbc, second_dbc=-30.0):
    """Sine with a DC offset, a second and a third harmonic (odd phases) and a settling tail."""
    third = amplitude * 10 ** (third_dbc / 20)
    second = amplitude * 10 ** (second_dbc / 20)
    return (0.9 + amplitude * np.sin(2 * np.pi * F * time + 0.3) + second * np.sin(4 * np.pi * F * time + 1.1)
            + third * np.sin(6 * np.pi * F * time + 0.7) + 0.5 * np.exp(-time / 0.2e-6))


# known third harmonic on an uneven grid

@pytest.mark.parametrize("third_dbc", [-40.0, -60.0])
def test_known_hd3(third_dbc):
    time = uneven(12e-6, 10e-9)
    result = hd3(time, tone(time, 0.8, third_dbc), F, settle=5e-6)
    assert result.hd3_dbc == pytest.approx(third_dbc, abs=0.05)
    assert result.fundamental == pytest.approx(0.8, rel=1e-4)
    assert result.third == pytest.approx(0.8 * 10 ** (third_dbc / 20), rel=1e-2)
    assert result.periods == 7
    assert result.begin >= 5e-6 and result.end == pytest.approx(time[-1])


def test_settling_tail_is_left_out():
    time = uneven(12e-6, 10e-9)
    signal = tone(time, 0.8, -60.0) + 0.3 * np.exp(-time / 0.5e-6) * np.sin(6 * np.pi * F * time)
    assert hd3(time, signal, F, settle=8e-6).hd3_dbc == pytest.approx(-60.0, abs=0.1)
    assert hd3(time, signal, F, settle=0.0).hd3_dbc > -50


# failures

def test_too_few_periods():
    time = uneven(12e-6, 10e-9)
    with pytest.raises(MeasureError, match="periods"):
        hd3(time, tone(time, 0.8, -40), F, settle=9e-6)


def test_time_step_too_long():
    time = np.linspace(0, 12e-6, 200)  # 60 ns steps, 3 MHz needs 41.7 ns
    with pytest.raises(MeasureError, match="too long"):
        hd3(time, tone(time, 0.8, -40), F, settle=2e-6)


def test_no_tone():
    time = uneven(12e-6, 10e-9)
    with pytest.raises(MeasureError, match="no amplitude"):
        hd3(time, np.full_like(time, 0.9), F, settle=2e-6)


def test_bad_frequency():
    time = uneven(12e-6, 10e-9)
    with pytest.raises(MeasureError, match="positive"):
        hd3(time, tone(time, 0.8, -40), 0.0, settle=2e-6)


def test_nan_sample():
    time = uneven(12e-6, 10e-9)
    signal = tone(time, 0.8, -40)
    signal[len(signal) // 2] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        hd3(time, signal, F, settle=2e-6)


# CLI on an ngspice run: v(a) = 0.5 V at 1 MHz plus 5 mV at 3 MHz, v(b) the 3 MHz part alone

DECK = """hd3 tone
v1 a b dc 0 sin(0.9 0.5 1meg)
v2 b 0 dc 0 sin(0 5m 3meg)
r1 a 0 1k
.tran 5n 10u 0 10n
"""


def test_cli(spice, cli):
    raw = spice(DECK)
    status, figures, _, _ = cli(hd3mod.main, raw, "--pos", "a", "--freq", "1meg", "--settle", "2u")
    assert status == 0
    assert figures["hd3_dbc"] == pytest.approx(-40.0, abs=0.02)
    assert figures["fundamental_v"] == pytest.approx(0.5, rel=1e-4)
    assert figures["periods"] == 8

    # a - b is the pure 1 MHz source
    status, figures, _, _ = cli(hd3mod.main, raw, "--pos", "a", "--neg", "b", "--freq", "1meg", "--settle", "2u")
    assert status == 0
    assert figures["hd3_dbc"] < -100


def test_cli_failures(spice, cli, tmp_path):
    raw = spice(DECK)
    assert cli(hd3mod.main, raw, "--pos", "nowhere", "--freq", "1meg", "--settle", "2u")[0] == 1
    assert cli(hd3mod.main, raw, "--pos", "a", "--freq", "1meg", "--settle", "8u")[0] == 1
    assert cli(hd3mod.main, tmp_path / "none.raw", "--pos", "a", "--freq", "1meg", "--settle", "2u")[0] == 1
    assert cli(hd3mod.main, raw, "--pos", "a", "--freq", "1mhz?", "--settle", "2u")[0] == 2
