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


AC = """rc low-pass
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.ac lin 3 1 159.154943k
"""


# known values

def test_divider_values(spice):
    plot = read_plot(spice(DIVIDER), "transient")
    assert plot.scale == "time"
    assert plot.axis()[-1] == pytest.approx(1e-6)
    assert plot.vector("V(A)")[-1] == pytest.approx(1.2)
    assert plot.node("b")[-1] == pytest.approx(0.8)
    assert plot.difference("a", "b")[-1] == pytest.approx(0.4)
    assert plot.difference("b", "a")[-1] == pytest.approx(-0.4)
    assert np.all(plot.node("0") == 0)


def test_two_plots_cli(spice, module_cli):
    path = spice(NOISE)
    done = module_cli("raw", path, "--plot", "integrated", "--vector", "onoise_total_r2")
    assert done.returncode == 0, done.stderr
    assert "plot Integrated Noise" in done.stdout
    assert "points = 1" in done.stdout


def test_plot_by_kind(spice):
    path = spice(NOISE)
    assert read_plot(path).name == "Noise Spectral Density Curves"
    assert read_plot(path, "integrated").scale is None
    with pytest.raises(MeasureError, match="no 'transient' plot"):
        read_plot(path, "transient")


def test_complex_values(spice):
    # at 1/(2 pi RC) the output is (1 - j)/2 of the input
    plot = read_plot(spice(AC), "ac")
    assert np.allclose(plot.vector("out")[-1], 0.5 - 0.5j, rtol=1e-6)
    assert np.allclose(plot.axis().real, [1, 79.5774715e3, 159.154943e3])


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
    raise ValueError(how)


@pytest.mark.parametrize("how", ["empty", "text", "truncated", "header only"])
def test_garbled_binary(spice, module_cli, tmp_path, how):
    bad = tmp_path / "bad.raw"
    bad.write_bytes(garble(spice(DIVIDER), how))
    done = module_cli("raw", bad)
    assert done.returncode == 1, done.stdout
    assert done.stderr.startswith("error: ")


def test_ascii_refused(spice, module_cli):
    done = module_cli("raw", spice(NOISE, ascii=True))
    assert done.returncode == 1, done.stdout
    assert "is ASCII" in done.stderr
