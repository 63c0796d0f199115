"""A test marked needs("tool", ...) fails when a tool is missing: a check that can't run is never
skipped."""

import shutil

import pytest


def pytest_configure(config):
    config.addinivalue_line("markers", "needs(*tools): fails unless every tool is on PATH")


def pytest_runtest_setup(item):
    for marker in item.iter_markers("needs"):
        missing = [tool for tool in marker.args if shutil.which(tool) is None]
        if missing:
            pytest.fail(f"{', '.join(missing)} not installed, so this test can't run", pytrace=False)
