"""Tap centring tests"""

import math
from pathlib import Path

import pytest

from sizing import taps

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
WINDOWS = {"gain0": (-0.15, 0.15), "gain6": (5.871, 6.15), "gain12": (11.892, 12.15)}
IDEAL = [4600.0, 3200.0, 4000.0, 12000.0]


def db(ratio):
    return 20 * math.log10(ratio)


# Ratios and shifts

def test_ideal_string_gives_four_two_one():
    found = taps.ratios(IDEAL)
    print(found)
    assert found["gain12"] == pytest.approx(4.0)
    assert found["gain6"] == pytest.approx(2.0)
    assert found["gain0"] == pytest.approx(1.0)


def test_low_gains_shift_up():
    gains = {"typical": {"gain0": -0.10, "gain6": 5.90, "gain12": 11.90},
             "slow_hot": {"gain0": -0.02, "gain6": 5.98, "gain12": 11.98}}
    found = taps.shifts(gains, WINDOWS)
    print(found)
    assert found["gain0"] == pytest.approx(0.06)
    assert found["gain6"] == pytest.approx(6.0105 - 5.94)
    assert found["gain12"] == pytest.approx(12.021 - 11.94)


def test_shift_uses_spread_not_mean():
    # Middle of the spread is 11.95 whatever the third corner adds in between
    gains = {name: {"gain0": 0.0, "gain6": 6.0105, "gain12": value}
             for name, value in [("a", 11.90), ("b", 12.00), ("c", 11.99)]}
    assert taps.shifts(gains, WINDOWS)["gain12"] == pytest.approx(12.021 - 11.95)


# Centring

def test_centred_string_moves_ratios_by_the_shift():
    shift = {"gain12": 0.1, "gain6": -0.05, "gain0": 0.0}
    resistances = taps.centred(IDEAL, shift)
    found = taps.ratios(resistances)
    print(resistances, found)
    assert sum(resistances) == pytest.approx(sum(IDEAL))
    assert db(found["gain12"]) - db(4.0) == pytest.approx(0.1)
    assert db(found["gain6"]) - db(2.0) == pytest.approx(-0.05)
    assert found["gain0"] == pytest.approx(1.0)


def test_raising_the_top_step_shortens_the_first_segment():
    # A higher gain needs less resistance before the tap; a swapped sign would lengthen it
    resistances = taps.centred(IDEAL, {"gain12": 0.1, "gain6": 0.0, "gain0": 0.0})
    assert resistances[0] < IDEAL[0]
    assert resistances[0] == pytest.approx(24000 / (1 + 4 * 10 ** 0.005) - 200)


def test_impossible_shift_fails():
    with pytest.raises(taps.TapError):
        taps.centred(IDEAL, {"gain12": 0.0, "gain6": 7.0, "gain0": 0.0})


# Measured pairs

def test_pair_gives_slope_and_heads():
    slope, heads = taps.fit_pair((10.0, 10 * 256.9 + 70.0), (40.0, 40 * 256.9 + 70.0))
    rppd = taps.Rppd(1.0, slope, heads)
    assert (slope, heads) == (pytest.approx(256.9), pytest.approx(70.0))
    assert rppd.length(4600.0) == pytest.approx((4600 - 70) / 256.9)


def test_segment_below_heads_fails():
    with pytest.raises(taps.TapError):
        taps.Rppd(4.0, 64.8, 17.5).length(10.0)


def test_cmim_pair_gives_area_and_edge():
    cmim = taps.Cmim(1.5e-15, 40e-18)
    fitted = taps.fit_cmim((20.0, cmim.capacitance(20.0)), (60.0, cmim.capacitance(60.0)))
    assert fitted.per_um2 == pytest.approx(1.5e-15)
    assert fitted.per_um == pytest.approx(40e-18)
    assert cmim.side(taps.TAU / 4600.0) == pytest.approx(46.57, abs=0.01)


# Netlist and log

NETLIST = """* strings
XRP1 inp tp12 vss rppd w=4u l=70.035u
XRP2 tp12 tp6 vss rppd w=4u l=49.135u
XRP3 tp6 tp0 vss rppd w=4u l=61.435u
XRP4 tp0 out_n vss rppd w=4u l=185.535u
XRN1 inn tn12 vss rppd w=4u l=70.035u
XRN2 tn12 tn6 vss rppd w=4u l=49.135u
XRN3 tn6 tn0 vss rppd w=4u l=61.435u
XRN4 tn0 out_p vss rppd w=4u l=185.535u
"""


def test_reads_both_strings():
    assert taps.read_strings(NETLIST) == (4.0, [70.035, 49.135, 61.435, 185.535])


def test_unequal_strings_fail():
    with pytest.raises(taps.TapError, match="XRP2 and XRN2"):
        taps.read_strings(NETLIST.replace("XRN2 tn12 tn6 vss rppd w=4u l=49.135u", "XRN2 tn12 tn6 vss rppd w=4u l=49u"))


def test_missing_segment_fails():
    with pytest.raises(taps.TapError, match="XRN4"):
        taps.read_strings(NETLIST.replace("XRN4", "* XRN4"))


def test_rewrite_replaces_only_listed_lines():
    lines = taps.spice_lines(4.0, [70.0, 49.0, 61.0, 185.0], [46.8, 55.8, 49.9, 28.8])
    text = taps.rewrite(NETLIST + "XCP1 inp tp12 cap_cmim w=1u l=1u\nXCP2 tp12 tp6 cap_cmim w=1u l=1u\n"
                        "XCP3 tp6 tp0 cap_cmim w=1u l=1u\nXCP4 tp0 out_n cap_cmim w=1u l=1u\n"
                        "XCN1 inn tn12 cap_cmim w=1u l=1u\nXCN2 tn12 tn6 cap_cmim w=1u l=1u\n"
                        "XCN3 tn6 tn0 cap_cmim w=1u l=1u\nXCN4 tn0 out_p cap_cmim w=1u l=1u\n", lines)
    assert "XRP1 inp tp12 vss rppd w=4u l=70.000u" in text
    assert "XCN4 tn0 out_p cap_cmim w=28.80u l=28.80u" in text
    assert text.startswith("* strings\n")
    with pytest.raises(taps.TapError, match="XCP1"):
        taps.rewrite(NETLIST, lines)


def test_corner_gains_from_log():
    gains = taps.corner_gains((CASES / "signoff_sim_gain_corners.txt").read_text())
    assert list(gains) == ["typical", "slow_cold", "slow_hot", "fast_hot", "fast_cold", "fs_hot_low"]
    assert gains["fs_hot_low"]["gain12"] == pytest.approx(11.864)


def test_corner_gains_refuse_a_crash():
    with pytest.raises(taps.TapError, match="failed"):
        taps.corner_gains((CASES / "signoff_sim_gain_crash.txt").read_text())


def test_corner_gains_refuse_a_missing_step():
    with pytest.raises(taps.TapError, match="gain12"):
        taps.corner_gains((CASES / "signoff_sim_gain_missing.txt").read_text())
