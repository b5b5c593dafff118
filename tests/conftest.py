"""Shared fixtures"""

import subprocess
import sys
from pathlib import Path

import pytest

from layout import illa_amp

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def drawn_amplifier(tmp_path_factory):
    """A folder holding the four drawn blocks and the top cell illa_amp, and illa_amp's build result."""
    folder = tmp_path_factory.mktemp("amplifier")
    for block in illa_amp.NETS:
        subprocess.run([sys.executable, str(ROOT / f"layout/{block}.py"), "--out", str(folder / f"{block}.gds")],
                       cwd=ROOT, check=True)
    return folder, illa_amp.build(folder, folder / "illa_amp.gds")
