"""Drawn core blocks: every Gat.f marker lies on a Wave gate"""

import subprocess
import sys
from pathlib import Path

import pytest

from layout import gatf

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = {"illa_ota": ROOT / "layout/illa_ota.py", "illa_cmfb": ROOT / "layout/illa_cmfb.py"}


@pytest.mark.parametrize("name", list(BLOCKS))
def test_gatf_only_on_wave_gates(tmp_path, name):
    target = tmp_path / f"{name}.gds"
    subprocess.run([sys.executable, str(BLOCKS[name]), "--out", str(target)], cwd=ROOT, check=True)
    stray, count, gates = gatf.unexplained(target, name, tmp_path)
    print(f"{name}: {count} Gat.f markers on {gates} Wave gates, {len(stray)} elsewhere")
    assert gates > 0
    assert count == gates
    assert not stray
