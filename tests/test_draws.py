"""Draws: a variant scaled in a copy, the rows and their worst figures, and the table."""

import json
import tomllib

import pytest

from helpers import ROOT
from mictra import draws, record
from mictra.draws import DrawsError, Row

CASES = ROOT / "tests" / "cases" / "draws"
SIZES = json.loads((CASES / "tia.json").read_text())
OUTPUT = (ROOT / "tests" / "fixtures" / "draws" / "signoff-sim.txt").read_text()
SAMPLES = tomllib.loads((CASES / "samples.toml").read_text())
BENCHES = ("supply", "offset", "psrr", "startup")
CORNERS = ("tt", "ss_rbcs")


def write_samples(folder, samples=SAMPLES):
    for corner, values in samples.items():
        for number, value in enumerate(values, 1):
            sample = folder / "spec" / "offset" / f"{corner}_sample_{number}"
            sample.mkdir(parents=True)
            (sample / "run.log").write_text(f"Circuit: offset\nvos_pt_mv = {value}\n")
    return folder


def case_rows():
    return draws.rows(CASES / "tia.toml", BENCHES)


# variants

def test_the_pair_width_scales_with_the_same_fingers():
    variant = draws.scaled(SIZES, "size.pair.width_um", 2.0)
    clean, twice = record.check(SIZES), record.check(variant)
    assert twice["size.pair.fingers"] == clean["size.pair.fingers"]
    assert twice["pair.finger_width_um"] == pytest.approx(2 * clean["pair.finger_width_um"])
    assert twice["pair.unit_width_um"] == pytest.approx(919.6 / 2)


def test_only_the_quantity_changes_and_the_original_stays():
    variant = draws.scaled(SIZES, "devices.start_sense.l_um", 0.25)
    assert variant["devices"]["start_sense"]["l_um"] == 0.25
    assert SIZES["devices"]["start_sense"]["l_um"] == 1.0
    variant["devices"]["start_sense"]["l_um"] = 1.0
    assert variant == SIZES


@pytest.mark.parametrize("quantity, message", [
    ("devices.start_sense.h_um", "holds no devices.start_sense.h_um"),
    ("devices.nothing.l_um", "holds no devices.nothing.l_um"),
    ("devices.start_sense.model", "is not a number"),
])
def test_a_missing_or_wordy_quantity_fails(quantity, message):
    with pytest.raises(DrawsError, match=message):
        draws.scaled(SIZES, quantity, 2.0)


def test_a_folder_outside_build_has_no_chip_name():
    assert draws.chip_name(draws.BUILD / "draws" / "rf100k" / "clean") == "draws-rf100k-clean"
    with pytest.raises(DrawsError, match="does not lie under"):
        draws.chip_name(draws.REPO / "doc")


# worst figures

@pytest.mark.parametrize("row, worse, better", [
    (Row("bw", "ac.bw_pt_mhz", 1.0, None), (1.2, "ff_rwcs"), (4.8, "tt")),
    (Row("idd", "supply.idd_pt_ua", None, 60.0), (51.0, "ss_rbcs"), (40.5, "ff_rwcs")),
    (Row("offset", "offset.vos_pt_mv", -5.0, 5.0), (-4.0, "ss_rbcs -3sigma"), (3.0, "tt +3sigma")),
    (Row("offset", "offset.vos_pt_mv", -5.0, 5.0), (4.5, "tt +3sigma"), (-1.0, "ss_rbcs -3sigma")),
])
def test_the_worst_of_unequal_values_in_either_order(row, worse, better):
    assert draws.worst(row, [worse, better]) == worse
    assert draws.worst(row, [better, worse]) == worse


def test_the_rows_on_the_benches():
    held = {row.name: row for row in case_rows()}
    assert list(held) == ["idd_pt", "offset_pt", "psrr_pt", "startup", "start_time"]
    assert held["psrr_pt"].stretch and not held["start_time"].stretch
    assert held["startup"].points()[1] == (("temp", 0.0), ("vdd", 3.6))


def test_each_rows_worst_from_the_output_and_the_samples(tmp_path):
    found = draws.judge(case_rows(), OUTPUT, write_samples(tmp_path), CORNERS)
    assert found["idd_pt"] == (50.969, "ss_rbcs")
    assert found["offset_pt"] == (pytest.approx(-4.0), "ss_rbcs -3sigma")
    assert found["psrr_pt"] == (47.755, "tt")
    assert found["startup"] == (1.0, "tt 0C 3.0V")
    assert found["start_time"] == (365.9, "ss_rbcs 0C 3.0V")


@pytest.mark.parametrize("old, new, message", [
    ("idd_pt_ua=50.969", "idd_pt_ua=5o.969", "can't read 'idd_pt_ua=5o.969'"),
    ("psrr_pt_db=47.755", "psrr_pt_db=nan", "can't read 'psrr_pt_db=nan'"),
    ("started=1, start_us=137.1", "started=1", "no startup.start_us at ss_rbcs 0C 3.6V"),
    ("supply tt: idd_pt_ua=45.14, ", "supply tt: ", "no supply.idd_pt_ua at tt"),
])
def test_a_garbled_or_missing_figure_fails(tmp_path, old, new, message):
    assert OUTPUT.count(old) == 1
    with pytest.raises(DrawsError, match=message):
        draws.judge(case_rows(), OUTPUT.replace(old, new), write_samples(tmp_path), CORNERS)


@pytest.mark.parametrize("samples, message", [
    ({"tt": [-1.0, 0.0], "ss_rbcs": [-1.0, 0.0, 1.0]}, "2 samples at tt, not 3"),
    ({"tt": [-1.0, "-0.5x", 0.0], "ss_rbcs": [-1.0, 0.0, 1.0]}, "vos_pt_mv = '-0.5x' is not a number"),
    ({"tt": [-1.0, "nan", 0.0], "ss_rbcs": [-1.0, 0.0, 1.0]}, "vos_pt_mv = nan is not a finite number"),
])
def test_a_short_or_garbled_sample_fails(tmp_path, samples, message):
    with pytest.raises(DrawsError, match=message):
        draws.judge(case_rows(), OUTPUT, write_samples(tmp_path, samples), CORNERS)


@pytest.mark.parametrize("first, second", [("-0.5", "40"), ("40", "-0.5")])
def test_a_sample_with_an_error_between_two_prints_fails_in_either_order(tmp_path, first, second):
    write_samples(tmp_path)
    lines = (ROOT / "tests" / "cases" / "offset" / "error-between.txt").read_text().splitlines()
    before, after = lines.index("vos_pt_mv = -0.5"), lines.index("vos_pt_mv = 40")
    lines[before], lines[after] = f"vos_pt_mv = {first}", f"vos_pt_mv = {second}"
    (tmp_path / "spec" / "offset" / "tt_sample_2" / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(DrawsError, match="tt_sample_2/run.log: vos_pt_mv printed more than once"):
        draws.judge(case_rows(), OUTPUT, tmp_path, CORNERS)


def test_a_sample_with_an_error_and_one_print_fails(tmp_path):
    write_samples(tmp_path)
    log = tmp_path / "spec" / "offset" / "ss_rbcs_sample_3" / "run.log"
    log.write_text(log.read_text() + "Error: no such vector vos_pt_mv\n")
    with pytest.raises(DrawsError, match="ss_rbcs_sample_3/run.log: line 3 of the log: Error: no such vector"):
        draws.judge(case_rows(), OUTPUT, tmp_path, CORNERS)


def test_the_table_marks_a_miss(tmp_path):
    held = case_rows()
    found = draws.judge(held, OUTPUT, write_samples(tmp_path), CORNERS)
    lines = draws.report(held, {"clean": found}).splitlines()
    assert lines[0].split() == ["row", "limit", "clean"]
    assert "47.76* tt" in next(line for line in lines if line.startswith("psrr_pt (stretch)"))
    assert "50.97 ss_rbcs" in next(line for line in lines if line.startswith("idd_pt"))


def test_a_design_whose_runs_fail_is_named_and_the_others_still_run(tmp_path, monkeypatch):
    def sim(config, chip, run_dir, benches, corners, cores):
        if chip == "broken":
            raise draws.DrawsError("exit 1, startup ff_rbcs temp=0 vdd=3.6: Timestep too small")
        return chip

    monkeypatch.setattr(draws, "build", lambda sizes, out, variants: {"clean": "clean", "x": "broken", "y": "y"})
    monkeypatch.setattr(draws, "sim", sim)
    monkeypatch.setattr(draws, "judge", lambda held, text, run_dir, corners: {"idd_pt": (50.0, text)})
    held = [row for row in case_rows() if row.name == "idd_pt"]
    monkeypatch.setattr(draws, "rows", lambda config, benches: held)
    _, results, failed = draws.run("tia.json", tmp_path, progress=lambda line: None)
    assert list(results) == ["clean", "y"] and list(failed) == ["x"]
    assert draws.report(held, results, failed).splitlines()[-1] == (
        "x: no figures, exit 1, startup ff_rbcs temp=0 vdd=3.6: Timestep too small")
