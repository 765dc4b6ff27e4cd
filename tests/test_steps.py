"""Steps: one-step variants of a sizing, the start-up runs read from signoff sim, the counts and the report."""

import json
import re

import pytest

from helpers import ROOT
from mictra import cli, draws, record, steps
from mictra.steps import Result, StepsError

CASES = ROOT / "tests" / "cases" / "steps"
SIZES = json.loads((CASES / "tia.json").read_text())
OUTPUT = (CASES / "sim.txt").read_text()
HELD = steps.startup_rows()
STARTED, START_TIME = HELD
FAILED = ("ff_rbcs", (("temp", 0.0), ("vdd", 3.0)))
DEVICE_LINE = re.compile(r"^X(?P<name>\S+) .* w=(?P<w>[0-9.]+)u l=(?P<l>[0-9.]+)u(?: ng=(?P<ng>\d+))?")


def flat(data, prefix=""):
    if isinstance(data, dict):
        return {key: value for name, item in data.items() for key, value in flat(item, f"{prefix}{name}.").items()}
    return {prefix[:-1]: data}


def run_folder(tmp_path, log=True):
    """A run folder with the log of the one failed run, as signoff leaves it."""
    folder = tmp_path / "spec" / "startup" / "ff_rbcs_temp_0_vdd_3.0"
    folder.mkdir(parents=True)
    if log:
        (folder / "run.log").write_text((CASES / "run.txt").read_text())
    return tmp_path


def read(tmp_path, text=OUTPUT, status=1):
    return steps.read("second-w-down", status, text.replace("RUN", str(tmp_path)), tmp_path, HELD)


# variants

def test_every_sized_quantity_is_moved():
    names = [quantity.name for quantity in steps.quantities(SIZES)]
    assert names == ["pair-w", *(f"{device}-w" for device in SIZES["devices"]), "pair-l", "mirror-l", "second-l",
                     "cc-side", "cf-side", "rz-l", "rnet-l"]
    assert len(SIZES["devices"]) == 10


# start_pull is drawn at the least finger width, so it only moves up
MOVES = [(quantity, steps_taken) for quantity in steps.quantities(SIZES) for steps_taken in (1, -1)
         if (quantity.name, steps_taken) != ("start_pull-w", -1)]


@pytest.mark.parametrize("quantity, steps_taken", MOVES, ids=lambda value: getattr(value, "name", str(value)))
def test_one_quantity_moves_by_one_step_of_each_part(quantity, steps_taken):
    variant, change = steps.moved(SIZES, quantity, steps_taken)
    before, after = flat(SIZES), flat(variant)
    changed = {key for key in before if before[key] != after[key]}
    assert changed == set(quantity.fields) and after.keys() == before.keys()
    parts = quantity.parts(SIZES)
    for key in quantity.fields:
        assert after[key] - before[key] == pytest.approx(steps_taken * parts * 0.005, abs=1e-9)
        assert steps.on_grid(after[key] / parts)
        assert f"{key} {before[key]:g} to {after[key]:g}" in change
    record.check(variant)


def test_the_pairs_finger_moves_by_one_step():
    pair = next(quantity for quantity in steps.quantities(SIZES) if quantity.name == "pair-w")
    clean = record.check(SIZES)["pair.finger_width_um"]
    for steps_taken in (1, -1):
        variant, _ = steps.moved(SIZES, pair, steps_taken)
        assert record.check(variant)["pair.finger_width_um"] - clean == pytest.approx(steps_taken * 0.005)
    assert SIZES["size"]["pair"]["width_um"] == 285.06 and variant["size"]["pair"]["width_um"] == 285.0


def test_the_original_stays():
    before = json.loads(json.dumps(SIZES))
    for quantity in steps.quantities(SIZES):
        steps.moved(SIZES, quantity, 1)
    assert SIZES == before


def test_a_finger_under_the_least_width_is_not_drawn():
    pull = next(quantity for quantity in steps.quantities(SIZES) if quantity.name == "start_pull-w")
    assert SIZES["devices"]["start_pull"]["w_um"] == 0.3
    with pytest.raises(steps.Unreachable, match="0.295 um lies under the least 0.3 um"):
        steps.moved(SIZES, pull, -1)


@pytest.mark.parametrize("name, path, value, message", [
    ("second-w", ("devices", "second", "w_um"), 14.2125, "off the 5 nm grid in 1 equal parts"),
    ("load-w", ("devices", "load", "w_um"), 44.325, "off the 5 nm grid in 2 equal parts"),
    ("second-w", ("devices", "second", "w_um"), "14.215", "is not a number"),
    ("second-w", ("devices", "second", "ng"), 0, "is not a finger count"),
    ("pair-w", ("size", "pair", "width_um"), 285.03, "off the 5 nm grid in 12 equal parts"),
    ("cc-side", ("passives", "cc", "l_um"), 40.8875, "off the 5 nm grid in 1 equal parts"),
])
def test_an_off_grid_or_garbled_size_fails(name, path, value, message):
    data = json.loads(json.dumps(SIZES))
    node = data
    for key in path[:-1]:
        node = node[key]
    node[path[-1]] = value
    quantity = next(quantity for quantity in steps.quantities(data) if quantity.name == name)
    with pytest.raises(StepsError, match=message):
        steps.moved(data, quantity, 1)


def test_a_sizing_without_a_field_fails():
    data = json.loads(json.dumps(SIZES))
    del data["passives"]["rz"]
    with pytest.raises(StepsError, match="holds no passives.rz.l_um"):
        [steps.moved(data, quantity, 1) for quantity in steps.quantities(data)]
    del data["devices"]
    with pytest.raises(StepsError, match="holds no devices"):
        steps.quantities(data)


def changed_instances(quantity, clean):
    """The instances of the whole TIA's netlist that a move of the quantity may change."""
    pair = {"XA1", "XA2", "XB1", "XB2", "XD1", "XD2"}
    rnet = {line.split()[0] for line in clean if line.startswith(("XRF", "XRB"))} | {"XD1", "XD2"}
    rz = {line.split()[0] for line in clean if line.startswith("XRZ")}
    bias_k = {line.split()[0] for line in clean if line.startswith("Xbias_k")}

    # each row's dummies are one finger of the mirror (NMOS row) or of the bias pmos (PMOS row)
    mirror = {"Xmirror_a1", "Xmirror_b1", "Xdummy1", "Xdummy2"}
    known = {"pair-w": pair, "pair-l": pair, "mirror-w": mirror, "mirror-l": mirror,
             "bias_pmos-w": {"Xbias_diode1", "Xbias_mirror1", "Xdummy1", "Xdummy2"},
             "start_pull-w": {"Xstart_pull_a", "Xstart_pull_b"}, "bias_k-w": bias_k,
             "cc-side": {"Xcc"}, "cf-side": {"Xcf"}, "rz-l": rz, "rnet-l": rnet}
    return known.get(quantity, {f"X{quantity.rpartition('-')[0]}"})


def test_every_variant_netlists_one_change_with_each_finger_on_the_grid(tmp_path, monkeypatch):
    # each design's link goes beside the variants' folder in place of the build folder
    monkeypatch.setattr(draws, "BUILD", tmp_path)
    tmp_path = tmp_path / "variants"
    designs, unreachable = steps.build(SIZES, tmp_path)
    assert list(unreachable) == ["start_pull-w-down"]
    assert len(designs) == 1 + 2 * len(steps.quantities(SIZES)) - 1
    clean = (tmp_path / "clean" / "tia.spice").read_text().splitlines()
    assert "Xsecond out first_b vss vss sg13_hv_nmos w=14.215u l=0.61u ng=1 m=1" in clean
    for name, design in designs.items():
        lines = (tmp_path / name / "tia.spice").read_text().splitlines()
        for match in filter(None, map(DEVICE_LINE.match, lines)):
            assert steps.on_grid(float(match["w"]) / int(match["ng"] or 1)), f"{name}: {match.group(0)}"
            assert steps.on_grid(float(match["l"])), f"{name}: {match.group(0)}"
        if name == steps.CLEAN:
            continue
        changed = {line.split()[0] for old, line in zip(clean, lines, strict=True) if old != line}
        assert changed == changed_instances(design.quantity, clean), name
    assert "Xsecond out first_b vss vss sg13_hv_nmos w=14.21u l=0.61u ng=1 m=1" in (
        tmp_path / "second-w-down" / "tia.spice").read_text().splitlines()


# reading the runs

def test_the_failed_run_is_listed_with_ngspices_line(tmp_path):
    results = read(run_folder(tmp_path))
    assert len(results) == 16
    [empty] = [result for result in results if result.no_value]
    assert (empty.corner, empty.point) == FAILED
    assert empty.reason.startswith("ngspice: doAnalyses: TRAN:  Timestep too small")
    assert empty.error == ('doAnalyses: TRAN:  Timestep too small; time = 3.75525e-07, timestep = 2.5e-19: '
                           'trouble with node "vin_ref"')
    assert results[0].values["start_us"] == 83.475 and results[0].where == "tt 0C 3.0V"


@pytest.mark.parametrize("old, new, reason", [
    ("started=1, start_us=73.691", "started=1, start_us=7x3.691", "can't read 'start_us=7x3.691'"),
    ("started=1, start_us=73.691", "started=1, start_us=nan", "can't read 'start_us=nan'"),
    ("started=1, start_us=73.691", "started=1", "no start_us"),
    ("out_ramp_v=1.6493, idd_ramp_ua=48.057, started=1, start_us=73.691", "out_ramp_v=1.6493",
     "no started, no start_us"),
    ("started=1, start_us=73.691", "started=inf, start_us=73.691", "can't read 'started=inf'"),
])
def test_a_garbled_or_missing_value_is_no_value(tmp_path, old, new, reason):
    assert OUTPUT.count(old) == 1
    results = read(run_folder(tmp_path), OUTPUT.replace(old, new))
    empty = [result for result in results if result.no_value]
    assert [(result.where, result.reason) for result in empty][1:] == [("ff_rbcs 0C 3.6V", reason)]
    assert empty[1].error == "no run folder"


def test_a_point_without_a_line_is_no_value(tmp_path):
    line = next(line for line in OUTPUT.splitlines() if line.startswith("startup tt temp=60 vdd=3.6:"))
    results = read(run_folder(tmp_path), OUTPUT.replace(line + "\n", ""))
    assert [(result.where, result.reason) for result in results if result.no_value] == [
        ("tt 60C 3.6V", "signoff printed no line"), ("ff_rbcs 0C 3.0V", results[12].reason)]


def test_a_lost_log_is_named(tmp_path):
    results = read(run_folder(tmp_path, log=False))
    assert results[12].error.startswith("no log: ")


def test_every_run_read_from_empty_output_is_no_value(tmp_path):
    results = read(tmp_path, "", status=1)
    assert len(results) == 16 and all(result.reason == "signoff printed no line" for result in results)


@pytest.mark.parametrize("text, status, message", [
    (OUTPUT, 2, "ended with exit 2"),
    (OUTPUT + "Traceback (most recent call last):\n", 1, "can't read the line 'Traceback"),
    (OUTPUT + "supply tt: idd_pt_ua=45.14\n", 1, "can't read the line 'supply tt"),
    (OUTPUT + "startup tt temp=27 vdd=3.0: started=1, start_us=80\n", 1, "no point of the rows"),
    (OUTPUT + "startup ss temp=0 vdd=3.0: started=1, start_us=80\n", 1, "no point of the rows"),
    (OUTPUT + "startup tt temp=0 vdd=3.0: started=1, start_us=80\n", 1, "two lines at tt 0C 3.0V"),
    (OUTPUT + "startup tt temp=0 vdd=3.0.1: started=1\n", 1, "can't read the point 'vdd=3.0.1'"),
])
def test_output_that_cant_be_placed_fails(tmp_path, text, status, message):
    with pytest.raises(StepsError, match=re.escape(message)):
        read(run_folder(tmp_path), text, status)


# verdicts

def result(started, start_us, corner="tt"):
    return Result("clean", corner, (("temp", 0.0), ("vdd", 3.0)), {"started": started, "start_us": start_us})


def test_the_rows_on_the_bench():
    assert (STARTED.name, STARTED.quantity, STARTED.low, STARTED.high) == ("startup", "started", 1.0, None)
    assert (START_TIME.name, START_TIME.quantity, START_TIME.low, START_TIME.high) == ("start_time", "start_us",
                                                                                       None, 100.0)
    assert len(STARTED.points()) == 4 and STARTED.at == START_TIME.at


def test_a_run_just_past_each_limit_misses_its_row():
    runs = [result(1, 100.0), result(1, 100.01), result(0, 99.0), result(1, 99.99)]
    assert steps.misses(START_TIME, runs) == [runs[1]]
    assert steps.misses(STARTED, runs) == [runs[2]]


def test_a_run_without_a_value_is_no_miss():
    empty = Result("clean", "tt", (), {}, "no started, no start_us")
    assert steps.misses(STARTED, [empty]) == [] and steps.worst(STARTED, [empty]) is None


@pytest.mark.parametrize("row, worse, better", [
    (START_TIME, result(1, 95.0, "ff_rbcs"), result(1, 90.0, "tt")),
    (START_TIME, result(1, 120.0, "tt"), result(1, 99.0, "ss_rbcs")),
    (STARTED, result(0, 600.0, "ss_rbcs"), result(1, 80.0, "tt")),
])
def test_the_worst_of_unequal_runs_in_either_order(row, worse, better):
    assert steps.worst(row, [worse, better]) is worse
    assert steps.worst(row, [better, worse]) is worse


def test_the_rows_on_different_points_fail(tmp_path):
    config = tmp_path / "tia.toml"
    config.write_text('[[spec]]\nname = "a"\nfigure = "startup.started"\nmin = 1\nat = {temp = [0, 60]}\n'
                      '[[spec]]\nname = "b"\nfigure = "startup.start_us"\nmax = 100\nat = {temp = [0]}\n')
    with pytest.raises(StepsError, match="held at different points"):
        steps.startup_rows(config)


# the report and the command

def designs():
    return {"clean": steps.Design("clean", "steps-rf47k-clean"),
            "second-w-down": steps.Design("second-w-down", "steps-rf47k-second-w-down", "second-w", "down",
                                          "devices.second.w_um 14.215 to 14.21")}


def test_the_report_counts_and_lists_each_run_without_a_value(tmp_path):
    failed = read(run_folder(tmp_path))
    clean = [Result("clean", run.corner, run.point, {"started": 1.0, "start_us": 120.0 if run.corner == "tt" else 80.0})
             for run in failed]
    text = steps.report("rf47k", CASES / "tia.json", ROOT / "benches" / "tia" / "startup.spice",
                        {"sizes": "a" * 32, "bench": "b" * 32}, designs(), {"start_pull-w-down": "too thin"},
                        HELD, {"clean": clean, "second-w-down": failed}, "mictra steps --chip rf47k")
    lines = text.splitlines()
    assert lines[0] == "<!-- Generated by `mictra steps --chip rf47k` (make steps), do not edit -->"
    assert "| runs | 32 |" in lines and "| runs without a value | 1 |" in lines
    assert "| runs that miss start_time (startup.start_us max 100) | 4 |" in lines
    assert "| runs that miss startup (startup.started min 1) | 0 |" in lines
    assert "| start_pull-w-down | too thin |" in lines
    assert ('| second-w-down | ff_rbcs | 0 | 3.0 | ngspice stopped | `doAnalyses: TRAN:  Timestep too small; '
            'time = 3.75525e-07, timestep = 2.5e-19: trouble with node "vin_ref"` |') in lines
    assert ("| second-w-down | devices.second.w_um 14.215 to 14.21 | 1 | 0 | 0 | 1 tt 0C 3.0V | "
            "85.6 ss_rbcs 0C 3.0V |") in lines
    assert "| clean | as sized | 0 | 0 | 4 | 1 tt 0C 3.0V | 120 tt 0C 3.0V |" in lines
    assert "| ff_rbcs | 0 | 3.0 | 1 | 0 | 0 |" in lines
    assert "at 0 and 60 C by 3.0 and 3.6 V" in lines[3]
    assert "Every one of" not in text


def test_a_missing_input_fails(tmp_path):
    with pytest.raises(StepsError, match="can't be read"):
        steps.check(tmp_path / "tia.json", tmp_path / "out", tmp_path / "steps.md", 1, "test")
    with pytest.raises(StepsError, match="sign-off configuration"):
        steps.check(CASES / "tia.json", tmp_path / "out", tmp_path / "steps.md", 1, "test", tmp_path / "none.toml")
    assert not (tmp_path / "out").exists()


def test_no_workers_fails():
    with pytest.raises(StepsError, match="workers must be at least 1"):
        steps.run_all({}, "out", HELD, 0)


@pytest.mark.parametrize("empty, missed, status", [
    ([], {"startup": [], "start_time": []}, 0),
    ([Result("x", "tt", (), {}, "no start_us")], {"startup": [], "start_time": []}, 1),
    ([], {"startup": [], "start_time": [result(1, 120.0)]}, 1),
])
def test_the_command_exits_1_for_a_run_without_a_value_or_a_miss(monkeypatch, capsys, empty, missed, status):
    monkeypatch.setattr(steps, "check", lambda *arguments, progress: (empty, missed, {}))
    assert cli.main(["steps", "--chip", "rf47k"]) == status
    assert capsys.readouterr().out.splitlines()[-2].startswith(f"steps: {len(empty)} runs without a value")


def test_the_command_exits_2_where_it_cant_run(tmp_path, capsys):
    assert cli.main(["steps", "--sizes", str(tmp_path / "none.json"), "--out", str(tmp_path / "out")]) == 2
    assert "can't be read" in capsys.readouterr().err
