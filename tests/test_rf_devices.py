import os
import re

import pytest

from conftest import needed
from numberbank.characterise.ngspice import CharacteriseError
from numberbank.rf import devices, energy

# energy.py's figures must lie within the larger of these of the fit
AGREE = 0.01
AGREE_FF = 0.002


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    needed("ngspice")
    folder = tmp_path_factory.mktemp("rf_devices")
    return folder, devices.measure(folder)


def limit(figure):
    return max(AGREE * abs(figure), AGREE_FF)


def disagreements(fits, gate, diffusion):
    held = {"gate": gate, "diffusion": diffusion}
    found = []
    for one in fits:
        for index, (figure, constant) in enumerate(zip(one.figures, held[one.part][one.device], strict=True)):
            if abs(constant - figure) > limit(figure):
                found.append(f"{one.device} {one.part} figure {index}: {constant:g} where the fit gives {figure:.4g}")
    return found


def test_the_hand_calculation_holds_the_fitted_figures(measured):
    _, charges = measured
    fits = devices.fits(charges)
    assert {(one.device, one.part) for one in fits} == {(device, part) for device in energy.GATE for part in ("gate", "diffusion")}
    assert not disagreements(fits, energy.GATE, energy.DIFFUSION)
    assert all(one.relative <= devices.MISFIT and one.absolute <= devices.MISFIT_FF for one in fits)

    # each figure moved by hand just past its limit
    for one in fits:
        held = energy.GATE if one.part == "gate" else energy.DIFFUSION
        for index, figure in enumerate(one.figures):
            for sign in (1, -1):
                changed = list(held[one.device])
                changed[index] = figure + sign * 1.05 * limit(figure)
                moved = {**held, one.device: tuple(changed)}
                gate, diffusion = (moved, energy.DIFFUSION) if one.part == "gate" else (energy.GATE, moved)
                assert len(disagreements(fits, gate, diffusion)) == 1


def exact():
    figures = {("sg13_lv_nmos", "gate"): (9.0, 0.1), ("sg13_lv_pmos", "gate"): (9.2, -0.27),
               ("sg13_lv_nmos", "diffusion"): (0.8, 0.02, 0.47), ("sg13_lv_pmos", "diffusion"): (0.7, 0.025, 0.32)}
    return {run: sum(a * b for a, b in zip(figures[run.device, run.part], run.columns)) for run in devices.runs()}, figures


def misfitting(charges, victim, peak, relative):
    """charges plus a residual, grown from victim, that the fit cannot follow, so that its figures stay and its misfit is peak."""
    chosen = [run for run in charges if (run.device, run.part) == (victim.device, victim.part) and run.length in devices.LENGTHS]
    unit = [float(run == victim) for run in chosen]
    coefficients = devices.least_squares([run.columns for run in chosen], unit)
    residual = {run: value - sum(a * b for a, b in zip(coefficients, run.columns)) for run, value in zip(chosen, unit)}
    # the fit's relative misfit is of the disturbed charge, which the residual itself moves
    if relative:
        scale = min(peak * charges[run] / (abs(value) - peak * value) for run, value in residual.items() if value)
    else:
        scale = peak / max(abs(value) for value in residual.values())
    return charges | {run: charges[run] + value * scale for run, value in residual.items()}


def run_named(width, length, device, part):
    return next(run for run in devices.runs() if (run.width, run.length, run.device, run.part) == (width, length, device, part))


@pytest.mark.parametrize("victim, peak, relative, says", [
    (run_named(0.22, 0.13, "sg13_lv_pmos", "gate"), 0.059, True, None),
    (run_named(0.22, 0.13, "sg13_lv_pmos", "gate"), 0.061, True, r"\(6\.1%\)"),
    (run_named(2.0, 0.35, "sg13_lv_nmos", "gate"), 0.039, False, None),
    (run_named(2.0, 0.35, "sg13_lv_nmos", "gate"), 0.041, False, "lies 0.041 fF"),
])
def test_a_run_beyond_the_misfit_limits_fails_the_fit(victim, peak, relative, says):
    charges, figures = exact()
    disturbed = misfitting(charges, victim, peak, relative)
    if says:
        with pytest.raises(CharacteriseError, match=rf"{victim.device} gate: the run .*{says}.* from the fit, beyond 0.04 fF or 6%"):
            devices.fit(disturbed, victim.device, "gate")
        return
    found = devices.fit(disturbed, victim.device, "gate")
    assert found.figures == pytest.approx(figures[victim.device, "gate"])
    assert (found.relative if relative else found.absolute) == pytest.approx(peak)
    assert found.relative < devices.MISFIT and found.absolute < devices.MISFIT_FF


@pytest.mark.parametrize("change, says", [
    (lambda text: text, None),
    (lambda text: re.sub(r"(?m)^qg3\s*=.*\n", "", text), "no value for qg3"),
    (lambda text: re.sub(r"(?m)^(qd20\s*=\s*)\S+", r"\g<1>-7.7e-1x6", text), "cannot read qd20"),
    (lambda text: re.sub(r"(?m)^(qd20\s*=\s*)-", r"\1", text), r"the run d20 \(W 0.22 um, AD 0.35 um2, PD 3 um\) of sg13_lv_nmos drew -"),
])
def test_a_missing_or_garbled_measure_fails(measured, tmp_path, monkeypatch, change, says):
    folder, charges = measured
    log = tmp_path / "replayed.log"
    log.write_text(change((folder / f"{devices.NAME}.log").read_text()))
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\ncat {log}\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    if says is None:
        assert devices.measure(tmp_path / "runs") == charges
        return
    with pytest.raises(CharacteriseError, match=says):
        devices.measure(tmp_path / "runs")
