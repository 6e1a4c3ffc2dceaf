import shutil

import pytest


def needed(*tools):
    """The paths of tools on PATH; a test that needs a missing one fails and names it, since a check that can't run is no pass."""
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not on PATH, which this test needs", pytrace=False)
    return [shutil.which(tool) for tool in tools]


@pytest.fixture
def ngspice():
    return needed("ngspice")[0]


@pytest.fixture
def iverilog():
    return needed("iverilog", "vvp")
