import shutil

import pytest

from numberbank.estimates import spec


def needed(*tools):
    """The paths of tools on PATH; a test that needs a missing one fails and names it, since a check that can't run is no pass."""
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not on PATH, which this test needs", pytrace=False)
    return [shutil.which(tool) for tool in tools]


def limits_file(root, text):
    path = root / spec.LIMITS
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


@pytest.fixture
def ngspice():
    return needed("ngspice")[0]


@pytest.fixture
def iverilog():
    return needed("iverilog", "vvp")
