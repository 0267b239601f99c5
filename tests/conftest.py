"""Shared test fixtures."""

from pathlib import Path

import pytest

from kurtile import tech as techmod

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def root():
    """The repository's root folder."""
    return ROOT


@pytest.fixture(scope="session")
def cases():
    """The folder of small test inputs."""
    return ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def kit():
    """The sky130A tech read from PDK_ROOT."""
    return techmod.load()
