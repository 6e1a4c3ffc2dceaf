import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import needed

ROOT = Path(__file__).parent.parent
TOOLS = ("signoff", "ngspice", "klayout", "magic", "netgen", "openroad", "rsync", "iverilog", "vvp")


def stand_in(path, text):
    path.write_text("#!/bin/sh\n" + text + "\n")
    path.chmod(0o755)


@pytest.fixture
def tree(tmp_path):
    """A copy of .ci/run beside stand-in tools, a stand-in make and a pending list."""
    needed("bash")
    (tmp_path / ".ci").mkdir()
    shutil.copy(ROOT / ".ci/run", tmp_path / ".ci/run")
    (tmp_path / "tools").mkdir()
    stand_in(tmp_path / "tools/python312", "echo /usr/bin/python3.12")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/pending").write_text("numberbank:stand_in                         a row of the stand-in list\n")
    (tmp_path / "pdk/ihp-sg13g2").mkdir(parents=True)
    bin = tmp_path / "bin"
    bin.mkdir()
    for tool in TOOLS:
        stand_in(bin / tool, "exit 0")
    return tmp_path


def run(tree, venv=0, test=0):
    stand_in(tree / "bin/make", f'case "$*" in venv) exit {venv} ;; "-k test") echo make test ran; exit {test} ;; esac; exit 3')
    return subprocess.run(["bash", str(tree / ".ci/run")], capture_output=True, text=True, timeout=60,
                          env={"PATH": f"{tree / 'bin'}:/usr/bin:/bin", "PDK_ROOT": str(tree / "pdk"), "HOME": str(tree)})


def test_ci_passes_when_every_stage_passes(tree):
    done = run(tree)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "make test ran" in done.stdout and "a row of the stand-in list" in done.stdout


@pytest.mark.parametrize("status", [1, 2])
def test_a_failing_test_stage_fails_ci_and_the_pending_list_is_still_printed(tree, status):
    done = run(tree, test=status)
    assert done.returncode == status, done.stdout + done.stderr
    assert f"== end of stage test, exit {status}" in done.stdout
    assert "a row of the stand-in list" in done.stdout


def test_a_failing_environment_stage_fails_ci_before_the_tests(tree):
    done = run(tree, venv=1)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "make test ran" not in done.stdout


def test_the_stage_function_returns_the_status_of_its_command():
    needed("bash")
    text = (ROOT / ".ci/run").read_text()
    function = text[text.index("stage() {"):text.index("\n}\n", text.index("stage() {")) + 3]
    script = f"set -euo pipefail\nTIMEFORMAT=\n{function}\ns=0\nstage x false || s=$?\necho $s\nstage y true\n"
    done = subprocess.run(["bash", "-c", script], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and done.stdout.splitlines()[-3] == "1", done.stdout
