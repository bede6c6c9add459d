import numpy as np
import pytest

from measure import MeasureError
from measure import terminals as terminalsmod
from measure.netlist import Device, standard_cell_library
from measure.raw import Plot, read_plot
from measure.terminals import low_voltage_devices, scan

# stand-ins for kit devices, so that no kit model is needed
KIT = """* kit stand-ins
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15
r1 d s 1g
r2 g s 1g
r3 b s 1g
.ends
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b w=1 l=0.15
r1 d s 1g
r2 g s 1g
r3 b s 1g
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=0.5
r1 d s 1g
r2 g s 1g
r3 b s 1g
.ends
"""

# xm1: d peaks at {pa} V at 1 us, so d-b = pa is its worst; xa.xm2: s peaks at {pb} V at 2.5 us,
# gate at 0 V inside the cell, so g-s = pb is its worst; xm5 (5 V device, 5 V across) is not scanned
DECK = """terminal voltages
.include kit.spice
.include saves.spice
.subckt cell p q w
vn n1 0 dc 0
xm2 q n1 p w sky130_fd_pr__pfet_01v8_hvt w=2 l=0.35
.ends
xm1 da ga sa 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xa p q w cell
xm5 hv 0 0 0 sky130_fd_pr__nfet_g5v0d10v5
vda da 0 pwl(0 0.5 1u {pa} 2u 0.5 3u 0.5)
vga ga 0 dc 1.0
vsa sa 0 dc 0.1
vp p 0 pwl(0 1.0 2.5u {pb} 3u 1.0)
vq q 0 dc 1.0
vw w 0 dc 1.8
vhv hv 0 dc 5.0
.tran 10n 3u
"""


@pytest.fixture
def setup(tmp_path, ngspice):
    """Write kit.spice and deck.sp; return the deck and a function that runs it."""
    write_deck, run_deck = ngspice

    def make(pa, pb, deck=DECK):
        (tmp_path / "kit.spice").write_text(KIT)
        return write_deck(tmp_path / "deck.sp", deck.format(pa=pa, pb=pb)), run_deck

    return make


# devices and their flat nodes

def test_devices(setup, tmp_path):
    deck, _ = setup(1.95, 2.05)
    devices = low_voltage_devices(deck, skip=[tmp_path / "saves.spice"])
    found = {device.path: (device.model, device.terminals) for device in devices}
    assert found == {"xm1": ("sky130_fd_pr__nfet_01v8", ("da", "ga", "sa", "0")),
                     "xa.xm2": ("sky130_fd_pr__pfet_01v8_hvt", ("q", "xa.n1", "p", "w"))}


# worst device and pair, in both orders

@pytest.mark.parametrize("pa, pb, line, time", [
    (1.95, 2.05, "worst xa.xm2 (sky130_fd_pr__pfet_01v8_hvt) g-s at 2.5e-06 s", 2.5e-6),
    (2.05, 1.95, "worst xm1 (sky130_fd_pr__nfet_01v8) d-b at 1e-06 s", 1e-6),
])
def test_savelist_then_scan(setup, tmp_path, cli, pa, pb, line, time):
    deck, run_deck = setup(pa, pb)
    saves = tmp_path / "saves.spice"
    status, figures, _, err = cli(terminalsmod.main, "savelist", deck, "-o", saves)
    assert status == 0, err
    assert figures == {"devices": 2, "nodes": 7}
    assert "v(xa.n1)" in saves.read_text() and "v(hv)" not in saves.read_text()

    raw = run_deck(deck)
    status, figures, out, err = cli(terminalsmod.main, "scan", raw, deck)
    assert status == 0, err
    assert line in out
    assert figures["max_v"] == pytest.approx(2.05, abs=1e-9)
    assert figures["devices"] == 2

    plot = read_plot(raw, "transient")
    devices = low_voltage_devices(deck)
    for order in (devices, devices[::-1]):
        worst = scan(plot, order)
        assert worst.max_v == pytest.approx(2.05, abs=1e-9) and worst.time == pytest.approx(time)


@pytest.mark.parametrize("pair", ["dg", "ds", "db", "gs", "gb", "sb"])
def test_scan_pairs_by_hand(pair):
    # all terminals at 1 V; the pair's two terminals go 1.5 V up and down at t = 2
    time = np.array([0.0, 1.0, 2.0, 3.0])
    vectors = {"time": time}
    for letter in "dgsb":
        sign = 1 if letter == pair[0] else -1 if letter == pair[1] else 0
        vectors[letter] = 1 + sign * np.array([0, 0.5, 1.5, 0])
    device = Device("x1", "sky130_fd_pr__nfet_01v8", ("d", "g", "s", "b"), "here")
    worst = scan(Plot("Transient Analysis", "time", vectors), [device])
    assert (worst.pair, worst.max_v, worst.time) == (pair, 3.0, 2.0)


# missing and garbled inputs

def test_terminal_not_saved(setup, tmp_path, cli):
    deck, run_deck = setup(1.95, 2.05)
    (tmp_path / "saves.spice").write_text(".save v(da) v(ga)\n")
    raw = run_deck(deck)
    status, _, _, err = cli(terminalsmod.main, "scan", raw, deck)
    assert status == 1 and "not in the raw file" in err and "xa.n1" in err


def test_nan_terminal():
    device = Device("x1", "sky130_fd_pr__nfet_01v8", ("d", "g", "0", "0"), "here")
    vectors = {"time": np.array([0.0, 1.0]), "d": np.array([0.0, np.nan]), "g": np.array([0.0, 1.0])}
    with pytest.raises(MeasureError, match="non-finite"):
        scan(Plot("Transient Analysis", "time", vectors), [device])


@pytest.mark.parametrize("change, message", [
    (("xm1 da ga sa 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", ""), None),  # then only xa.xm2
    (("xa p q w cell", "xa p q cell"), "has 2 nodes"),
    (("xa p q w cell", "xa p q w cel"), "cel is not defined"),
    ((".include kit.spice", ".include kit2.spice"), "does not exist"),
    (("xm2 q n1 p w", "xm2 q n1 p"), "fewer than four"),
    ((".ends\nxm1", "xm1"), "has no .ends"),
])
def test_broken_decks(setup, tmp_path, change, message):
    deck, _ = setup(1.95, 2.05, DECK.replace(*change))
    if message is None:
        assert [device.path for device in low_voltage_devices(deck, skip=[tmp_path / "saves.spice"])] == ["xa.xm2"]
    else:
        with pytest.raises(MeasureError, match=message):
            low_voltage_devices(deck, skip=[tmp_path / "saves.spice"])


def test_no_low_voltage_device(setup, tmp_path, cli):
    deck, _ = setup(1.95, 2.05, "only 5 V\n.include kit.spice\nxm5 hv 0 0 0 sky130_fd_pr__nfet_g5v0d10v5\n")
    status, _, _, err = cli(terminalsmod.main, "savelist", deck, "-o", tmp_path / "saves.spice")
    assert status == 1 and "no 1.8 V kit device" in err


def test_missing_files(setup, tmp_path, cli):
    deck, _ = setup(1.95, 2.05)
    assert cli(terminalsmod.main, "savelist", tmp_path / "none.sp", "-o", tmp_path / "saves.spice")[0] == 1
    (tmp_path / "saves.spice").write_text("")
    assert cli(terminalsmod.main, "scan", tmp_path / "none.raw", deck)[0] == 1
    assert cli(terminalsmod.main, "scan", deck)[0] == 2


# deck syntax: $VAR in include paths, .lib sections, continuations, comments, .control

MODELS = """* kit stand-ins in a section
.lib tt
.include kit.spice
.endl
.lib ff
xbad a b c d sky130_fd_pr__nfet_01v8
.endl
"""

SYNTAX = """deck syntax
.lib $KITDIR/models.lib tt
xm1 da ga sa 0     $ drain gate source bulk
+ sky130_fd_pr__nfet_01v8 w = 1 l = 0.15 ; comment
* xcommented a b c d sky130_fd_pr__nfet_01v8
.control
xcontrol a b c d sky130_fd_pr__nfet_01v8
.endc
"""


def test_deck_syntax(setup, tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "kit.spice").write_text(KIT)
    (kit / "models.lib").write_text(MODELS)
    monkeypatch.setenv("KITDIR", str(kit))
    deck, _ = setup(0, 0, SYNTAX)
    devices = low_voltage_devices(deck)
    assert [(device.path, device.terminals) for device in devices] == [("xm1", ("da", "ga", "sa", "0"))]
    monkeypatch.delenv("KITDIR")
    with pytest.raises(MeasureError, match="does not exist"):
        low_voltage_devices(deck)


# a standard cell that the deck does not include is read from the kit's library

@pytest.mark.skipif(not standard_cell_library().is_file(), reason="no sky130_fd_sc_hd library")
def test_standard_cell_from_kit(setup):
    deck, _ = setup(0, 0, "buffer\nxbuf in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2\n")
    devices = low_voltage_devices(deck)
    assert [device.path for device in devices] == [f"xbuf.x{index}" for index in range(6)]
    assert devices[0].terminals == ("out", "xbuf.a_27_47#", "0", "0")
    assert devices[1].model == "sky130_fd_pr__pfet_01v8_hvt"
    assert devices[1].terminals == ("xbuf.a_27_47#", "in", "vdd", "vdd")
