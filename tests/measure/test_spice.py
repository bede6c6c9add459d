import pytest

from measure import MeasureError, spice

DIVIDER = """divider
v1 a 0 3
r1 a b 2k
r2 b 0 1k
.control
set num_threads=1
op
let top = v(a)
let bottom = v(b)
print top bottom
.endc
.end
"""


# PRINTED VALUES
def test_run_reads_printed_values(tmp_path):
    values = spice.run(DIVIDER, tmp_path, "divider")
    assert values["bottom"] == pytest.approx(1.0, rel=1e-6)
    assert values["top"] == pytest.approx(3.0, rel=1e-6)
    assert (tmp_path / "divider.log").is_file()


def test_printed_missing_name_fails():
    with pytest.raises(MeasureError):
        spice.printed({"top": 3.0}, "bottom")


# FAILED RUNS
def test_failed_measure_fails(tmp_path):
    deck = DIVIDER.replace("print top bottom", "meas op never when v(b)=5\nprint top")
    with pytest.raises(MeasureError):
        spice.run(deck.replace("op\n", "tran 1n 10n\n"), tmp_path, "measure")


def test_unknown_vector_fails(tmp_path):
    with pytest.raises(MeasureError):
        spice.run(DIVIDER.replace("let bottom = v(b)", "let bottom = v(nowhere)"), tmp_path, "vector")


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        spice.run("garbled\nr1 a\n.control\nop\n.endc\n.end\n", tmp_path, "garbled")


# INCLUDES
def test_includes_need_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        spice.macro_includes()


def test_includes_missing_file(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(MeasureError):
        spice.macro_includes()


def test_sequencer_copy_names_the_image_by_full_path(tmp_path):
    copy = spice.sequencer_copy(tmp_path / "run")
    text = copy.read_text()
    assert "$ROOT" not in text
    assert f'"{spice.ROOT}/build/rtl/wake_sequencer_cosim.vvp"' in text
