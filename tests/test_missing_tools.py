import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


@pytest.mark.parametrize("test, tool", [
    ("tests/test_characterise_ngspice.py::test_failed_run_is_refused", "ngspice"),
    ("tests/test_characterise_verilog.py::test_latch_model_follows_d_while_open_and_holds_while_shut", "iverilog and vvp"),
])
def test_a_test_fails_and_names_its_missing_tool(test, tool):
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", test], cwd=ROOT,
                          env=os.environ | {"PATH": ""}, capture_output=True, text=True, timeout=300)
    assert done.returncode == 1, done.stdout
    assert re.search(r"(?m)^1 (failed|error) in ", done.stdout), done.stdout
    assert f"{tool} not on PATH" in done.stdout
