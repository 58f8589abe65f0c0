"""Shared test helpers."""

import importlib.util
import os

import pytest

from snetile.model import conditions


@pytest.fixture
def rejects_missing_and_garbled(tmp_path):
    """check(load, suffix, garbled): `load` fails with ModelError on a missing file and on `garbled` text."""
    def check(load, suffix, garbled):
        with pytest.raises(conditions.ModelError):
            load(str(tmp_path / f"none{suffix}"))
        bad = tmp_path / f"bad{suffix}"
        bad.write_text(garbled)
        with pytest.raises(conditions.ModelError):
            load(str(bad))
    return check


@pytest.fixture(scope="session")
def load_script():
    """load_script(name): the module scripts/NAME.py, for its functions."""
    return _load_script


def _load_script(name):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    spec = importlib.util.spec_from_file_location(name, os.path.join(root, "scripts", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
