"""Benches at points of our own: the points file, the deck, the figures, and a run beside signoff sim."""

import re
import subprocess
from dataclasses import replace

import pytest

from helpers import ROOT
from mictra import points
from mictra.points import PointsError

RUN = """
[[run]]
name = "loop-wiring-tt"
bench = "loop"
chips = ["rf100k", "rf47k"]
mos = "tt"
res = "typ"
cap = "bcs"
temp = 27
vdd = 3.3
wiring = true
figures = ["pm_pt_deg", "pm_au_deg"]
"""


def points_file(tmp_path, text=RUN):
    path = tmp_path / "points.toml"
    path.write_text(text)
    return path


def test_the_committed_points_load():
    runs = points.load()
    assert len({run.label for run in runs}) == len(runs)
    assert {run.bench for run in runs} <= {"loop", "ac"}


def test_a_run_is_made_for_each_chip(tmp_path):
    runs = points.load(points_file(tmp_path))
    assert [run.chip for run in runs] == ["rf100k", "rf47k"]
    assert runs[0].wiring == points.wiring()


@pytest.mark.parametrize("old, new, message", [
    ('mos = "tt"', 'mos = "xx"', "mos = 'xx' is not one of"),
    ('cap = "bcs"', 'cap = "high"', "cap = 'high' is not one of"),
    ('bench = "loop"', 'bench = "nobench"', "no bench benches/tia/nobench.spice"),
    ('chips = ["rf100k", "rf47k"]', "chips = []", "must not be empty"),
    ("temp = 27", 'temp = "hot"', "field 'temp' must be float"),
    ("wiring = true", "wiring = 1", "field 'wiring' must be bool"),
    ("vdd = 3.3\n", "", "needs exactly the fields"),
    ("[[run]]", "[[run]\n", "is not valid TOML"),
])
def test_a_broken_run_is_named(tmp_path, old, new, message):
    assert RUN.count(old) == 1
    with pytest.raises(PointsError, match=message):
        points.load(points_file(tmp_path, RUN.replace(old, new)))


def test_a_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(PointsError, match="No such file"):
        points.load(tmp_path / "absent.toml")
    with pytest.raises(PointsError, match="holds no"):
        points.load(points_file(tmp_path, "# nothing\n"))


def test_the_deck_puts_the_point_and_the_wiring_in_place(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    run = points.load(points_file(tmp_path))[0]
    text = points.deck(run, tmp_path / "tia.spice")
    lines = text.splitlines()
    assert lines[0].startswith("TIA loop gain")
    assert lines[1:7] == [
        ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt",
        ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ",
        ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs",
        ".temp 27", ".param vdd=3.3", f".include {tmp_path / 'tia.spice'}"]
    assert "$ROOT" not in text and f".include {ROOT}/benches/loads/electrode_pt.spice" in text
    assert "cwiring_first_b_pt xtia_pt.first_b 0 5e-14" in lines
    assert "cwiring_out_au out_au 0 3e-13" in lines
    assert lines.index("cwiring_vin_pt vin_pt 0 2e-13") < lines.index(".control")

    bare = points.deck(replace(run, wiring={}), tmp_path / "tia.spice")
    assert "cwiring" not in bare


LOG = """Circuit: tia loop gain
Warning: singular matrix:  check node xtia_au.comp
pm_pt_deg = 7.602760e+01
pm_au_deg = 9.774987e+01
"""


def test_figures_are_read_from_the_log():
    figures = points.read_figures(LOG, ("pm_pt_deg", "pm_au_deg"), "run")
    assert figures == {"pm_pt_deg": 76.0276, "pm_au_deg": 97.74987}


def test_a_figure_printed_from_another_plot_is_read_without_its_prefix():
    log = "idd_ramp_ua = 4.5e+01\ntran1.started = 1.000000e+00\n"
    assert points.read_figures(log, ("started",), "run") == {"started": 1.0}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("pm_au_deg = 9.774987e+01\n", ""), "no pm_au_deg"),
    (LOG.replace("9.774987e+01", "9.77x"), "is not a number"),
    (LOG + "Error: measure  ugf_au  :  out of interval\n", "line 5 of the log"),
    ("", "no pm_pt_deg, pm_au_deg"),
    (LOG.replace("9.774987e+01", "nan"), "pm_au_deg = nan is not a finite number"),
    (LOG.replace("9.774987e+01", "inf"), "pm_au_deg = inf is not a finite number"),
])
def test_a_missing_or_garbled_figure_fails(log, message):
    with pytest.raises(PointsError, match=message):
        points.read_figures(log, ("pm_pt_deg", "pm_au_deg"), "run")


def test_a_chip_without_a_schematic_fails(tmp_path):
    run = points.load(points_file(tmp_path))[0]
    with pytest.raises(PointsError, match="no schematic"):
        points.simulate(run, tmp_path / "build", tmp_path / "runs")


def test_the_tt_point_gives_what_signoff_sim_gives(tmp_path):
    build = ROOT / "build"
    run = next(run for run in points.load() if run.name == "loop-tt")
    ours = points.simulate(run, build, tmp_path / "points")

    result = subprocess.run(["signoff", "sim", "signoff/tia.toml", "loop", "--schematic", "--corner", "tt",
                             "-D", "chip=rf100k", "--out", str(tmp_path / "signoff")],
                            cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    line = next(line for line in result.stdout.splitlines() if line.startswith("loop tt:"))
    theirs = {name: float(value) for name, value in re.findall(r"(pm_[a-z]+_deg)=(\S+?)(?:,|$)", line)}
    assert set(theirs) == {"pm_pt_deg", "pm_au_deg"}
    for name, value in theirs.items():
        assert ours[name] == pytest.approx(value, abs=0.01)
