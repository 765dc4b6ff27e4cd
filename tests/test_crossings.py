"""The crossings: vertices, limits, verdicts, logs, the report, and a vertex beside signoff sim."""

import itertools
import math
import re
import subprocess

import pytest

from helpers import ROOT
from mictra import cli, crossings, points, spice
from mictra.crossings import CrossingsError, Limit

CASES = ROOT / "tests" / "cases" / "crossings"
VERTEX = next(vertex for vertex in crossings.VERTICES if vertex.name == "ff-rbcs-cwcs-60C-3.6V")
OTHER = next(vertex for vertex in crossings.VERTICES if vertex.name == "tt-rwcs-cbcs-0C-3.0V")
OP_NAMES = crossings.wanted(crossings.load_limits())["op"]


def test_the_vertices_are_every_combination_once():
    names = [vertex.name for vertex in crossings.VERTICES]
    assert len(names) == 80 and len(set(names)) == 80
    assert {(vertex.mos, vertex.res, vertex.cap, vertex.temp, vertex.vdd) for vertex in crossings.VERTICES} == set(
        itertools.product(("tt", "ss", "ff", "sf", "fs"), ("bcs", "wcs"), ("bcs", "wcs"), (0, 60), (3.0, 3.6)))


# limits

def test_the_committed_limits_hold_the_crossing_rows_only():
    limits = {limit.figure: limit for limit in crossings.load_limits()}
    assert set(limits) == {
        "ac.zt_error_pt_pct", "ac.zt_error_au_pct", "ac.bw_pt_mhz", "ac.bw_au_mhz", "loop.pm_pt_deg", "loop.pm_au_deg",
        "noise.in_pt_pa", "noise.in_au_pa", "supply.idd_pt_ua", "supply.idd_au_ua", "startup.started",
        "startup.start_us", "op.sat_margin_mv", "op.kick_share_pct"}
    assert limits["noise.in_pt_pa"].sources() == "noise_pt, noise_range_pt"
    assert (limits["op.sat_margin_mv"].low, limits["op.sat_margin_mv"].high) == (50, None)


def limits_file(tmp_path, rows, include=None):
    path = tmp_path / "limits.toml"
    path.write_text((f'include = "{include}"\n' if include else "") + rows)
    return path


def test_rows_of_one_figure_give_the_tighter_limit(tmp_path):
    locked = limits_file(tmp_path, '[[spec]]\nname = "wide"\nfigure = "noise.in_pt_pa"\nmax = 0.6\n'
                                   '[[spec]]\nname = "psrr"\nfigure = "psrr.psrr_pt_db"\nmin = 50\n')
    ours = tmp_path / "ours.toml"
    ours.write_text(f'include = "{locked}"\n[[spec]]\nname = "narrow"\nfigure = "noise.in_pt_pa"\nmax = 0.5\n')
    [limit] = crossings.load_limits(ours)
    assert (limit.figure, limit.low, limit.high) == ("noise.in_pt_pa", None, 0.5)
    assert limit.sources() == "wide (looser), narrow"


@pytest.mark.parametrize("rows, message", [
    ('[[spec]\nname = "x"\n', "is not valid TOML"),
    ('[[spec]]\nname = "x"\nfigure = "ac.bw_pt_mhz"\nmin = "1"\n', "min must be a number"),
    ('[[spec]]\nname = "x"\nfigure = "bw_pt_mhz"\nmin = 1\n', "is not bench.name"),
    ('[[spec]]\nname = "x"\nfigure = "ac.bw_pt_mhz"\n', "neither min nor max"),
    ('[[spec]]\nname = "x"\nfigure = "psrr.psrr_pt_db"\nmin = 50\n', "holds no row"),
])
def test_a_limits_file_that_cant_be_read_fails(tmp_path, rows, message):
    with pytest.raises(CrossingsError, match=message):
        crossings.load_limits(limits_file(tmp_path, rows))


def test_a_missing_limits_file_or_include_fails(tmp_path):
    with pytest.raises(CrossingsError, match="No such file"):
        crossings.load_limits(tmp_path / "absent.toml")
    with pytest.raises(CrossingsError, match="absent.limits.toml: No such file"):
        crossings.load_limits(limits_file(tmp_path, "", include=tmp_path / "absent.limits.toml"))


# verdicts

@pytest.mark.parametrize("low, high, bound, past", [
    (1.0, None, 1.0, math.nextafter(1.0, 0)),
    (None, 0.6, 0.6, math.nextafter(0.6, 1)),
])
def test_a_value_just_past_a_limit_misses_and_the_limit_itself_passes(low, high, bound, past):
    limit = Limit("ac.x", low, high, "", (("x", low, high),))
    assert limit.misses(past)
    assert not limit.misses(bound)


@pytest.mark.parametrize("low, high, worst_value", [(1.0, None, 2.0), (None, 0.6, 3.0)])
def test_the_worst_vertex_is_found_in_either_order(low, high, worst_value):
    limit = Limit("ac.x", low, high, "", (("x", low, high),))
    worst = VERTEX if worst_value == 2.0 else OTHER
    values = {VERTEX: 2.0, OTHER: 3.0}
    assert crossings.worst(limit, values) == (worst, worst_value)
    assert crossings.worst(limit, dict(reversed(values.items()))) == (worst, worst_value)


# logs

def op_log():
    return (CASES / "op.txt").read_text()


def test_the_figures_are_read_from_fixture_logs():
    figures = crossings.read(op_log(), OP_NAMES, "run")
    assert figures["sat_margin_mv"] == -4.89148 and figures["margin_mirror_b_mv"] == -4.89148
    assert crossings.read((CASES / "startup.txt").read_text(), ("started",), "run") == {"started": 1.0}
    assert crossings.read((CASES / "loop-warning.txt").read_text(), ("pm_pt_deg", "pm_au_deg"), "run")


@pytest.mark.parametrize("old, new, message", [
    ("sat_margin_mv = -4.89148e+00", "sat_margin_mv = -4.8x", "sat_margin_mv = '-4.8x' is not a number"),
    ("vos_systematic_mv = -1.69165e+00\n", "", "no vos_systematic_mv in the log"),
    ("idd_ua = 5.514358e+01\n", "idd_ua = 5.514358e+01\nop simulation(s) aborted\n", "line 28 of the log"),
    ("sat_margin_mv = -4.89148e+00", "sat_margin_mv = nan", "sat_margin_mv = nan is not a finite number"),
    ("margin_mirror_b_mv = -4.89148e+00", "margin_mirror_b_mv = 1", "is not the least device margin"),
])
def test_a_garbled_missing_or_crashed_log_fails(old, new, message):
    assert op_log().count(old) == 1
    with pytest.raises(CrossingsError, match=message):
        crossings.read(op_log().replace(old, new), OP_NAMES, "run")


def fake_ngspice(monkeypatch, crash=None):
    """spice.run that gives each bench its fixture log, or fails for the bench `crash`."""
    monkeypatch.setenv("PDK_ROOT", "/kit")

    def run(folder, text, kit=False):
        assert kit
        if folder.name == crash:
            raise spice.SpiceError(f"ngspice exited with 1, see {folder}")
        folder.mkdir(parents=True)
        log = folder / "ngspice.log"
        log.write_bytes((CASES / f"{folder.name}.txt").read_bytes())
        return log

    monkeypatch.setattr(spice, "run", run)


@pytest.fixture
def build(tmp_path):
    (tmp_path / "build" / "rf100k").mkdir(parents=True)
    (tmp_path / "build" / "rf100k" / "tia.spice").write_text("* tia\n")
    return tmp_path / "build"


def test_each_vertex_runs_every_bench_in_its_own_folder(tmp_path, monkeypatch, build):
    fake_ngspice(monkeypatch)
    results = crossings.run_all("rf100k", crossings.load_limits(), tmp_path / "runs", 2, build, [OTHER, VERTEX])
    assert list(results) == [OTHER, VERTEX]
    assert results[VERTEX]["startup.started"] == 1 and results[VERTEX]["loop.pm_au_deg"] == 100.1651
    assert sorted(path.parent.name for path in (tmp_path / "runs" / VERTEX.name).glob("*/ngspice.log")) == sorted(
        crossings.BENCHES)


def test_a_crash_a_missing_netlist_or_a_missing_bench_fails(tmp_path, monkeypatch, build):
    limits = crossings.load_limits()
    fake_ngspice(monkeypatch, crash="op")
    with pytest.raises(CrossingsError, match="ff-rbcs-cwcs-60C-3.6V op: ngspice exited with 1"):
        crossings.run_all("rf100k", limits, tmp_path / "runs", 1, build, [VERTEX])
    with pytest.raises(CrossingsError, match="ff-rbcs-cwcs-60C-3.6V ac: no schematic"):
        crossings.run_all("rf47k", limits, tmp_path / "runs", 1, build, [VERTEX])
    monkeypatch.setattr(points, "BENCHES", tmp_path)
    with pytest.raises(CrossingsError, match="ff-rbcs-cwcs-60C-3.6V ac: bench ac: No such file"):
        crossings.run_all("rf100k", limits, tmp_path / "runs", 1, build, [VERTEX])


# report

def test_the_report_names_its_generator_and_the_misses(tmp_path, monkeypatch, build):
    fake_ngspice(monkeypatch)
    doc = tmp_path / "crossings.md"
    missed = crossings.check("rf100k", tmp_path / "runs", doc, 2, "mictra crossings --chip rf100k", build=build)
    assert {(limit.figure, value) for _, limit, value in missed} == {("op.sat_margin_mv", -4.89148),
                                                                     ("noise.in_au_pa", 0.6044469)}
    lines = doc.read_text().splitlines()
    assert lines[0] == "<!-- Generated by `mictra crossings --chip rf100k` (make crossings), do not edit -->"
    assert "| op.sat_margin_mv | min 50 mV | sat_margin | -4.891 | tt-rbcs-cbcs-0C-3.0V | 80 |" in lines
    assert "the least margin is mirror_b's" in doc.read_text()
    assert len((tmp_path / "runs" / "crossings.csv").read_text().splitlines()) == 81


def test_a_report_without_misses_says_so():
    limits = crossings.load_limits()
    figures = {f"{bench}.{name}": value for bench in crossings.BENCHES
               for name, value in crossings.read((CASES / f"{bench}.txt").read_text(),
                                                 crossings.wanted(limits)[bench], bench).items()}
    figures |= {"op.sat_margin_mv": 60.0, "op.margin_mirror_b_mv": 60.0, "noise.in_au_pa": 0.5}
    text = crossings.report("rf100k", ROOT / "build/rf100k/tia.spice", limits, {VERTEX: figures}, 1.0, 2, "mictra")
    assert "No figure misses its limit at any of the 1 vertices." in text
    assert text.startswith("<!-- Generated by `mictra`")


@pytest.mark.parametrize("outcome, status", [([], 0), ([(VERTEX, None, 0.0)], 1), (CrossingsError("x op: no"), 2)])
def test_the_exit_status(tmp_path, monkeypatch, outcome, status):
    def check(*arguments):
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(crossings, "check", check)
    monkeypatch.setattr(crossings, "summary", lambda missed: "")
    assert cli.main(["crossings", "--out", str(tmp_path), "--doc", str(tmp_path / "doc.md")]) == status


# beside signoff sim

def test_a_vertex_gives_the_saturation_margin_signoff_sim_gives(tmp_path):
    ours = crossings.run_all("rf100k", crossings.load_limits(), tmp_path / "crossings", 1, vertices=[VERTEX])[VERTEX]

    # the op bench has no capacitor in its operating point, so the corner's capacitors don't matter
    result = subprocess.run(["signoff", "sim", "signoff/tia.toml", "op", "--schematic", "--corner", "ff_rbcs",
                             "--at", "temp=60", "--at", "vdd=3.6", "-D", "chip=rf100k", "-j", "1",
                             "--out", str(tmp_path / "signoff")],
                            cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    line = next((line for line in result.stdout.splitlines() if line.startswith("op ff_rbcs temp=60.0 vdd=3.6:")), None)
    assert line, f"signoff sim printed no op line:\n{result.stdout}{result.stderr}"
    theirs = float(re.search(r"\bsat_margin_mv=(\S+?)(?:,|$)", line)[1])
    assert ours["op.sat_margin_mv"] == pytest.approx(theirs, abs=0.1)
