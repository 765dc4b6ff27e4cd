"""The offset bench: limits, sample logs, statistics, signoff's output, the document and the exit status."""

import tomllib

import pytest
from PIL import Image

from helpers import ROOT
from mictra import cli, offset
from mictra.offset import Limit, OffsetError

CASES = ROOT / "tests" / "cases" / "offset"
FIXTURES = ROOT / "tests" / "fixtures" / "offset"
SETS = tomllib.loads((CASES / "samples.toml").read_text())
SAVED = {"pt": -0.8825582854, "au": -0.4843078893}


def sample_set(name):
    """{sample: {load: value}} of a set in samples.toml."""
    entry = SETS[name]
    loads = [load for load in offset.LOADS if load in entry]
    numbers = entry.get("samples", range(1, len(entry[loads[0]]) + 1))
    return {number: {load: entry[load][index] for load in loads} for index, number in enumerate(numbers)}


def values_of(name, load="pt"):
    return {number: figures[load] for number, figures in sample_set(name).items()}


def write_samples(out, samples):
    """Sample folders as signoff leaves them, each log the saved one with the set's values."""
    log = (FIXTURES / "run.txt").read_text()
    for number, figures in samples.items():
        folder = out / "spec" / "offset" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        text = log.replace("-8.825582854e-01", repr(figures["pt"])).replace("-4.843078893e-01", repr(figures["au"]))
        (folder / "run.log").write_text(text)
        (folder / "run.sp").write_text(f"* run at tt, 3.3 V, 27 C\n.option seed={number} \n")


# limits

def test_the_committed_offset_rows_are_read():
    limits = offset.load_limits()
    assert limits == {"pt": Limit("offset_pt", -5.0, 5.0, "mV", 40), "au": Limit("offset_au", -5.0, 5.0, "mV", 40)}


def limits_file(tmp_path, pt_row, au_row='min = -5\nmax = 5\nstatistic = "3sigma"\n'):
    path = tmp_path / "limits.toml"
    path.write_text(f'[[spec]]\nname = "offset_pt"\nfigure = "offset.vos_pt_mv"\n{pt_row}'
                    f'[[spec]]\nname = "offset_au"\nfigure = "offset.vos_au_mv"\n{au_row}')
    return path


def test_the_verdict_follows_the_limits_file(tmp_path):
    limits = offset.load_limits(limits_file(tmp_path, 'min = -1\nmax = 2.6\nstatistic = "3sigma"\n'))
    worked = offset.spread(values_of("worked"))
    assert offset.misses(limits["pt"], worked) == ["low"]
    assert offset.verdict(limits["pt"], worked) == "missed at the low end"


@pytest.mark.parametrize("pt_row, message", [
    ('min = -5\nmax = 5\nstatistic = "sigma"\n', "is not '3sigma'"),
    ('min = -5\nstatistic = "3sigma"\n', "max must be a number, not None"),
    ('min = "-5"\nmax = 5\nstatistic = "3sigma"\n', "min must be a number"),
    ('min = 5\nmax = -5\nstatistic = "3sigma"\n', "min 5 is above max -5"),
])
def test_an_offset_row_that_cant_be_judged_fails(tmp_path, pt_row, message):
    with pytest.raises(OffsetError, match=message):
        offset.load_limits(limits_file(tmp_path, pt_row))


def test_a_missing_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "offset_au"\nfigure = "offset.vos_au_mv"\nmin = -5\nmax = 5\n')
    with pytest.raises(OffsetError, match="holds 0 rows named offset_pt"):
        offset.load_limits(path)


# one sample's log

def test_the_saved_log_is_read():
    assert offset.read_log((FIXTURES / "run.txt").read_text(), "sample 1") == SAVED


def test_a_garbled_line_fails():
    with pytest.raises(OffsetError, match="sample 1: vos_au_mv = '-4.843078893e-' is not a number"):
        offset.read_log((CASES / "garbled.txt").read_text(), "sample 1")


@pytest.mark.parametrize("old, new, message", [
    ("vos_pt_mv = -8.825582854e-01", "vos_pt_mv = nan", "vos_pt_mv = nan is not a finite number"),
    ("vos_au_mv = -4.843078893e-01", "vos_au_mv = -inf", "vos_au_mv = -inf is not a finite number"),
    ("vos_pt_mv = -8.825582854e-01", "vos_pt_mv -8.825582854e-01", "line 14 of the log is garbled"),
    ("vos_pt_mv = -8.825582854e-01", "vos_pt_mv = -8.8 e-01", "line 14 of the log is garbled"),
    ("vos_au_mv = -4.843078893e-01\n", "", "no vos_au_mv in the log"),
    ("vos_au_mv = -4.843078893e-01", "vos_au_mv = -4.843078893e-01\nvos_au_mv = 1", "printed more than once"),
    ("No. of Data Rows : 1", "Error: no such vector out_pt", "line 13 of the log"),
])
def test_a_bad_figure_or_a_crash_fails(old, new, message):
    text = (FIXTURES / "run.txt").read_text()
    assert text.count(old) == 1
    with pytest.raises(OffsetError, match=message):
        offset.read_log(text.replace(old, new), "sample 1")


def error_between(first="-0.5", second="40"):
    """The case log with an ngspice error between two Pt-black prints, in the order given."""
    lines = (CASES / "error-between.txt").read_text().splitlines()
    before, after = lines.index("vos_pt_mv = -0.5"), lines.index("vos_pt_mv = 40")
    lines[before], lines[after] = f"vos_pt_mv = {first}", f"vos_pt_mv = {second}"
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("first, second", [("-0.5", "40"), ("40", "-0.5")])
def test_an_error_between_two_prints_fails_in_either_order(first, second):
    with pytest.raises(OffsetError, match="sample 1: vos_pt_mv printed more than once"):
        offset.read_log(error_between(first, second), "sample 1")


@pytest.mark.parametrize("dropped, line", [("vos_pt_mv = 40", 15), ("vos_pt_mv = -0.5", 14)])
def test_an_error_before_or_after_the_one_print_fails(dropped, line):
    lines = error_between().splitlines()
    lines.remove(dropped)
    with pytest.raises(OffsetError, match=f"sample 1: line {line} of the log: Error: no such vector vos_pt_mv"):
        offset.read_log("\n".join(lines), "sample 1")


def test_a_second_print_from_another_plot_fails():
    text = (FIXTURES / "run.txt").read_text().replace("vos_au_mv = -4.843078893e-01",
                                                      "vos_au_mv = -4.843078893e-01\nop2.vos_pt_mv = 40")
    with pytest.raises(OffsetError, match="vos_pt_mv printed more than once"):
        offset.read_log(text, "sample 1")


def test_one_figure_is_read_alone():
    text = (FIXTURES / "run.txt").read_text().replace("vos_au_mv = -4.843078893e-01\n", "")
    assert offset.read_printed(text, ("vos_pt_mv",), "sample 1") == {"vos_pt_mv": SAVED["pt"]}
    with pytest.raises(OffsetError, match="vos_pt_mv printed more than once"):
        offset.read_printed(error_between(), ("vos_pt_mv",), "sample 1")


# the samples of a run

def test_every_sample_of_a_run_is_read(tmp_path):
    write_samples(tmp_path, sample_set("worked"))
    assert offset.read_samples(tmp_path, 5, 0) == sample_set("worked")


def test_a_missing_sample_fails(tmp_path):
    write_samples(tmp_path, sample_set("missing"))
    with pytest.raises(OffsetError, match="4 samples at tt of 5 asked; no sample 3$"):
        offset.read_samples(tmp_path, 5, 0)
    with pytest.raises(OffsetError, match="4 samples at tt of 6 asked; no sample 3, 6$"):
        offset.read_samples(tmp_path, 6, 0)


def test_a_sample_not_asked_for_fails(tmp_path):
    write_samples(tmp_path, sample_set("worked"))
    with pytest.raises(OffsetError, match="samples 5 were not asked for"):
        offset.read_samples(tmp_path, 4, 0)
    with pytest.raises(OffsetError, match="no sample 10001, 10002, 10003, 10004, 10005$"):
        offset.read_samples(tmp_path, 5, 1)


def test_a_sample_without_its_log_or_with_another_seed_fails(tmp_path):
    write_samples(tmp_path, sample_set("worked"))
    (tmp_path / "spec" / "offset" / "tt_sample_4" / "run.sp").write_text(".option seed=40\n")
    with pytest.raises(OffsetError, match="tt sample 4: the deck's seed is 40, not 4"):
        offset.read_samples(tmp_path, 5, 0)
    (tmp_path / "spec" / "offset" / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(OffsetError, match="tt sample 2: No such file"):
        offset.read_samples(tmp_path, 5, 0)


@pytest.mark.parametrize("samples, seed", [(1, 0), (10_001, 0), (400, -1), (400, 100_000)])
def test_a_count_or_seed_outside_signoffs_numbering_fails(samples, seed):
    with pytest.raises(OffsetError, match="must be"):
        offset.sample_numbers(samples, seed)


# statistics

def test_the_worked_set_gives_the_figures_worked_out_in_its_comment():
    found = offset.spreads(sample_set("worked"))
    pt, au = found["pt"], found["au"]
    assert pt.count == 5 and au.count == 5
    assert (pt.mean, pt.sigma, pt.low, pt.high) == pytest.approx((-0.7, 0.4, -1.9, 0.5), abs=1e-12)
    assert (au.mean, au.sigma, au.low, au.high) == pytest.approx((0.3, 0.8, -2.1, 2.7), abs=1e-12)
    assert (pt.least, pt.greatest, au.least, au.greatest) == ((2, -1.2), (3, -0.2), (4, -0.7), (3, 1.3))


@pytest.mark.parametrize("name, least, greatest", [("rising", (1, 0.1), (2, 0.3)), ("falling", (2, 0.1), (1, 0.3))])
def test_the_least_and_greatest_are_found_in_either_order(name, least, greatest):
    found = offset.spread(values_of(name))
    assert (found.least, found.greatest) == (least, greatest)


def test_a_tie_goes_to_the_lower_sample():
    found = offset.spread({3: 0.2, 1: 0.2, 2: 0.5, 4: 0.5})
    assert (found.least, found.greatest) == ((1, 0.2), (2, 0.5))


@pytest.mark.parametrize("name, ends, verdict", [
    ("high_past", ["high"], "missed at the high end"),
    ("high_inside", [], "met"),
    ("low_past", ["low"], "missed at the low end"),
    ("low_inside", [], "met"),
])
def test_an_end_just_past_a_limit_misses_and_just_inside_meets(name, ends, verdict):
    limit = offset.load_limits()["pt"]
    found = offset.spread(values_of(name))
    assert found.sigma == pytest.approx(1.0, abs=1e-12)
    assert offset.misses(limit, found) == ends
    assert offset.verdict(limit, found) == verdict


def test_an_end_on_its_limit_meets_it():
    limit = Limit("offset_pt", -5.0, 5.0, "mV", 40)
    assert offset.misses(limit, offset.Spread(3, 2.0, 1.0, (1, 1.0), (3, 3.0))) == []
    assert offset.misses(limit, offset.Spread(3, 0.0, 2.0, (1, -2.0), (3, 2.0))) == ["low", "high"]


# signoff's output

def sim_text():
    return (FIXTURES / "sim.txt").read_text()


def test_the_saved_output_is_read():
    assert offset.read_output(0, sim_text(), "run") == ({"offset_pt": "met", "offset_au": "met"}, "tia")
    extracted = sim_text().replace("Schematic of tia", "Extracted netlists").replace(" on the schematic", "")
    assert offset.read_output(0, extracted, "run") == ({"offset_pt": "met", "offset_au": "met"}, None)


def test_a_missed_row_may_end_the_run_with_1():
    text = sim_text().replace("row offset_au, met", "row offset_au, missed")
    assert offset.read_output(1, text, "run")[0] == {"offset_pt": "met", "offset_au": "missed"}


@pytest.mark.parametrize("returncode, old, new, message", [
    (1, "", "", "exit 1 with no missed row"),
    (2, "", "", "exit 2 with no missed row"),
    (1, "vos_pt_mv=-1.6222..0.43935(sigma 0.393), vos_au_mv=-1.9459..0.33648(sigma 0.411)",
     "3 of 400 runs failed: ngspice failed; see build/mc400/rf100k/spec/offset/tt_sample_7/run.log",
     "exit 1, offset tt mismatch: 3 of 400 runs failed"),
    (0, "Not a sign-off. Schematic of tia; runs in build/mc400/rf100k/spec\n", "", "without signoff's closing line"),
    (0, "row offset_au, met on the schematic: -1.89786 mV", "row offset_au, not measured on the schematic: x",
     "rows offset_au not measured"),
    (0, "offset tt mismatch:", "SIGNOFF ERROR: there is no bench offset\noffset tt mismatch:",
     "exit 0, SIGNOFF ERROR: there is no bench offset"),
])
def test_a_failed_run_fails(returncode, old, new, message):
    assert sim_text().count(old) >= 1
    with pytest.raises(OffsetError, match=message):
        offset.read_output(returncode, sim_text().replace(old, new), "run")


def test_the_saved_values_are_read():
    limits = offset.load_limits()
    values = offset.read_values((FIXTURES / "values.csv").read_text(), limits, "values.csv")
    assert values == {"offset_pt": (-1.8531039680088632, 0.5027640722638685, "schematic"),
                      "offset_au": (-1.8978599881208256, 0.565392764981397, "schematic")}


@pytest.mark.parametrize("old, new, message", [
    ("offset_au,\"tt, 3sigma of 400 samples\",0.565392764981397,mV,schematic\n", "", "1 values of offset_au"),
    ("0.565392764981397", "x", "offset_au value 'x' is not a number"),
    ("0.565392764981397,mV,schematic", "0.565392764981397,mV,layout", "on 2 netlists"),
])
def test_garbled_values_fail(old, new, message):
    text = (FIXTURES / "values.csv").read_text()
    assert text.count(old) == 1
    with pytest.raises(OffsetError, match=message):
        offset.read_values(text.replace(old, new), offset.load_limits(), "values.csv")


def test_the_netlist_is_the_one_signoff_names(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "tia.schematic.spice").write_text("* tia\n")
    values = {"offset_pt": (-1.0, 1.0, "schematic"), "offset_au": (-1.0, 1.0, "schematic")}
    assert offset.netlist_used("tia", values, tmp_path).kind == "schematic"
    with pytest.raises(OffsetError, match="closing line says extracted netlists, its values.csv schematic"):
        offset.netlist_used(None, values, tmp_path)


# the whole bench, signoff replaced by a saved run

def fake_signoff(monkeypatch, samples, output, returncode=0):
    def simulate(chip, out, count, seed, workers, config):
        write_samples(out, samples)
        found = offset.spreads(samples)
        lines = ["row,where,value,unit,netlist"] + [
            f'offset_{load},"tt, 3sigma of {count} samples",{end!r},mV,schematic'
            for load in offset.LOADS for end in (found[load].low, found[load].high)]
        (out / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
        (out / "netlists").mkdir()
        (out / "netlists" / "tia.schematic.spice").write_text("* tia\n")
        (out / "signoff-sim.log").write_text(output)
        command = ["signoff", "sim", "signoff/tia.toml", "offset", "--samples", str(count), "--seed", str(seed)]
        return command, returncode, output, out / "signoff-sim.log"

    monkeypatch.setattr(offset, "simulate", simulate)


def test_the_document_and_histogram_name_their_generator(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, sample_set("worked"), sim_text())
    doc = tmp_path / "doc" / "offset.md"
    missed, found, _ = offset.bench("rf100k", tmp_path / "runs", doc, 2, "mictra offset --samples 5", samples=5)
    assert missed == {"pt": [], "au": []}
    lines = doc.read_text().splitlines()
    assert lines[0] == "<!-- Generated by `mictra offset --samples 5` (make mc400), do not edit -->"
    assert ("| Pt-black | offset_pt | -5 to 5 | -0.7000 | 0.4000 | -1.9000 | 0.5000 | -1.2000 (sample 2) | "
            "-0.2000 (sample 3) | met |") in lines
    assert "![Histogram of the offset of each load over 5 samples](offset.png)" in lines
    text = doc.read_text()
    assert "The run used the schematic of tia" in text and "seed 0, signoff's default" in text
    assert "numbered 1 to 5" in text and "`make mc400`" in text
    assert Image.open(doc.with_suffix(".png")).info["Software"] == "mictra offset (make mc400)"
    assert (tmp_path / "runs" / "offset.csv").read_text().splitlines()[3] == "3,-0.2,1.3"


def test_a_run_short_of_samples_writes_no_document(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, sample_set("missing"), sim_text())
    with pytest.raises(OffsetError, match="no sample 3"):
        offset.bench("rf100k", tmp_path / "runs", tmp_path / "offset.md", 2, "mictra offset", samples=5)
    assert not (tmp_path / "offset.md").exists()


@pytest.mark.parametrize("outcome, status", [
    ({"pt": [], "au": []}, 0),
    ({"pt": [], "au": ["high"]}, 1),
    (OffsetError("tt sample 3: no vos_pt_mv in the log"), 1),
])
def test_the_exit_status(tmp_path, monkeypatch, capsys, outcome, status):
    def bench(*arguments):
        if isinstance(outcome, Exception):
            raise outcome
        return outcome, {}, {}

    monkeypatch.setattr(offset, "bench", bench)
    monkeypatch.setattr(offset, "summary", lambda *arguments: "")
    assert cli.main(["offset", "--out", str(tmp_path), "--doc", str(tmp_path / "offset.md")]) == status
    if isinstance(outcome, Exception):
        assert "mictra: tt sample 3: no vos_pt_mv in the log" in capsys.readouterr().err
