import importlib.util
import os
import shutil
from pathlib import Path

import pytest

from mudbrick.kit import KITS, Kit

ROOT = Path(__file__).resolve().parent.parent


def load_script(relative):
    """A script of the project (not part of the package) as a module, for its tests."""
    path = ROOT / relative
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def kit():
    return Kit.load("sky130")


@pytest.fixture
def kit_folder(tmp_path):
    """A copy of the kit descriptions that a test may damage."""
    folder = tmp_path / "kits"
    shutil.copytree(KITS, folder)
    return folder


def pytest_report_header():
    return f"PDK_ROOT={os.environ.get('PDK_ROOT', '(not set)')}"
