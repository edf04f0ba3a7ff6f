"""Shared test helpers"""

import os
import shutil
from pathlib import Path

import pytest


def kit_file(tool: str, relative: str) -> Path:
    """Return a file of the sky130A kit, failing the test when the tool or the kit is missing."""
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / relative
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path
