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


def main_without_simulation(module, found, corner, root, monkeypatch):
    """Runs an estimate's main at corner under root with found in place of its simulation, and returns its exit."""
    monkeypatch.chdir(root)
    monkeypatch.setattr(module, "estimate", lambda *args, **options: found)
    monkeypatch.setattr("sys.argv", [module.__name__, "--corner", corner])
    with pytest.raises(SystemExit) as stop:
        module.main()
    return stop.value.code


@pytest.fixture
def ngspice():
    return needed("ngspice")[0]


@pytest.fixture
def iverilog():
    return needed("iverilog", "vvp")
