"""ngspice cross-check of the electrode loads: its judging, its output reader and whole runs."""

import math
from pathlib import Path

import pytest

from mictra import electrode, loadcheck
from mictra.loadcheck import LoadCheckError, Row, judge, read_output

ROOT = Path(__file__).resolve().parent.parent
LOADS = ROOT / "benches" / "loads"
CONSTANTS = LOADS / "constants.toml"


@pytest.fixture(scope="module")
def models():
    pt_black, gold = electrode.fit(CONSTANTS)
    return {electrode.PT_BLACK: pt_black.model, electrode.GOLD: gold.model}


def exact_values(model):
    """Printed values that agree exactly with the model."""
    values = {}
    for i, frequency in enumerate(loadcheck.FREQUENCIES_HZ, 1):
        impedance = complex(model.impedance(frequency))
        values.update({f"frequency{i}": frequency, f"magnitude{i}": abs(impedance),
                       f"phase{i}": math.degrees(math.atan2(impedance.imag, impedance.real))})
    impedance = complex(model.impedance(loadcheck.NOISE_HZ))
    density = math.sqrt(4 * loadcheck.BOLTZMANN * 300.15 * impedance.real)
    values.update({"loud_frequency": loadcheck.NOISE_HZ, "loud": density,
                   "quiet_frequency": loadcheck.NOISE_HZ, "quiet": 0.0})
    return values


def log_of(values, tmp_path, extra=""):
    path = tmp_path / "ngspice.log"
    path.write_text("Circuit: test\n" + "".join(f"{name} = {value!r}\n" for name, value in values.items()) + extra)
    return path


# judging

@pytest.mark.parametrize("error, passed", [(0.4999, True), (0.5001, False), (-0.4999, True), (-0.5001, False)])
def test_row_just_past_its_limit_fails(error, passed):
    assert Row("electrode_au", "magnitude", 10e3, 1.0, 1.0, error, 0.5, "%").passed is passed


def test_exact_values_pass(models):
    for name, model in models.items():
        rows = judge(name, model, exact_values(model))
        assert len(rows) == 2 * len(loadcheck.FREQUENCIES_HZ) + 2
        assert all(row.passed for row in rows)


@pytest.mark.parametrize("key, scale, offset, quantity", [
    ("magnitude2", 1.0051, 0.0, "magnitude"),
    ("magnitude3", 0.9949, 0.0, "magnitude"),
    ("phase1", 1.0, 0.51, "phase"),
    ("phase3", 1.0, -0.51, "phase"),
    ("loud", 1.0051, 0.0, "noise noisy=1"),
    ("loud", 0.5, 0.0, "noise noisy=1"),
])
def test_value_just_past_a_limit_fails_its_row(models, key, scale, offset, quantity):
    model = models[electrode.GOLD]
    values = exact_values(model)
    values[key] = values[key] * scale + offset
    failed = [row for row in judge(electrode.GOLD, model, values) if not row.passed]
    assert [row.quantity for row in failed] == [quantity]


def test_quiet_noise_just_past_its_limit_fails(models):
    model = models[electrode.PT_BLACK]
    values = exact_values(model)
    values["quiet"] = values["loud"] * 1.01e-6
    failed = [row for row in judge(electrode.PT_BLACK, model, values) if not row.passed]
    assert [row.quantity for row in failed] == ["noise noisy=0"]


def test_analysis_at_the_wrong_frequency_fails(models):
    model = models[electrode.GOLD]
    values = exact_values(model)
    values["frequency2"] = 1e3
    with pytest.raises(LoadCheckError, match="frequency2 is 1000 Hz"):
        judge(electrode.GOLD, model, values)


# output reader

def test_output_is_read_back(models, tmp_path):
    values = exact_values(models[electrode.GOLD])
    assert read_output(log_of(values, tmp_path)) == pytest.approx(values)


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop("phase2"), "has no phase2"),
    (lambda values: values.update(magnitude1="1.0.3e5"), "can't read"),
    (lambda values: values.update(loud=float("nan")), "loud is nan"),
])
def test_broken_output_fails(models, tmp_path, change, message):
    values = exact_values(models[electrode.GOLD])
    change(values)
    path = tmp_path / "ngspice.log"
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    with pytest.raises(LoadCheckError, match=message):
        read_output(path)


@pytest.mark.parametrize("extra, message", [
    ("Error: unknown subckt: electrode_au\n", "unknown subckt"),
    ("quiet = 0.0\n", "quiet printed twice"),
])
def test_error_or_repeat_in_the_log_fails(models, tmp_path, extra, message):
    with pytest.raises(LoadCheckError, match=message):
        read_output(log_of(exact_values(models[electrode.GOLD]), tmp_path, extra))


def test_missing_log_fails(tmp_path):
    with pytest.raises(LoadCheckError, match="No such file"):
        read_output(tmp_path / "ngspice.log")


# whole runs

def test_committed_loads_pass_in_ngspice(tmp_path):
    rows = loadcheck.run(LOADS, tmp_path, CONSTANTS)
    assert {row.load for row in rows} == {electrode.PT_BLACK, electrode.GOLD}
    assert [row for row in rows if not row.passed] == []
    assert all((tmp_path / name / loadcheck.LOG).is_file() for name in (electrode.PT_BLACK, electrode.GOLD))


def copy_of_gold(tmp_path, old, new):
    text = (LOADS / "electrode_au.spice").read_text()
    assert text.count(old) == 1
    path = tmp_path / "electrode_au.spice"
    path.write_text(text.replace(old, new))
    return path


def test_resistor_without_the_noise_switch_fails_in_ngspice(tmp_path, models):
    line = next(line for line in (LOADS / "electrode_au.spice").read_text().splitlines() if line.startswith("rs "))
    path = copy_of_gold(tmp_path, line, line.replace(" noisy={noisy}", ""))
    values = loadcheck.simulate(electrode.GOLD, path, tmp_path / "run")
    failed = [row for row in judge(electrode.GOLD, models[electrode.GOLD], values) if not row.passed]
    assert [row.quantity for row in failed] == ["noise noisy=0"]


def test_element_one_percent_off_fails_in_ngspice(tmp_path, models):
    line = next(line for line in (LOADS / "electrode_au.spice").read_text().splitlines() if line.startswith("rs "))
    value = float(line.split()[3])
    path = copy_of_gold(tmp_path, line, line.replace(f" {line.split()[3]} ", f" {value * 1.01:g} "))
    values = loadcheck.simulate(electrode.GOLD, path, tmp_path / "run")
    failed = {(row.quantity, row.frequency_hz) for row in judge(electrode.GOLD, models[electrode.GOLD], values)
              if not row.passed}
    assert ("magnitude", 1e6) in failed


def test_missing_subcircuit_file_fails(tmp_path):
    with pytest.raises(LoadCheckError, match="is missing"):
        loadcheck.simulate(electrode.GOLD, tmp_path / "absent.spice", tmp_path / "run")


def test_broken_subcircuit_fails_in_ngspice(tmp_path):
    path = tmp_path / "electrode_pt.spice"
    path.write_text("* broken on purpose\n.subckt electrode_pt electrode stimulus noisy=1\nr1 electrode\n"
                    ".ends electrode_pt\n")
    with pytest.raises(LoadCheckError, match="ngspice exited with"):
        loadcheck.simulate(electrode.PT_BLACK, path, tmp_path / "run")
