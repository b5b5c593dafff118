"""Datasheet results table tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import results  # noqa: E402

CASES = Path(__file__).parent / "cases"
CORNERS = ["typical", "slow_hot"]


def test_worst_sample_of_a_lower_limit_either_order():
    values = results.read_values(CASES / "values_samples.csv")
    worst = results.worst_by_corner({"min": 40}, values["psrr12"], CORNERS)
    assert worst == {"typical": 63.2, "slow_hot": 61.0}
    worst = results.worst_by_corner({"min": 40}, list(reversed(values["psrr12"])), CORNERS)
    assert worst == {"typical": 63.2, "slow_hot": 61.0}


def test_worst_of_an_upper_limit_either_order():
    values = results.read_values(CASES / "values_samples.csv")
    assert results.worst_by_corner({"max": 10}, values["startup"], CORNERS) == {"typical": 2.5}
    assert results.worst_by_corner({"max": 10}, list(reversed(values["startup"])), CORNERS) == {"typical": 2.5}


def test_window_keeps_the_figure_nearest_an_edge():
    row = {"min": 5.871, "max": 6.15}
    entries = [("typical sample 1", 5.90), ("typical sample 2", 6.13)]
    assert results.worst_by_corner(row, entries, CORNERS) == {"typical": 6.13}
    assert results.worst_by_corner(row, list(reversed(entries)), CORNERS) == {"typical": 6.13}


def test_sigma_place_names_its_corner():
    values = results.read_values(CASES / "values_samples.csv")
    assert results.worst_by_corner({"max": 2}, values["offset"], CORNERS) == {"typical": 0.99}


def test_unknown_corner_is_refused():
    with pytest.raises(results.ResultsError):
        results.worst_by_corner({"max": 1}, [("nokit_corner", 0.5)], CORNERS)


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_noheader.csv", "values_missing.csv"])
def test_bad_values_are_refused(name):
    with pytest.raises(results.ResultsError):
        results.read_values(CASES / name)


def test_model_card():
    assert results.read_card(CASES / "model_card_good.card") == {"a0": 2038.06, "gbw": 1.0071e8}
    with pytest.raises(results.ResultsError):
        results.read_card(CASES / "model_card_garbled.card")
