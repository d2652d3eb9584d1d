import pytest

from etalon_drift.kit import Kit


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def typical(kit):
    return kit.typical_liberty()
