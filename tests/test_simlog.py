"""signoff sim output reader tests"""

from pathlib import Path

import pytest

from sizing import simlog

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def read(name):
    return (CASES / name).read_text()


# Figures and rows

def test_known_line_gives_every_figure_and_row():
    log = simlog.parse(read("signoff_sim_loop.txt"), "loop")
    print("figures", log.figures)
    assert log.figures == {("ss_cold_low_bcs", "fc"): 4.0852e7, ("ss_cold_low_bcs", "phc"): -113.8,
                           ("ss_cold_low_bcs", "pm_deg"): 66.202}
    row = log.rows["loop_pm"]
    assert (row.verdict, row.value, row.unit, row.limit, row.where) == (
        "met on the schematic", 66.2018, "deg", "at least 55", "ss_cold_low_bcs")
    assert not log.errors


def test_missed_row_keeps_its_value_and_limit():
    log = simlog.parse(read("signoff_sim_openloop_missed.txt"), "openloop")
    row = log.rows["ota_gain"]
    assert row.verdict.startswith("missed")
    assert row.value == pytest.approx(50.4433)
    assert row.limit == "at least 62"


def test_sweep_setting_stays_in_where():
    log = simlog.parse(read("signoff_sim_startup.txt"), "startup")
    assert log.figures == {("typical tramp=1e-06", "startup_us"): 0.12954}
    assert log.rows["startup"].where == "typical tramp=1e-06"


def test_negative_and_exponent_values():
    log = simlog.parse("gain fast_cold: gain0_db=-6.8254e-02, gain12_db=1.1929e+01\n", "gain")
    assert log.figures[("fast_cold", "gain0_db")] == pytest.approx(-0.068254)
    assert log.figures[("fast_cold", "gain12_db")] == pytest.approx(11.929)


def test_mismatch_spread():
    log = simlog.parse(read("signoff_sim_gain_mismatch.txt"), "gain")
    spread = log.spreads[("typical", "gain12_db")]
    print("spread", spread)
    assert (spread.least, spread.greatest, spread.sigma) == (11.909, 12.016, 0.032)
    assert log.spreads[("typical", "gain0_db")].least == pytest.approx(-0.10001)


# Failed and unreadable runs

def test_missing_figure_is_not_measured():
    log = simlog.parse(read("signoff_sim_gain_missing.txt"), "gain")
    assert ("typical", "gain12_db") not in log.figures
    assert log.rows["gain12"].verdict == "not measured"
    assert log.rows["gain12"].value is None


def test_crash_goes_to_errors():
    log = simlog.parse(read("signoff_sim_gain_crash.txt"), "gain")
    assert not log.figures
    assert len(log.errors) == 1 and "Too few parameters" in log.errors[0]


def test_garbled_figure_fails():
    with pytest.raises(simlog.SimLogError, match="5.96#59"):
        simlog.parse(read("signoff_sim_gain_garbled.txt"), "gain")


@pytest.mark.parametrize("line", [
    "gain typical: gain0_db=nan",
    "gain typical: gain0_db=-0.04, gain6_db",
    "row gain0, met on the schematic: about right",
    "row gain0, waived: -0.04 dB (at least -0.15) at typical",
    "loop typical: pm_deg=66.2",
    "something else entirely",
])
def test_unreadable_lines_fail(line):
    print("line", line)
    with pytest.raises(simlog.SimLogError):
        simlog.parse(line + "\n", "gain")


def test_signoff_error_is_kept():
    log = simlog.parse("SIGNOFF ERROR: there is no corner nokit_hot\n", "gain")
    assert log.errors == ["SIGNOFF ERROR: there is no corner nokit_hot"]


# ngspice logs and configurations

def test_sample_log_figures():
    found = simlog.sample_figures(read("ngspice_gain_sample.log"), ["gain0_db", "gain6_db", "gain12_db"])
    assert found == {"gain0_db": -0.102162, "gain6_db": 5.89794, "gain12_db": 11.8598}


def test_sample_log_missing_figure_fails():
    with pytest.raises(simlog.SimLogError, match="gain12_db"):
        simlog.sample_figures(read("ngspice_gain_sample_missing.log"), ["gain0_db", "gain12_db"])


def test_sample_log_nan_fails():
    with pytest.raises(simlog.SimLogError, match="non-finite"):
        simlog.sample_figures(read("ngspice_gain_sample_nan.log"), ["gain6_db"])


def test_config_includes_are_merged():
    corners, rows = simlog.load_config("signoff/illa.toml", ROOT)
    names = [corner["name"] for corner in corners]
    print("corners", names)
    assert "typical" in names and "fs_hot_low" in names
    assert simlog.rows_by_figure(rows, "gain")["gain12_db"] == ["gain12"]


def test_missing_config_fails(tmp_path):
    (tmp_path / "top.toml").write_text('include = "nokit.toml"\n')
    with pytest.raises(simlog.SimLogError, match="nokit.toml"):
        simlog.load_config("top.toml", tmp_path)


# Netlist origin of a run

CELLS = ["illa_bias", "illa_ota", "illa_cmfb", "illa_network"]


def test_origin_names_drawn_and_schematic_cells():
    text = "gain typical: gain0_db=0.01\nNot a sign-off. Schematic of illa_bias, illa_network; runs in build/x/spec\n"
    sentence = simlog.netlist_origin(text, CELLS)
    print(sentence)
    assert sentence.startswith("illa_ota, illa_cmfb are simulated from their extracted layouts")
    assert sentence.endswith("illa_bias, illa_network from their schematics.")


def test_origin_all_schematic():
    text = "Not a sign-off. Schematic of illa_bias, illa_ota, illa_cmfb, illa_network; runs in build/x\n"
    assert "not from a layout" in simlog.netlist_origin(text, CELLS)


def test_origin_refuses_missing_or_mixed_lines():
    with pytest.raises(simlog.SimLogError):
        simlog.netlist_origin("gain typical: gain0_db=0.01\n", CELLS)
    mixed = ("Not a sign-off. Schematic of illa_bias; runs in a\n"
             "Not a sign-off. Schematic of illa_bias, illa_ota; runs in b\n")
    with pytest.raises(simlog.SimLogError):
        simlog.netlist_origin(mixed, CELLS)


def test_origin_refuses_unknown_cell():
    with pytest.raises(simlog.SimLogError):
        simlog.netlist_origin("Not a sign-off. Schematic of nokit_cell; runs in a\n", CELLS)


def test_config_cells_reads_library(tmp_path):
    (tmp_path / "a.toml").write_text('[library]\ncells = ["illa_ota", "illa_cmfb"]\n')
    assert simlog.config_cells("a.toml", tmp_path) == ["illa_ota", "illa_cmfb"]
    (tmp_path / "b.toml").write_text('kind = "models"\n')
    with pytest.raises(simlog.SimLogError):
        simlog.config_cells("b.toml", tmp_path)


@pytest.mark.parametrize("word", ["Configured", "Extracted"])
def test_netlist_origin_with_every_cell_drawn(word):
    text = f"gain typical: gain0_db=0.01\nNot a sign-off. {word} netlists; runs in build/x/spec\n"
    sentence = simlog.netlist_origin(text, CELLS)
    print(sentence)
    assert sentence.startswith(", ".join(CELLS))
    assert "extracted layouts" in sentence and "schematic" not in sentence


def test_netlist_origin_refuses_an_unknown_netlist_line():
    with pytest.raises(simlog.SimLogError):
        simlog.netlist_origin("Not a sign-off. Imagined netlists; runs in build/x/spec\n", CELLS)


def test_netlist_origin_refuses_drawn_and_schematic_runs_together():
    mixed = ("Not a sign-off. Configured netlists; runs in a\n"
             "Not a sign-off. Schematic of illa_bias; runs in b\n")
    with pytest.raises(simlog.SimLogError):
        simlog.netlist_origin(mixed, CELLS)


class Finished:
    def __init__(self, returncode, stdout, stderr=""):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def test_checked_run(tmp_path):
    (tmp_path / "c.toml").write_text('[library]\ncells = ["illa_bias", "illa_ota", "illa_cmfb", "illa_network"]\n')
    good = "gain typical: gain0_db=0.01\nNot a sign-off. Configured netlists; runs in build/x/spec\n"
    log, origin = simlog.checked(Finished(0, good), "gain", "c.toml", tmp_path)
    assert log.figures and "extracted" in origin
    with pytest.raises(simlog.SimLogError):
        simlog.checked(Finished(2, good, "crashed"), "gain", "c.toml", tmp_path)
