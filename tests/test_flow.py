import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import needed

ROOT = Path(__file__).resolve().parents[1]
DEF = ROOT / "build/rf16x8/6_final.def"
SITE, PITCH = 480, 420


def routed():
    if not DEF.exists():
        pytest.fail(f"{DEF} is missing; make block builds it", pytrace=False)
    return DEF.read_text()


def test_a_core_narrower_than_the_array_script_fails(tmp_path):
    needed("openroad", "make")
    done = subprocess.run(["make", "-C", str(ROOT / "flow"), "route", "CORE_SITES=127", f"OUT={tmp_path}",
                           f"ABSTRACT={tmp_path}/rf16x8.lef", "THREADS=1"],
                          capture_output=True, text=True, env=os.environ | {"MAKEFLAGS": ""}, timeout=300)
    assert done.returncode != 0
    assert "the array script is for 128 sites a row, not 127" in done.stdout + done.stderr


def placed(text):
    """{instance: (cell, x, y)} of the placed and fixed instances of a DEF."""
    return {name: (cell, int(x), int(y)) for name, cell, x, y in
            re.findall(r"^\s+- (\S+) (\S+) \+ (?:SOURCE \w+ \+ )?(?:PLACED|FIXED|FIRM) \( (\d+) (\d+) \)", text, re.M)}


def test_word_rows_have_their_taps_at_both_ends_and_one_inside():
    cells = placed(routed())
    rows = {}
    for name, (cell, x, y) in cells.items():
        if re.fullmatch(r"tap_w\d+_\d", name):
            rows.setdefault(y, []).append(x)
    assert len(rows) == 16
    for xs in rows.values():
        xs = sorted(xs)
        assert len(xs) == 3 and xs[0] == 720 and xs[-1] == 720 + 126 * SITE
        assert max(later - earlier for earlier, later in zip(xs, xs[1:])) <= 36000


def test_bit_columns_align_from_row_to_row():
    cells = placed(routed())
    for bit in range(8):
        xs = {cells[f"w{word}_b{bit}_drive"][1] for word in range(16)}
        assert len(xs) == 1, (bit, sorted(xs))


def test_site_centres_lie_on_the_vertical_tracks_and_rows_on_the_horizontal_ones():
    text = routed()
    rows = [(int(x), int(y), orient) for x, y, orient in re.findall(r"^ROW \S+ nb_site (\d+) (\d+) (\w+)", text, re.M)]
    tracks = {(axis, layer): int(start) for axis, start, layer in re.findall(r"^TRACKS ([XY]) (\d+) DO \d+ STEP \d+ LAYER (\S+)", text, re.M)}
    assert rows and len(tracks) == 10
    for layer in ("Metal2", "Metal4"):
        assert all((x + SITE // 2 - tracks["X", layer]) % SITE == 0 for x, _, _ in rows), layer
    for layer in ("Metal1", "Metal3", "Metal5"):
        assert all((y - tracks["Y", layer]) % PITCH == 0 for _, y, _ in rows), layer


def test_both_macro_edges_are_vss_rows():
    rows = re.findall(r"^ROW \S+ nb_site \d+ \d+ (\w+)", routed(), re.M)
    assert len(rows) % 2 == 0 and rows[0] == "N" and rows[-1] == "FS"


def test_merge_fails_without_a_cells_gds(tmp_path):
    klayout, = needed("klayout")
    routed()
    gds = [str(path) for path in sorted((ROOT / "build/gds").glob("nb_*.gds")) if "nb_tie_1" not in path.name]
    lefs = [str(ROOT / "lef/nb_site.lef"), *map(str, sorted((ROOT / "lef").glob("nb_*_*.lef")))]
    tech = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
    kit_map = tech.parents[3] / "libs.tech/klayout/tech/sg13g2.map"
    done = subprocess.run([klayout, "-zz", "-r", str(ROOT / "flow/merge.py"), "-rd", f"design={DEF}",
                           "-rd", f"lefs={tech} {' '.join(lefs)}", "-rd", f"gds={' '.join(gds)}", "-rd", f"map={kit_map}",
                           "-rd", f"out={tmp_path / 'merged.gds'}"], capture_output=True, text=True, timeout=120)
    assert done.returncode != 0 and "no GDS for nb_tie_1" in done.stderr
    assert not (tmp_path / "merged.gds").exists()


def test_every_cell_pin_has_an_access_point_on_the_grid():
    log = ROOT / "build/rf16x8/route.log"
    if not log.exists():
        pytest.fail(f"{log} is missing; make block writes it", pytrace=False)
    text = log.read_text()
    counts = dict(re.findall(r"^#(stdCellPinNoAp|stdCellPinCnt)\s*=\s*(\d+)", text, re.M))
    assert counts.keys() == {"stdCellPinNoAp", "stdCellPinCnt"}, "the router printed no pin access summary"
    assert counts["stdCellPinNoAp"] == "0" and int(counts["stdCellPinCnt"]) > 0
    assert not re.search(r"off.?grid|DRT-0(073|089)", text, re.I)


def test_signal_pins_lie_on_a_parents_vertical_tracks_and_supply_pins_run_across_them():
    text = (ROOT / "rf/rf16x8.lef").read_text()
    pins = re.findall(r"PIN (\S+)\s.*?LAYER (\S+) ;\s*RECT\s+(\S+) (\S+) (\S+) (\S+)", text, re.S)
    assert len({name for name, *_ in pins}) == 28
    for name, layer, *box in pins:
        left, bottom, right, top = (round(float(value) * 1000) for value in box)
        if name in ("VDD", "VSS"):
            assert layer == "Metal5" and right - left > 10 * (top - bottom), name
        else:
            assert layer == "Metal2" and bottom == 0 and (left + right) // 2 % SITE == 0, name


def route_check(report, folder):
    tclsh, = needed("tclsh")
    script = folder / "check.tcl"
    script.write_text(f"source {ROOT / 'flow/route_drc.tcl'}\ncheck_route {report}\n")
    return subprocess.run([tclsh, str(script)], capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("report, says", [
    ("missing.rpt", "no detailed-route report"),
    ("route_drc_one.rpt", "left 1 violations"),
    ("route_drc_two.rpt", "left 2 violations"),
    ("route_drc_reworded.rpt", "cannot read line 1"),
])
def test_a_missing_report_a_violation_or_an_unread_line_fails_the_route(report, says, tmp_path):
    done = route_check(ROOT / "tests/cases/flow" / report, tmp_path)
    assert done.returncode != 0 and says in done.stderr


def test_an_empty_report_is_a_clean_route(tmp_path):
    (tmp_path / "clean.rpt").write_text("")
    done = route_check(tmp_path / "clean.rpt", tmp_path)
    assert done.returncode == 0 and done.stdout == "flow: 0 routing violations\n"


ROUTED = ("6_final.odb", "6_final.def", "6_final.v", "rf16x8.lef")


@pytest.mark.parametrize("report, clean", [("route_drc_one.rpt", False), ("route_drc_clean.rpt", True)])
def test_the_routed_outputs_are_written_only_after_a_clean_check(report, clean, tmp_path):
    tclsh, = needed("tclsh")
    script = tmp_path / "write.tcl"
    script.write_text(f"source {ROOT / 'flow/route_drc.tcl'}\n"
                      "foreach command {write_db write_def write_verilog} { proc $command {path} { close [open $path w] } }\n"
                      "proc write_abstract_lef {option path} { close [open $path w] }\n"
                      f"write_routed {ROOT / 'tests/cases/flow' / report} {tmp_path} {tmp_path / 'rf16x8.lef'}\n")
    done = subprocess.run([tclsh, str(script)], capture_output=True, text=True, timeout=60)
    assert (done.returncode == 0) == clean
    assert clean or "left 1 violations" in done.stderr
    assert [(tmp_path / name).exists() for name in ROUTED] == [clean] * len(ROUTED)


@pytest.mark.parametrize("status", [0, 1])
def test_the_route_recipe_leaves_no_outputs_of_an_earlier_route_nor_of_a_failed_one(status, tmp_path):
    make, = needed("make")
    outputs = [tmp_path / name for name in ROUTED]
    for path in outputs:
        path.touch()
        os.utime(path, (0, 0))
    # a stand-in for openroad that refuses to start over an earlier route's outputs, then writes all of them
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "openroad").write_text("#!/bin/sh\n"
                                    f"for path in {' '.join(map(str, outputs))}; do test ! -e $path || exit 3; done\n"
                                    f"touch {' '.join(map(str, outputs))}\n"
                                    f"exit {status}\n")
    (tools / "openroad").chmod(0o755)
    done = subprocess.run([make, "-C", str(ROOT / "flow"), "route", f"OUT={tmp_path}", f"ABSTRACT={outputs[-1]}"],
                          capture_output=True, text=True, timeout=60,
                          env=os.environ | {"MAKEFLAGS": "", "PATH": f"{tools}:{os.environ['PATH']}"})
    assert (done.returncode == 0) == (status == 0), done.stdout + done.stderr
    assert [path.exists() for path in outputs] == [not status] * len(outputs)
