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


# Stripes

RPPD = taps.Rppd(4.0, 64.8, 17.5)


def test_segment_is_units_and_a_trim():
    unit = RPPD.resistance(21.0)
    count, trim = taps.stripes(3 * unit + RPPD.resistance(6.8), RPPD, 21.0)
    print(count, trim)
    assert (count, trim) == (3, pytest.approx(6.8))


def test_whole_units_need_no_trim():
    assert taps.stripes(2 * RPPD.resistance(21.0), RPPD, 21.0) == (2, 0.0)


def test_short_trim_takes_a_unit_along():
    # 1 um of trim is mostly heads, so the trim grows to a unit and 1 um instead
    count, trim = taps.stripes(3 * RPPD.resistance(21.0) + RPPD.resistance(1.0), RPPD, 21.0)
    print(count, trim)
    assert count == 2
    assert trim >= taps.MIN_TRIM_UM
    assert RPPD.resistance(trim) == pytest.approx(RPPD.resistance(21.0) + RPPD.resistance(1.0), abs=0.2)


def test_segment_under_a_short_trim_fails():
    with pytest.raises(taps.TapError):
        taps.stripes(RPPD.resistance(1.0), RPPD, 21.0)


# Netlist and log

NETLIST = """* strings
XRP1_1 inp p1_1 vss rppd w=4u l=21.000u
XRP1_T p1_1 tp12 vss rppd w=4u l=6.825u
XRP2_1 tp12 tp6 vss rppd w=4u l=21.000u
XRP3_1 tp6 p3_1 vss rppd w=4u l=21.000u
XRP3_T p3_1 tp0 vss rppd w=4u l=18.845u
XRP4_1 tp0 p4_1 vss rppd w=4u l=21.000u
XRP4_2 p4_1 out_n vss rppd w=4u l=21.000u
XRN1_1 inn n1_1 vss rppd w=4u l=21.000u
XRN1_T n1_1 tn12 vss rppd w=4u l=6.825u
XRN2_1 tn12 tn6 vss rppd w=4u l=21.000u
XRN3_1 tn6 n3_1 vss rppd w=4u l=21.000u
XRN3_T n3_1 tn0 vss rppd w=4u l=18.845u
XRN4_1 tn0 n4_1 vss rppd w=4u l=21.000u
XRN4_2 n4_1 out_p vss rppd w=4u l=21.000u
"""
CAPS = "".join(f"XC{side}{index} {a} {b} cap_cmim w=1u l=1u\n" for side, nodes in taps.SIDES.items()
               for index, a, b in zip(taps.SEGMENTS, nodes, nodes[1:]))


def test_reads_both_strings():
    strings = taps.read_strings(NETLIST)
    print(strings)
    assert (strings.width_um, strings.unit_um) == (4.0, 21.0)
    assert strings.segments == [[21.0, 6.825], [21.0], [21.0, 18.845], [21.0, 21.0]]
    assert strings.resistances(RPPD)[0] == pytest.approx(RPPD.resistance(21.0) + RPPD.resistance(6.825))


def test_reads_a_lone_stripe_a_segment():
    old = "".join(f"XR{side}{index} {a} {b} vss rppd w=4u l=50u\n" for side, nodes in taps.SIDES.items()
                  for index, a, b in zip(taps.SEGMENTS, nodes, nodes[1:]))
    strings = taps.read_strings(old)
    assert strings.unit_um is None
    assert strings.segments == [[50.0]] * 4


def test_unequal_strings_fail():
    with pytest.raises(taps.TapError, match="XRP3 and XRN3"):
        taps.read_strings(NETLIST.replace("XRN3_T n3_1 tn0 vss rppd w=4u l=18.845u", "XRN3_T n3_1 tn0 vss rppd w=4u l=18u"))


def test_units_of_two_lengths_fail():
    with pytest.raises(taps.TapError, match="unit stripes"):
        taps.read_strings(NETLIST.replace("XRP2_1 tp12 tp6 vss rppd w=4u l=21.000u", "XRP2_1 tp12 tp6 vss rppd w=4u l=20u")
                          .replace("XRN2_1 tn12 tn6 vss rppd w=4u l=21.000u", "XRN2_1 tn12 tn6 vss rppd w=4u l=20u"))


def test_missing_segment_fails():
    with pytest.raises(taps.TapError, match="XRN4"):
        taps.read_strings(NETLIST.replace("XRN4_", "* XRN4_"))


def test_string_lines_chain_the_stripes():
    lines = taps.string_lines("N", 4.0, 21.0, [(2, 6.825), (1, 0.0), (1, 18.845), (3, 5.0)])
    print("\n".join(lines))
    assert lines[:3] == ["XRN1_1 inn n1_1 vss rppd w=4u l=21.000u",
                         "XRN1_2 n1_1 n1_2 vss rppd w=4u l=21.000u",
                         "XRN1_T n1_2 tn12 vss rppd w=4u l=6.825u"]
    assert lines[3] == "XRN2_1 tn12 tn6 vss rppd w=4u l=21.000u"
    assert lines[-1] == "XRN4_T n4_3 out_p vss rppd w=4u l=5.000u"
    assert len(lines) == 3 + 1 + 2 + 4


def test_rewrite_replaces_the_strings_and_caps():
    strings = {side: taps.string_lines(side, 4.0, 21.0, [(3, 6.0), (2, 6.0), (2, 18.0), (8, 15.0)]) for side in taps.SIDES}
    caps = taps.cap_lines([46.6, 55.8, 49.9, 28.8])
    text = taps.rewrite(NETLIST + "\n* shunts\n" + CAPS, strings, caps)
    print(text)
    assert "XRP1_3 p1_2 p1_3 vss rppd w=4u l=21.000u" in text
    assert "XRP4_1 tp0 p4_1" in text and "XRP4_2 p4_1 out_n" not in text
    assert "XCN4 tn0 out_p cap_cmim w=28.80u l=28.80u" in text
    assert text.startswith("* strings\nXRP1_1 ")
    assert taps.read_strings(text).segments[3] == [21.0] * 8 + [15.0]
    with pytest.raises(taps.TapError, match="XCP1"):
        taps.rewrite(NETLIST, strings, caps)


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
