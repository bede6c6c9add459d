import numpy as np
import pytest

from measure import MeasureError
from measure import raw as rawmod
from measure.raw import read_plot, read_plots

DIVIDER = """divider
v1 a 0 pwl(0 0 1u 1.2)
r1 a b 1k
r2 b 0 2k
.tran 10n 1u
"""

NOISE = """two resistors
vin in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 3k
.noise v(out) vin dec 5 1k 1meg 1
"""


# known values, binary and ASCII

@pytest.mark.parametrize("ascii", [False, True])
def test_divider_values(spice, ascii):
    plot = read_plot(spice(DIVIDER, ascii=ascii), "transient")
    assert plot.scale == "time"
    assert plot.axis()[-1] == pytest.approx(1e-6)
    assert plot.vector("V(A)")[-1] == pytest.approx(1.2)
    assert plot.node("b")[-1] == pytest.approx(0.8)
    assert plot.difference("a", "b")[-1] == pytest.approx(0.4)
    assert plot.difference("b", "a")[-1] == pytest.approx(-0.4)
    assert np.all(plot.node("0") == 0)


def test_ascii_matches_binary(spice):
    binary = read_plots(spice(NOISE, "binary"))
    text = read_plots(spice(NOISE, "text", ascii=True))
    assert [plot.name for plot in text] == [plot.name for plot in binary]
    for one, other in zip(binary, text):
        assert one.scale == other.scale
        assert sorted(one.names()) == sorted(other.names())
        for name in one.names():
            assert np.allclose(one.vector(name), other.vector(name), rtol=1e-12, atol=0, equal_nan=True)


# ASCII noise file has two plots: spicelib 1.6.4 loops forever on it

def test_ascii_two_plots_cli(spice, module_cli):
    path = spice(NOISE, ascii=True)
    done = module_cli("raw", path, "--plot", "integrated", "--vector", "onoise_total_r2")
    assert done.returncode == 0, done.stderr
    assert "plot Integrated Noise" in done.stdout
    assert "points = 1" in done.stdout


def test_plot_by_kind(spice):
    path = spice(NOISE, ascii=True)
    assert read_plot(path).name == "Noise Spectral Density Curves"
    assert read_plot(path, "integrated").scale is None
    with pytest.raises(MeasureError, match="no 'transient' plot"):
        read_plot(path, "transient")


def test_complex_ascii(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text("Title: ac\nDate: x\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\n"
                    "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\tgrid=3\n\t1\tv(out)\tvoltage\n"
                    "Values:\n 0\t1.0e+03,0.0e+00\n\t3.0e-01,-4.0e-01\n 1\t1.0e+04,0.0e+00\n\t0.0e+00,2.0e+00\n")
    plot = read_plot(path)
    assert np.allclose(np.abs(plot.vector("out")), [0.5, 2.0])
    assert np.allclose(plot.axis().real, [1e3, 1e4])


def test_cli_vectors(spice, cli):
    status, figures, out, _ = cli(rawmod.main, spice(DIVIDER), "--plot", "tran", "--vector", "b")
    assert status == 0
    assert figures["vector1_max"] == pytest.approx(0.8)
    assert figures["vector1_min"] == pytest.approx(0.0)
    assert figures["vector1_last"] == pytest.approx(0.8)


# missing inputs

def test_missing_file(tmp_path, cli):
    with pytest.raises(MeasureError, match="does not exist"):
        read_plots(tmp_path / "none.raw")
    status, _, _, err = cli(rawmod.main, tmp_path / "none.raw")
    assert status == 1 and "does not exist" in err


def test_missing_vector(spice):
    with pytest.raises(MeasureError, match="not in plot"):
        read_plot(spice(DIVIDER)).vector("c")


def test_empty_plot(write_raw):
    path = write_raw([("Transient Analysis", {"time": [], "v(a)": []})])
    with pytest.raises(MeasureError, match="empty"):
        read_plots(path)


def test_nan_scale(write_raw):
    path = write_raw([("Transient Analysis", {"time": [0, np.nan, 2], "v(a)": [0, 1, 2]})])
    with pytest.raises(MeasureError, match="not finite"):
        read_plots(path)


# garbled inputs

def garble(path, how):
    data = path.read_bytes()
    if how == "empty":
        return b""
    if how == "text":
        return b"this is not\na raw file\n"
    if how == "truncated":
        return data[:len(data) * 2 // 3]
    if how == "header only":
        return data[:data.index(b"Variables:")]
    if how == "bad number":
        head, values = data.split(b"Values:")
        return head + b"Values:" + values.replace(b"e-", b"x-", 1)
    if how == "trailing junk":
        return data + b"junk after the values\n"
    if how == "wrong point":
        return data.replace(b"\n1\t", b"\n7\t", 1)
    raise ValueError(how)


@pytest.mark.parametrize("how", ["empty", "text", "truncated", "header only"])
def test_garbled_binary(spice, module_cli, tmp_path, how):
    bad = tmp_path / "bad.raw"
    bad.write_bytes(garble(spice(DIVIDER), how))
    done = module_cli("raw", bad)
    assert done.returncode == 1, done.stdout
    assert done.stderr.startswith("error: ")


@pytest.mark.parametrize("how", ["truncated", "header only", "bad number", "trailing junk", "wrong point"])
def test_garbled_ascii(spice, module_cli, tmp_path, how):
    bad = tmp_path / "bad.raw"
    bad.write_bytes(garble(spice(DIVIDER, ascii=True), how))
    done = module_cli("raw", bad)
    assert done.returncode == 1, done.stdout
    assert done.stderr.startswith("error: ")
