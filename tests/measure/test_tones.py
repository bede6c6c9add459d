import math

import numpy as np
import pytest

from measure import MeasureError
from measure import tones as tonesmod
from measure.tones import amplitudes, common_period, tone_amplitude, tone_ratio_db

SLOW, FAST = 0.5e6, 21e6
RATIO_DB = 20 * math.log10(0.02 / 0.3)  # -23.52 dB


def uneven(end, step, seed=5):
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0], np.cumsum(step * rng.uniform(0.3, 1.0, int(4 * end / step)))])
    return np.append(time[time < end], end)


def two_tones(time, slow=0.3, fast=0.02):
    return 0.9 + slow * np.sin(2 * np.pi * SLOW * time + 0.4) + fast * np.cos(2 * np.pi * FAST * time + 1.3)


# common period

@pytest.mark.parametrize("frequencies, period", [
    ([SLOW, FAST], 2e-6),
    ([FAST, SLOW], 2e-6),
    ([1e6, 1.5e6], 2e-6),
    ([3e6], 1 / 3e6),
])
def test_common_period(frequencies, period):
    assert common_period(frequencies) == pytest.approx(period, rel=1e-12)


def test_no_common_period():
    with pytest.raises(MeasureError, match="no common period"):
        common_period([1e6, math.pi * 1e6])
    with pytest.raises(MeasureError, match="positive"):
        common_period([1e6, -1e6])


# known amplitudes on an uneven grid, ratio in both orders

def test_two_tones():
    time = uneven(8e-6, 5e-9)
    slow, fast = amplitudes(time, two_tones(time), [SLOW, FAST])
    assert slow == pytest.approx(0.3, rel=1e-4)
    assert fast == pytest.approx(0.02, rel=1e-3)
    assert tone_ratio_db(time, two_tones(time), FAST, SLOW) == pytest.approx(RATIO_DB, abs=0.01)
    assert tone_ratio_db(time, two_tones(time), SLOW, FAST) == pytest.approx(-RATIO_DB, abs=0.01)
    swapped = two_tones(time, slow=0.02, fast=0.3)
    assert tone_ratio_db(time, swapped, FAST, SLOW) == pytest.approx(-RATIO_DB, abs=0.01)


def test_other_tone_does_not_leak():
    time = uneven(8e-6, 5e-9)
    assert tone_amplitude(time, two_tones(time), FAST, others=[SLOW]) == pytest.approx(0.02, rel=1e-3)


def test_window_start_and_stop():
    # the fast tone is 0.2 V before 4 us and 0.02 V after
    time = uneven(12e-6, 5e-9)
    signal = two_tones(time) + 0.18 * (time < 4e-6) * np.cos(2 * np.pi * FAST * time + 1.3)
    assert tone_amplitude(time, signal, FAST, start=4e-6, others=[SLOW]) == pytest.approx(0.02, rel=1e-3)
    assert tone_amplitude(time, signal, FAST, stop=4e-6, others=[SLOW]) == pytest.approx(0.2, rel=1e-3)


# failures

def test_window_too_short():
    time = uneven(8e-6, 5e-9)
    with pytest.raises(MeasureError, match="periods"):
        amplitudes(time, two_tones(time), [SLOW, FAST], start=6.5e-6)


def test_step_too_long_for_fast_tone():
    time = np.linspace(0, 8e-6, 801)  # 10 ns steps, 21 MHz needs 5.95 ns
    with pytest.raises(MeasureError, match="too long"):
        amplitudes(time, two_tones(time), [SLOW, FAST])


def test_missing_tone():
    time = uneven(8e-6, 5e-9)
    with pytest.raises(MeasureError, match="no amplitude"):
        tone_ratio_db(time, np.zeros_like(time), SLOW, FAST)


# CLI on an ngspice run: the fast tone drops from 0.2 V to 0.02 V when ready rises the second time

DECK = """two tones
v1 a b dc 0 sin(0 0.3 0.5meg)
b1 b 0 v = 0.9 + (0.2 - 0.18*u(time-4.05e-6))*sin(2*pi*21e6*time)
vr ready 0 pwl(0 0 0.5u 0 0.6u 1.8 2u 1.8 2.1u 0 4u 0 4.1u 1.8)
r1 a 0 1k
.tran 1n 8.3u 0 2n
"""


def test_cli(spice, cli):
    raw = spice(DECK)
    status, figures, out, _ = cli(tonesmod.main, raw, "--pos", "a", "--freq", "21meg", "--freq", "0.5meg",
                                  "--after", "ready", "--delay", "50n")
    assert status == 0, out
    assert "ready rises at 4.05e-06 s" in out
    assert figures["tone1_v"] == pytest.approx(0.02, rel=1e-3)
    assert figures["tone2_v"] == pytest.approx(0.3, rel=1e-4)
    assert figures["selectivity_db"] == pytest.approx(RATIO_DB, abs=0.01)

    status, figures, _, _ = cli(tonesmod.main, raw, "--pos", "a", "--freq", "0.5meg", "--freq", "21meg",
                                "--start", "4.1u", "--name", "rejection_db")
    assert status == 0
    assert figures["rejection_db"] == pytest.approx(-RATIO_DB, abs=0.01)

    # before the drop, and one tone alone
    status, figures, _, _ = cli(tonesmod.main, raw, "--pos", "a", "--neg", "0", "--freq", "21meg",
                                "--freq", "0.5meg", "--stop", "4u")
    assert figures["tone1_v"] == pytest.approx(0.2, rel=1e-3)
    status, figures, _, _ = cli(tonesmod.main, raw, "--pos", "a", "--neg", "b", "--freq", "0.5meg")
    assert status == 0 and figures == {"tone1_v": pytest.approx(0.3, rel=1e-4)}


def test_cli_failures(spice, cli, tmp_path):
    raw = spice(DECK)
    base = ["--pos", "a", "--freq", "21meg", "--freq", "0.5meg"]
    assert cli(tonesmod.main, raw, *base, "--after", "a", "--level", "5")[0] == 1  # never rises
    assert cli(tonesmod.main, raw, *base, "--after", "nowhere")[0] == 1
    assert cli(tonesmod.main, raw, *base, "--start", "7u")[0] == 1
    assert cli(tonesmod.main, tmp_path / "none.raw", *base)[0] == 1
    assert cli(tonesmod.main, raw, *base, "--freq", "1meg")[0] == 2
