import os
import subprocess
import sys
from pathlib import Path

import pytest

FINDER = Path(__file__).parent.parent / "tools" / "python312"
INTERPRETER = Path(sys.executable).resolve()


@pytest.fixture
def other(tmp_path):
    """A stand-in for an interpreter of another version, which the finder must pass over: it runs, and fails
    the finder's version test as a Python 3.13 does."""
    path = tmp_path / "standin" / "python3.13"
    path.parent.mkdir()
    path.write_text("#!/bin/sh\nexit 1\n")
    path.chmod(0o755)
    return path


def find(tmp_path, on_path=None, pyenv_versions=()):
    """Run the finder with a PATH of its own: a python3.12 there links to on_path, and a pyenv root holds pyenv_versions."""
    folder = tmp_path / "bin"
    folder.mkdir()
    if on_path:
        (folder / "python3.12").symlink_to(on_path)
    root = tmp_path / "pyenv"
    for version, target in pyenv_versions:
        (root / "versions" / version / "bin").mkdir(parents=True)
        (root / "versions" / version / "bin" / "python3.12").symlink_to(target)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("PYENV")}
    environment |= {"PATH": f"{folder}:/usr/bin:/bin", "HOME": str(tmp_path)}
    if pyenv_versions:
        environment["PYENV_ROOT"] = str(root)
    return subprocess.run(["/bin/bash", FINDER], env=environment, capture_output=True, text=True, timeout=60)


def test_python312_on_path_is_taken(tmp_path):
    done = find(tmp_path, on_path=INTERPRETER)
    assert done.returncode == 0 and done.stdout.strip() == str(tmp_path / "bin" / "python3.12")


def test_another_version_named_python312_is_passed_over_for_pyenv(tmp_path, other):
    done = find(tmp_path, on_path=other, pyenv_versions=[("3.12.1", INTERPRETER)])
    assert done.returncode == 0 and done.stdout.strip() == str(tmp_path / "pyenv" / "versions" / "3.12.1" / "bin" / "python3.12")


def test_the_newest_working_pyenv_version_is_taken(tmp_path, other):
    done = find(tmp_path, pyenv_versions=[("3.12.9", INTERPRETER), ("3.12.10", INTERPRETER), ("3.12.11", other)])
    assert done.returncode == 0 and done.stdout.strip().endswith("/versions/3.12.10/bin/python3.12")


def test_neither_path_nor_pyenv_stops_with_what_is_missing(tmp_path):
    done = find(tmp_path)
    assert done.returncode == 1 and not done.stdout
    assert "no python3.12 on PATH" in done.stderr and "no pyenv on PATH and PYENV_ROOT is not set" in done.stderr


def test_a_pyenv_without_312_is_named(tmp_path, other):
    done = find(tmp_path, on_path=other, pyenv_versions=[("3.11.7", other)])
    assert done.returncode == 1
    assert "does not run as Python 3.12" in done.stderr and "pyenv holds no Python 3.12" in done.stderr
