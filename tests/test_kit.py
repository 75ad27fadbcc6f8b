# ============================================================================
# test_kit.py : kit name and kit folder checks
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from blocksizer.kit import KitError, kit_root

PROJECT = Path(__file__).resolve().parents[1]


def test_wrong_kit_named(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError) as error:
        kit_root()
    assert "nokit" in str(error.value)
    assert "ihp-sg13g2" in str(error.value)


def test_wrong_kit_stops_build(tmp_path):
    environment = dict(os.environ, PDK="nokit")
    result = subprocess.run([sys.executable, "-m", "blocksizer", "build", "--out", str(tmp_path)],
                            cwd=PROJECT, env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 2, result.stderr
    assert "nokit" in result.stderr
    assert list(tmp_path.rglob("*")) == []


def test_kit_root_unset(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_root()
