"""Wave geometry tests."""

import math

import pytest

from sizing import wave

UM = 1e-6


# Wave relation

def test_table_one_device():
    width, length = wave.size(2.7 * UM, 5.01 * UM)
    print(f"Table I device: W = {width / UM:.3f} um, L = {length / UM:.3f} um, "
          f"W/L = {width / length:.3f}")
    assert width / length == pytest.approx(10.19, rel=0.005)
    assert length == pytest.approx(2.31 * UM, rel=1e-9)


@pytest.mark.parametrize("r1, r2", [(2.7, 5.01), (10.0, 13.0), (1.0, 1.05), (0.5, 4.0)])
def test_radii_inverts_size(r1, r2):
    width, length = wave.size(r1 * UM, r2 * UM)
    back1, back2 = wave.radii(width, length)
    assert back1 == pytest.approx(r1 * UM, rel=1e-9)
    assert back2 == pytest.approx(r2 * UM, rel=1e-9)


# Extraction rules

def test_arc_matches_equation_at_low_ratio():
    width, length = wave.size(10 * UM, 13 * UM)
    arc_width, arc_length = wave.arc_extracted(10 * UM, 13 * UM)
    assert arc_length == pytest.approx(3 * UM, rel=1e-9)
    assert arc_width == pytest.approx(math.pi * 23 * UM, rel=1e-9)
    assert 0.0 < (arc_width / arc_length) / (width / length) - 1.0 < 0.006


def test_octagon_at_radii_extracts_high():
    arc_width, arc_length = wave.arc_extracted(10 * UM, 13 * UM)
    octagon_width, octagon_length = wave.octagon_extracted(10 * UM, 13 * UM)
    excess = (octagon_width / octagon_length) / (arc_width / arc_length) - 1.0
    print(f"half-octagon at a = R: {excess:+.2%} against the arc")
    assert excess == pytest.approx(0.055, abs=0.002)
    assert octagon_width == pytest.approx(3.314 * 23 * UM, rel=1e-3)
    assert octagon_length == pytest.approx(3 * UM, rel=1e-9)


def test_octagon_apothems_reproduce_equation():
    width, length = wave.size(10 * UM, 13 * UM)
    a1, a2 = wave.octagon_apothems(width, length)
    print(f"apothems a1 = {a1 / (10 * UM):.4f} R1, a2 = {a2 / (10 * UM):.4f} R1")
    assert a1 == pytest.approx(0.934 * 10 * UM, rel=0.005)
    assert a2 == pytest.approx(1.234 * 10 * UM, rel=0.005)
    octagon_width, octagon_length = wave.octagon_extracted(a1, a2)
    assert octagon_width == pytest.approx(width, rel=1e-12)
    assert octagon_length == pytest.approx(length, rel=1e-12)


def test_octagon_apothems_refuse_short_wide_ratio():
    with pytest.raises(ValueError):
        wave.octagon_apothems(3.0 * UM, 1.0 * UM)


# Junctions

def test_junctions_of_known_device():
    junction = wave.junctions(1 * UM, 2 * UM, band=0.5 * UM)
    area = math.pi / 2.0 * (1.0 + 2.5 ** 2 - 2.0 ** 2) * UM ** 2
    perimeter = (2.0 + math.pi * 2.5 + 1.0) * UM
    assert junction["ad"] == pytest.approx(area, rel=1e-12)
    assert junction["as_"] == pytest.approx(area, rel=1e-12)
    assert junction["pd"] == pytest.approx(perimeter, rel=1e-12)
    assert junction["ps"] == pytest.approx(perimeter, rel=1e-12)


def test_junctions_grow_with_band():
    narrow = wave.junctions(1 * UM, 2 * UM, band=0.3 * UM)
    wide = wave.junctions(1 * UM, 2 * UM, band=0.6 * UM)
    assert wide["ad"] > narrow["ad"]
    assert wide["pd"] > narrow["pd"]


# Bad input

BAD_PAIRS = [(5.0 * UM, 4.0 * UM), (3.0 * UM, 3.0 * UM), (0.0, 1.0 * UM), (-1.0 * UM, 2.0 * UM),
             (float("nan"), 2.0 * UM), (1.0 * UM, float("inf")), ("2.7e-6", 5e-6),
             (None, 5e-6), (True, 5e-6)]


@pytest.mark.parametrize("function", [wave.size, wave.arc_extracted, wave.octagon_extracted,
                                      wave.junctions])
@pytest.mark.parametrize("first, second", BAD_PAIRS)
def test_pair_functions_refuse_garbled_input(function, first, second):
    with pytest.raises(ValueError):
        function(first, second)


@pytest.mark.parametrize("function", [wave.radii, wave.octagon_apothems])
@pytest.mark.parametrize("width, length", [(0.0, 1.0 * UM), (10.0 * UM, -1.0 * UM),
                                           (float("nan"), 1.0 * UM), ("10u", 1.0 * UM),
                                           (10.0 * UM, None)])
def test_size_functions_refuse_garbled_input(function, width, length):
    with pytest.raises(ValueError):
        function(width, length)


@pytest.mark.parametrize("band", [0.0, -0.5 * UM, float("nan"), "0.5u"])
def test_junctions_refuse_garbled_band(band):
    with pytest.raises(ValueError):
        wave.junctions(1 * UM, 2 * UM, band=band)


# Command line

def test_size_command(capsys):
    assert wave.main(["size", "2.7", "5.01"]) == 0
    output = capsys.readouterr().out
    assert "W/L = 10.16" in output
    assert "l=2.3100u" in output
    assert "as=" in output and "pd=" in output


def test_radii_command(capsys):
    assert wave.main(["radii", "71.845", "3"]) == 0
    assert "R1 = 10.000" in capsys.readouterr().out


def test_commands_refuse_garbled_input():
    assert wave.main(["size", "5", "4"]) != 0
    with pytest.raises(SystemExit) as exit_info:
        wave.main(["size", "abc", "4"])
    assert exit_info.value.code != 0
