import math

import pytest

from measure import MeasureError
from measure.cli import figure, value


# SPICE numbers

@pytest.mark.parametrize("text, number", [
    ("460k", 460e3), ("2.5meg", 2.5e6), ("2.5MEG", 2.5e6), ("10u", 10e-6), ("1m", 1e-3), ("0.5meg", 0.5e6),
    ("1e6", 1e6), ("-3.3", -3.3), (".5n", 0.5e-9), ("5f", 5e-15), ("1mil", 25.4e-6), ("100hz", 100.0),
    ("2.2us", 2.2e-6), ("1t", 1e12), ("3g", 3e9), ("4p", 4e-12),
])
def test_value(text, number):
    assert value(text) == pytest.approx(number, rel=1e-12)


@pytest.mark.parametrize("text", ["", "meg", "1.2.3", "1 k", "k1", "1k?"])
def test_value_garbled(text):
    with pytest.raises(ValueError):
        value(text)


# printed figures

def test_figure(capsys):
    figure("irn_uv", 12.3456789)
    assert capsys.readouterr().out == "irn_uv = 12.3457\n"


@pytest.mark.parametrize("number", [math.nan, math.inf])
def test_figure_not_finite(number):
    with pytest.raises(MeasureError, match="not a finite number"):
        figure("hd3_dbc", number)
