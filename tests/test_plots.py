"""Datasheet plot tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

GAIN = "# written by a test\nfrequency_hz,typical_gain0_db,typical_gain6_db,typical_gain12_db\n" + "".join(
    f"{10 ** (4 + index / 2):g},0.0,6.0,12.0\n" for index in range(12))
DISTORTION = ("corner,step,sweep,frequency_hz,target_vppd,output_vppd,thd_db,sfdr_db,status\n"
              "typical,gain12,amplitude,1e+06,0.8,0.8000,-93.9,94.1,ok\n"
              "typical,gain12,amplitude,1e+06,1,,,,failed\n")
NOISE = ("Noise from the transistors with illa_ota extracted.\n\n  frequency (Hz)  density (nV/rtHz)\n"
         + "".join(f"  {10 ** (2 + index):g}  {20 + index:.4f}\n" for index in range(12)) + "\nRun time 0.1 min.\n")


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_good_records_are_read(tmp_path):
    frequency, gains, corners = plots.read_gain(write(tmp_path, "gain.csv", GAIN))
    assert corners == ["typical"] and len(frequency) == 12 and gains[("typical", "gain12")][0] == 12.0
    rows = plots.read_distortion(write(tmp_path, "distortion.csv", DISTORTION))
    assert len(rows) == 1 and rows[0]["thd_db"] == -93.9
    frequency, density = plots.read_noise(write(tmp_path, "noise.txt", NOISE))
    assert frequency[0] == 100 and density[-1] == 31


@pytest.mark.parametrize("reader", [plots.read_gain, plots.read_distortion, plots.read_noise])
def test_missing_record_fails(tmp_path, reader):
    with pytest.raises(plots.RecordError, match="no such record"):
        reader(tmp_path / "absent")


@pytest.mark.parametrize("reader, text", [
    (plots.read_gain, GAIN.replace("6.0,12.0\n", "6.0,twelve\n", 1)),
    (plots.read_gain, GAIN.replace("typical_gain6_db", "typical_gain7_db")),
    (plots.read_gain, GAIN.splitlines()[0] + "\n" + GAIN.splitlines()[1] + "\n"),
    (plots.read_distortion, DISTORTION.replace("-93.9", "nan")),
    (plots.read_distortion, DISTORTION.replace(",ok", ",maybe")),
    (plots.read_distortion, DISTORTION.replace(",status", "")),
    (plots.read_noise, NOISE.replace("20.0000", "-1")),
    (plots.read_noise, NOISE.replace("density (nV/rtHz)", "density")),
    (plots.read_noise, NOISE.replace("extracted", "drawn")),
])
def test_garbled_record_fails(tmp_path, reader, text):
    with pytest.raises(plots.RecordError):
        reader(write(tmp_path, "record", text))


def test_committed_records_give_small_plots(tmp_path):
    assert plots.main(["--out", str(tmp_path)]) == 0
    for name in ("gain_vs_frequency.png", "thd_vs_amplitude.png", "noise_density.png"):
        size = (tmp_path / name).stat().st_size
        print(name, size)
        assert 5000 < size < 60000
