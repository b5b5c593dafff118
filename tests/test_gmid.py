"""gm/ID table tests."""

from pathlib import Path

import numpy as np
import pytest

from sizing import gmid

CASES = Path(__file__).parent / "cases"
CASE_GRID = np.linspace(0.0, 0.02, 5)


def square_law_table(lengths_um, thresholds, gains, ratios):
    """Tables whose rows follow ID/W = k (VGS - VT)^2 with a constant gm/gds."""
    vgs = gmid.vgs_grid()
    rows = {"id_w": [], "gm_id": [], "gm_gds": []}
    for threshold, gain, ratio in zip(thresholds, gains, ratios):
        overdrive = np.clip(vgs - threshold, 1e-3, None)
        rows["id_w"].append(gain * overdrive ** 2)
        rows["gm_id"].append(2.0 / overdrive)
        rows["gm_gds"].append(np.full_like(vgs, ratio))
    tables = {key: np.array(value) for key, value in rows.items()}
    tables.update(lengths_um=np.array(lengths_um, float), width_um=np.array(10.0),
                  vds=np.array(0.6), vgs=vgs)
    return tables


# Derivatives

def test_exponential_gives_inverse_slope():
    slope_factor, thermal = 1.3, 0.025852
    vgs = gmid.vgs_grid()[:80]
    current = 1e-12 * np.exp(vgs / (slope_factor * thermal))
    ratio = gmid.gm_over_id(vgs, current) * slope_factor * thermal
    print(f"worst exponential error {np.max(np.abs(ratio - 1.0)):.2%}")
    assert np.all(np.abs(ratio - 1.0) < 0.01)


def test_square_law_gives_two_over_overdrive():
    threshold = 0.4
    vgs = gmid.vgs_grid()
    vgs = vgs[vgs > threshold + 0.02]
    current = 3e-4 * (vgs - threshold) ** 2
    expected = 2.0 / (vgs - threshold)
    assert np.allclose(gmid.gm_over_id(vgs, current), expected, rtol=1e-6)


def test_falling_current_is_refused():
    vgs = gmid.vgs_grid()[:40]
    current = 1e-6 * np.exp(-vgs / 0.04) - 2e-6
    with pytest.raises(ValueError):
        gmid.gm_over_id(vgs, current)


def test_output_conductance_sign_and_scale():
    low = np.array([1.00e-4, 2.00e-4])
    high = np.array([1.01e-4, 2.04e-4])
    assert np.allclose(gmid.output_conductance(low, high, 0.05), [2e-5, 8e-5])
    assert np.allclose(gmid.output_conductance(high, low, 0.05), [-2e-5, -8e-5])
    with pytest.raises(ValueError):
        gmid.output_conductance(low, high, 0.0)


def test_build_table_from_square_law():
    vgs = gmid.vgs_grid()
    vgs = vgs[vgs > 0.45]
    overdrive = vgs - 0.4
    current = 2e-3 * overdrive ** 2
    gds = 0.02 * current
    table = gmid.build_table(vgs, current - gds * 0.025, current, current + gds * 0.025, 10.0, 0.05)
    assert np.allclose(table["id_w"], current / 10.0)
    assert np.allclose(table["gm_id"], 2.0 / overdrive, rtol=1e-6)
    assert np.allclose(table["gm_gds"], 100.0 / overdrive, rtol=1e-6)
    with pytest.raises(ValueError):
        gmid.build_table(vgs, current + gds * 0.025, current, current - gds * 0.025, 10.0, 0.05)


# Inversion and lookup

def test_branch_skips_low_current_ripple():
    gm_id = np.array([30.0, 31.0, 30.5, 31.5, 28.0, 20.0, 12.0, 6.0])
    assert list(gmid.strong_branch(gm_id)) == [3, 4, 5, 6, 7]
    with pytest.raises(ValueError):
        gmid.strong_branch(np.array([5.0, 10.0, 20.0]))


def test_at_gmid_interpolates_and_refuses_out_of_range():
    gm_id = np.array([25.0, 20.0, 10.0, 5.0])
    values = np.array([1.0, 2.0, 4.0, 8.0])
    assert gmid.at_gmid(gm_id, values, 15.0) == pytest.approx(3.0)
    assert gmid.at_gmid(gm_id, values, 25.0) == pytest.approx(1.0)
    for target in (26.0, 4.0):
        with pytest.raises(ValueError):
            gmid.at_gmid(gm_id, values, target)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lookup_picks_table_of_that_length(order):
    lengths, thresholds, gains, ratios = [0.5, 2.0], [0.35, 0.45], [4e-5, 1e-5], [20.0, 80.0]
    pick = list(order)
    tables = square_law_table([lengths[i] for i in pick], [thresholds[i] for i in pick],
                              [gains[i] for i in pick], [ratios[i] for i in pick])
    for length, threshold, gain, ratio in zip(lengths, thresholds, gains, ratios):
        point = gmid.lookup(tables, length, 10.0, 50e-6)
        print(f"L = {length} um: W = {point['w_um']:.2f} um, VGS = {point['vgs']:.3f} V")
        assert point["vgs"] == pytest.approx(threshold + 0.2, abs=1e-3)
        assert point["w_um"] == pytest.approx(50e-6 / (gain * 0.04), rel=0.01)
        assert point["gm"] == pytest.approx(500e-6)
        assert point["gds"] == pytest.approx(500e-6 / ratio)


def test_lookup_refuses_bad_requests():
    tables = square_law_table([0.5, 2.0], [0.35, 0.45], [4e-5, 1e-5], [20.0, 80.0])
    with pytest.raises(ValueError):
        gmid.lookup(tables, 1.0, 10.0, 50e-6)
    with pytest.raises(ValueError):
        gmid.lookup(tables, 0.5, 5000.0, 50e-6)
    with pytest.raises(ValueError):
        gmid.lookup(tables, 0.5, 10.0, -50e-6)


# Files

def test_read_sweep_flips_source_current():
    current = gmid.read_sweep(CASES / "gmid_sweep_good.txt", CASE_GRID)
    assert np.allclose(current, [1e-9, 2e-9, 4e-9, 8e-9, 16e-9])


@pytest.mark.parametrize("name", ["gmid_sweep_empty.txt", "gmid_sweep_garbled.txt",
                                  "gmid_sweep_truncated.txt", "gmid_sweep_wrong_vector.txt",
                                  "gmid_sweep_nan.txt", "gmid_sweep_short_row.txt",
                                  "gmid_sweep_missing.txt"])
def test_read_sweep_refuses_bad_file(name):
    with pytest.raises(gmid.SweepError):
        gmid.read_sweep(CASES / name, CASE_GRID)


def test_read_sweep_refuses_other_grid():
    with pytest.raises(gmid.SweepError):
        gmid.read_sweep(CASES / "gmid_sweep_good.txt", CASE_GRID * 2.0)


def test_tables_round_trip(tmp_path):
    tables = square_law_table([0.5, 2.0], [0.35, 0.45], [4e-5, 1e-5], [20.0, 80.0])
    gmid.save_tables(tmp_path / "gmid_nmos.npz", tables)
    loaded = gmid.load_tables(tmp_path / "gmid_nmos.npz")
    for key in gmid.TABLE_KEYS:
        assert np.array_equal(loaded[key], tables[key])


def test_load_tables_refuses_bad_file(tmp_path):
    tables = square_law_table([0.5, 2.0], [0.35, 0.45], [4e-5, 1e-5], [20.0, 80.0])
    del tables["gm_gds"]
    np.savez(tmp_path / "partial.npz", **tables)
    tables = square_law_table([0.5, 2.0], [0.35, 0.45], [4e-5, 1e-5], [20.0, 80.0])
    tables["gm_id"] = tables["gm_id"][:1]
    np.savez(tmp_path / "shape.npz", **tables)
    for path in (tmp_path / "partial.npz", tmp_path / "shape.npz", tmp_path / "missing.npz",
                 CASES / "gmid_tables_garbled.npz"):
        with pytest.raises(gmid.SweepError):
            gmid.load_tables(path)


def test_lookup_command(tmp_path, capsys):
    tables = square_law_table([0.5, 2.0], [0.35, 0.45], [4e-5, 1e-5], [20.0, 80.0])
    gmid.save_tables(tmp_path / "gmid_nmos.npz", tables)
    status = gmid.main(["lookup", "nmos", "--l", "2", "--gmid", "10", "--id", "50e-6",
                        "--tables", str(tmp_path)])
    output = capsys.readouterr().out
    assert status == 0
    assert "W   = 125.0" in output
    assert "VGS = 0.65" in output
    assert gmid.main(["lookup", "pmos", "--l", "2", "--gmid", "10", "--id", "50e-6",
                      "--tables", str(tmp_path)]) != 0
