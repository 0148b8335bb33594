"""Tests of the conv benches' own code (benches/conv.py): reading figures and building decks."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import conv  # noqa: E402


def test_figure_reads_one_value():
    log = "Note: x\ncode = 512\nidda_ua = 81.8\n"
    assert conv.figure(log, "code") == 512
    assert conv.figure(log, "idda_ua") == pytest.approx(81.8)


def test_figure_missing_or_repeated_or_garbled_fails():
    with pytest.raises(conv.BenchError):
        conv.figure("idda_ua = 81.8\n", "code")
    with pytest.raises(conv.BenchError):
        conv.figure("code = 1\ncode = 2\n", "code")
    with pytest.raises(conv.BenchError):
        conv.figure("code = \n", "code")


def test_decks_carry_the_asked_parameters(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    d = conv.conv_deck(8, 201, [0.15, 0.55])
    assert ".param nconv=2 vin0=0.15 vin1=0.55 vin2=0.55 vin3=0.55 trim=201 mode8=1\n" in d
    assert conv.FRAME_LINE not in d
    assert d.index(".include /h.spice") < d.index(".param nconv=")
    assert "$ROOT" not in d
    s = conv.slope_deck(255)
    assert ".param trim=255\n" in s and ".param trim=128\n" not in s


def test_decks_need_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(conv.BenchError):
        conv.conv_deck(10, 128, [0.35])


def test_conv_deck_takes_one_to_four_inputs(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    assert ".param nconv=4 " in conv.conv_deck(10, 128, [0.09, 0.1, 0.6, 0.62])
    for bad in ([], [0.1] * 5):
        with pytest.raises(conv.BenchError):
            conv.conv_deck(10, 128, bad)


def test_8bit_decks_run_at_the_tighter_reltol(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    assert ".option reltol=1e-4\n.param nconv=" in conv.conv_deck(8, 100, [0.35])
    assert "reltol" not in conv.conv_deck(10, 100, [0.35])


def test_same_die_slope_deck_is_the_conversion_netlist(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    s = conv.frame_slope_deck(97)
    c = conv.conv_deck(10, 97, [0.35])
    assert "trim=97 mode8=0" in s and "wrdata frame_slope.dat v(xdut.vramp)" in s
    # everything before the parameter line and the circuit after it are the conversion deck's
    circuit = lambda d: d[d.index(".param tclk"):d.index("actl [")]   # noqa: E731
    assert circuit(s) == circuit(c)


def test_frame_decks_name_the_controller_image_in_their_own_folder(monkeypatch):
    # ngspice lowercases a .model line's strings: an absolute path there loses its capitals
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    for deck in (conv.deck_from("frame.sp", conv.FRAME_LINE, conv.FRAME_LINE),
                 conv.deck_from("calibrate.sp", "\n", "\n")):
        assert 'sim_args=["./shram_cosim.vvp"]' in deck
        assert "$ROOT" not in deck and conv.ROOT + "/build/shram_cosim.vvp" not in deck


def test_a_missing_controller_image_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(conv, "COSIM", "build/no_such_image.vvp")
    with pytest.raises(conv.BenchError, match="cannot be copied"):
        conv.run('* t\n.model ctl d_cosim sim_args=["./no_such_image.vvp"]\n.end\n', "x")
