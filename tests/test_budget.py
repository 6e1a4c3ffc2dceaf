import math
import re
from pathlib import Path
import tomllib

import pytest

from numberbank.rf import budget
from numberbank.rf.budget import Run

ROOT = Path(__file__).parent.parent


def run(name, cpu_s, stage="stage", after=(), corner="tt"):
    """A run of the block's options that takes cpu_s at the committed rates."""
    return Run(name, corner, (cpu_s - budget.FIXED_S) / budget.BLOCK_RATE[corner], 0, stage, after)


def longer(found, ns=1.0):
    return Run(found.name, found.corner, found.block_ns + ns, found.signoff_ns, found.stage, found.after, found.block)


def figures(runs):
    largest = max(runs, key=lambda run: run.cpu_s)
    return (f"largest run {largest.cpu_s / 60:.2f} CPU-minutes ({largest.name} at {largest.corner}), "
            f"chain {budget.chain_s(runs) / 60:.2f} minutes, total {budget.total_s(runs) / 60:.2f} CPU-minutes")


@pytest.mark.xfail(strict=True, reason="listed miss numberbank:budget:run in signoff/pending")
def test_the_landing_is_within_the_run_limit():
    runs = budget.landing()
    assert not budget.long_runs(runs), figures(runs)


@pytest.mark.xfail(strict=True, reason="listed miss numberbank:budget:chain in signoff/pending")
def test_the_landing_is_within_the_chain_limit():
    runs = budget.landing()
    assert not budget.long_chain(runs), figures(runs)


@pytest.mark.xfail(strict=True, reason="listed miss numberbank:budget:total in signoff/pending")
def test_the_landing_is_within_the_total():
    runs = budget.landing()
    assert not budget.over_total(runs), figures(runs)


def test_a_run_at_its_limit_passes_and_one_ns_more_fails():
    at = Run("alone", "ss", (budget.RUN_LIMIT_S - budget.FIXED_S) / budget.BLOCK_RATE["ss"], 0, "stage")
    assert budget.long_runs([at]) == []
    assert [label for label, _ in budget.long_runs([longer(at)])] == ["stage alone ss"]


def test_a_chain_at_its_limit_passes_and_one_ns_more_fails():
    step = (budget.CHAIN_LIMIT_S - budget.COPY_S) / 3
    runs = [run("first", step), run("second", step, after=("first",)), run("third", step, after=("second",))]
    assert budget.long_chain(runs) == []
    assert budget.long_chain(runs[:2] + [longer(runs[2])])


def test_a_total_at_its_limit_passes_and_one_ns_more_fails():
    runs = [run(f"side{k}", budget.TOTAL_LIMIT_S / 12) for k in range(12)]
    assert budget.over_total(runs) == []
    assert budget.over_total(runs[1:] + [longer(runs[0])])


def test_a_stage_takes_its_longest_path_when_that_is_longer():
    runs = [run("first", 500), run("second", 400, after=("first",)), run("beside", 300)]
    assert budget.longest_path(runs) == pytest.approx(900)
    assert budget.stage_s(runs) == pytest.approx(900)
    assert budget.chain_s(runs) == pytest.approx(900 + budget.COPY_S)


def test_a_stage_takes_its_schedule_on_the_cores_when_that_is_longer():
    # first and seven sides start at once, a side takes the core that first frees at 500, and the other six sides
    # and second start at 600, so the last sides end at 1200, after the CPU over the cores (1162.5)
    runs = [run("first", 500), run("second", 400, after=("first",))] + [run(f"side{k}", 600) for k in range(14)]
    assert budget.longest_path(runs) == pytest.approx(900)
    assert budget.stage_s(runs) == pytest.approx(1200)
    assert budget.chain_s(runs + [run("next", 200, stage="next")]) == pytest.approx(1200 + 200 + budget.COPY_S)


def test_a_stage_starts_the_longest_path_first():
    # with one core, the long chain goes first and the side run last, in either order of the list
    runs = [run("side", 200), run("first", 100), run("second", 300, after=("first",))]
    for order in (runs, runs[::-1]):
        assert budget.stage_s(order, cores=1) == pytest.approx(600)
    assert budget.stage_s(runs, cores=2) == pytest.approx(400)


@pytest.mark.parametrize("corner, block_ns", [("tt", -1.0), ("tt", None), ("fs", 1.0)])
def test_a_run_without_a_count_or_a_rate_fails(corner, block_ns):
    with pytest.raises(ValueError):
        Run("wrong", corner, block_ns, 0, "stage")


def test_a_time_out_is_twice_the_slowest_corner():
    runs = [run("array.pass1", 100), run("array.pass2", 100), run("array.pass1", 250, corner="ss"), run("pulse.chain", 600)]
    assert budget.minutes("array", runs=runs) == 2 * math.ceil(250 / 60)


def rows(table):
    found = []
    for line in table.splitlines():
        if start := re.match(r"   \* -(.*)", line):
            found.append([start[1].strip()])
        elif cell := re.match(r"     -(.*)", line):
            found[-1].append(cell[1].strip())
    return found


def tables():
    text = (ROOT / "doc/benches.rst").read_text().split("Simulation budget\n-----------------\n")[1]
    found = {}
    for table in text.split(".. list-table::")[1:]:
        header, *body = rows(table.split("\n\n", 2)[1])
        found[header[0]] = body
    return found


def plain(text):
    return text.replace("``", "")


def test_the_documented_rates_are_the_modules():
    found = {plain(row[0]): row[1:5] for row in tables()["committed rate"]}
    assert found["block options"] == [f"{budget.BLOCK_RATE[corner]:g}" for corner in budget.RATE_CORNERS]
    assert found["signoff's options"] == [f"{budget.SIGNOFF_RATE[corner]:g}" for corner in budget.RATE_CORNERS]
    assert found["fixed cost"] == [f"{budget.FIXED_S:g}"] * 3 + [f"{budget.CLKEDGE_FIXED_S:g}"]


BENCHES = {"R-to-bitline test": ("rf16x8", "rtobitline"),
           "array on rf16x8_kit": ("rf16x8_kit", "array"), "array": ("rf16x8", "array"), "clkedge": ("rf16x8", "clkedge"),
           "clkramp": ("rf16x8", "clkramp"), "pulse": ("rf16x8", "pulse"),
           "hold": ("rf16x8", "hold"), "Liberty measurement": ("rf16x8", "liberty"), "fault run": ("rf16x8", "short_pulse_chain")}


def counted(runs, corner):
    chosen = [run for run in runs if run.corner == corner]
    if not chosen:
        return ""
    block, signoff = sum(run.block_ns for run in chosen), sum(run.signoff_ns for run in chosen)
    return f"{block:.1f} + {signoff:.1f}" if signoff else f"{block:.1f}"


def test_the_documented_budget_is_the_modules():
    runs = budget.landing()
    documented = {plain(row[0]): row for row in tables()["run"]}
    assert sorted(documented) == sorted(BENCHES)
    for name, (block, bench) in BENCHES.items():
        chosen = [run for run in runs if run.block == block and run.bench == bench]
        wanted = [counted(chosen, corner) for corner in budget.RATE_CORNERS] + [str(len(chosen)), f"{budget.total_s(chosen) / 60:.1f}"]
        assert documented[name][2:] == wanted, name
    assert len(runs) == sum(int(row[6]) for row in documented.values())

    checks = {plain(row[0]).split(" (")[0]: row[1] for row in tables()["check"]}
    assert checks == {"largest run": f"{max(run.cpu_s for run in runs) / 60:.1f} CPU-minutes",
                      "chain": f"{budget.chain_s(runs) / 60:.1f} minutes",
                      "total": f"{budget.total_s(runs) / 60:.1f} CPU-minutes"}


def test_the_array_benchs_time_out_is_the_budgets():
    config = tomllib.loads((ROOT / "signoff/rf16x8.toml").read_text())
    found = {bench["name"]: bench.get("minutes") for bench in config["bench"]}
    assert found == {name: budget.minutes(name) for name in ("array", "clkedge", "clkramp")}


def test_the_test_target_does_not_run_make_cost_which_the_budget_leaves_out():
    found = re.search(r"(?m)^pytest: (.*)$", (ROOT / "Makefile").read_text())
    assert found and "cost" not in found[1].split()
    assert not [run for run in budget.landing() if run.bench == "cost"]
