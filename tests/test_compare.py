"""Predicted beside simulated: reading signoff sim's output and the benches run with the wiring
allowances, the rule for each kind of figure, and the misses listed in signoff/pending."""

import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from mictra import cli, compare, points, tia
from mictra.compare import (COMPARED, DECIBELS, DEGREES, MARGIN_AT, MILLIVOLTS, NOISE_AT, RATIO, SCALES, SIGNED,
                            WIRED, WORST_AT, CompareError, Pair, check_run, offset_means, pairs, parse)

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
CASES = ROOT / "tests" / "cases"
OUTPUT = (FIXTURES / "signoff-sim-tt.txt").read_text()
WORST = (FIXTURES / "signoff-sim-worst.txt").read_text()
NOISE = (FIXTURES / "signoff-sim-noise.txt").read_text()
RANGE = (FIXTURES / "signoff-sim-range.txt").read_text()
MISSED = (FIXTURES / "signoff-sim-missed.txt").read_text()


def wired_log(bench, chip="rf100k"):
    return (FIXTURES / "compare" / f"{bench}-wiring-tt-{chip}.txt").read_text()


# reading the output

def test_parse_reads_every_bench_at_tt():
    figures = parse(OUTPUT)
    assert figures["noise.in_pt_pa"] == 0.48436
    assert figures["supply.idd_pt_ua"] == 44.28
    assert figures["psrr.psrr_au_db"] == 57.356
    assert figures["offset.vos_au_mv_3sigma"] == pytest.approx(1.425)


def test_the_bare_ac_and_loop_lines_of_signoff_sim_are_never_read():
    assert not any(figure.startswith(("ac.", "loop.")) for figure in parse(OUTPUT))


def test_mismatch_lines_of_other_benches_leave_the_nominal_figures():
    assert parse(OUTPUT)["psrr.psrr_pt_db"] == 51.415


def parse_worst(text=WORST):
    return parse(text, "ss_rbcs", ("supply",), {"supply": "supply_worst"}, WORST_AT)


def parse_noise(text=NOISE):
    return parse(text, "ss_rbcs", ("noise",), {"noise": "range_noise"}, NOISE_AT)


def parse_range(text=RANGE):
    return parse(text, "ff_rbcs", ("op",), {"op": "range_op"}, MARGIN_AT)


def test_parse_reads_a_line_with_its_point():
    assert parse_worst() == {"supply_worst.idd_pt_ua": 56.343, "supply_worst.idd_au_ua": 56.343}
    assert parse_noise() == {"range_noise.in_pt_pa": 0.52023, "range_noise.in_au_pa": 0.5853}
    assert parse_range()["range_op.margin_mirror_b_mv"] == 107.88


def test_lines_at_the_points_of_the_range_leave_the_nominal_figures():
    text = OUTPUT + "noise tt temp=60 vdd=3.6: in_pt_pa=0.49198, in_au_pa=0.55912\n"
    assert parse(text)["noise.in_pt_pa"] == 0.48436


def test_a_run_at_a_point_reads_that_point_alone():
    text = NOISE + "noise ss_rbcs temp=60.0 vdd=3.6: in_pt_pa=0.5175, in_au_pa=0.58027\n"
    assert parse_noise(text)["range_noise.in_au_pa"] == 0.5853
    with pytest.raises(CompareError, match="no figures from noise at ss_rbcs temp=60 vdd=3$"):
        parse_noise(WORST)
    with pytest.raises(CompareError, match="no figures from supply, noise at ss_rbcs temp=0 vdd=3.6"):
        parse(WORST, "ss_rbcs", ("supply", "noise"), at={"temp": 0.0, "vdd": 3.6})
    with pytest.raises(CompareError, match="no figures from op at ff_rbcs"):
        parse(RANGE, "ff_rbcs", ("op",))


@pytest.mark.parametrize("line, message", [
    ("noise tt: in_pt_pa=0.48436, in_au_pa", "can't read 'in_au_pa'"),
    ("noise tt: in_pt_pa=0.48436, in_au_pa=lots", "is not a number"),
])
def test_garbled_line_fails(line, message):
    text = OUTPUT.replace("noise tt: in_pt_pa=0.48436, in_au_pa=0.56238", line)
    with pytest.raises(CompareError, match=message):
        parse(text)


def test_missing_bench_fails():
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith("psrr"))
    with pytest.raises(CompareError, match="no figures from psrr"):
        parse(text)
    with pytest.raises(CompareError, match="no figures from supply"):
        parse_worst("\n".join(line for line in WORST.splitlines() if not line.startswith("supply")))
    with pytest.raises(CompareError, match="no figures from op"):
        parse_range("\n".join(line for line in RANGE.splitlines() if not line.startswith("op")))


def test_a_garbled_point_fails():
    with pytest.raises(CompareError, match="can't read the point 'temp=6e'"):
        parse_range(RANGE.replace("temp=60.0", "temp=6e"))


# the run's exit and lines

def test_a_clean_run_passes():
    for text in (OUTPUT, WORST, NOISE, RANGE):
        check_run(0, text, "run", "")


def test_a_missed_row_alone_passes_the_run():
    check_run(1, MISSED, "run", "")


@pytest.mark.parametrize("returncode, line", [
    (1, "drive tt: crashed, see run.log"),
    (1, "row noise_pt, not measured: 1 of 1 runs gave no value: at tt, ngspice: Error: see run.log"),
    (1, "noise tt: ngspice: Error: RHS \"nosuchvector * 2\" invalid; see run.log"),
    (1, "noise tt: in_pt_pa=nan, in_au_pa=0.56"),
    (1, "Traceback (most recent call last):"),
    (0, "drive tt: crashed, see run.log"),
])
def test_a_broken_run_fails_beside_a_missed_row(returncode, line):
    with pytest.raises(CompareError, match="exit"):
        check_run(returncode, MISSED.replace("Not a sign-off.", line + "\nNot a sign-off."), "run", "")


@pytest.mark.parametrize("returncode, text", [(1, OUTPUT), (2, MISSED), (2, "")])
def test_an_exit_that_no_missed_row_explains_fails(returncode, text):
    with pytest.raises(CompareError, match=f"exit {returncode}"):
        check_run(returncode, text, "run", "")


def without_closing(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith("Not a sign-off.")) + "\n"


@pytest.mark.parametrize("returncode, text, message", [
    (0, "", "exit 0 without signoff's closing line"),
    (0, "\n\n", "exit 0 without signoff's closing line"),
    (1, without_closing(MISSED), "exit 1 without signoff's closing line"),
    (0, without_closing(OUTPUT), "exit 0 without signoff's closing line"),
    (0, "Not a sign-off. Schematic of tia; runs in build/x/spec\n", "exit 0 with no line of figures"),
    (1, MISSED.replace("noise tt: in_pt_pa=0.72077, in_au_pa=0.77069\n", "")
     .replace("supply tt: idd_pt_ua=44.606, idd_au_ua=44.606\n", ""), "exit 1 with no line of figures"),
    (0, OUTPUT + "noise tt: in_pt_pa=0.48436, in_au_pa=0.56238\n", "exit 0, Not a sign-off."),
])
def test_a_run_without_its_closing_line_or_figures_fails(returncode, text, message):
    with pytest.raises(CompareError, match=message):
        check_run(returncode, text, "run", "")


TRACEBACK = """Traceback (most recent call last):
  File "/usr/local/bin/signoff", line 8, in <module>
    sys.exit(main())
RuntimeError: ngspice stopped
"""


@pytest.mark.parametrize("returncode, text", [(1, without_closing(MISSED)), (1, MISSED), (0, OUTPUT)])
def test_a_traceback_on_stderr_fails(returncode, text):
    with pytest.raises(CompareError, match=f"exit {returncode}, on stderr: RuntimeError: ngspice stopped"):
        check_run(returncode, text, "run", TRACEBACK)


# offset mean from the samples

def write_samples(folder, values, corner="tt"):
    """Sample folders as signoff leaves them: the saved log with the sample's values, and its deck's seed."""
    log = (FIXTURES / "offset" / "run.txt").read_text()
    for number, (pt, au) in enumerate(values, 1):
        sample = folder / "spec" / "offset" / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        text = log.replace("-8.825582854e-01", repr(pt)).replace("-4.843078893e-01", repr(au))
        (sample / "run.log").write_text(text)
        (sample / "run.sp").write_text(f"* run at {corner}\n.option seed={number}\n")


def test_offset_means_against_a_hand_calculation(tmp_path):
    write_samples(tmp_path, [(-1.0, -2.0), (-0.5, 1.0), (0.3, -0.4)])
    means = offset_means(tmp_path, samples=3)
    assert means["offset.vos_pt_mv_mean"] == pytest.approx(-0.4)
    assert means["offset.vos_au_mv_mean"] == pytest.approx(-0.4666667)


def error_between(first, second):
    """The case log with an ngspice error between two Pt-black prints, in the order given."""
    lines = (CASES / "offset" / "error-between.txt").read_text().splitlines()
    before, after = lines.index("vos_pt_mv = -0.5"), lines.index("vos_pt_mv = 40")
    lines[before], lines[after] = f"vos_pt_mv = {first}", f"vos_pt_mv = {second}"
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("first, second", [("-0.5", "40"), ("40", "-0.5")])
def test_a_sample_with_an_error_between_two_prints_fails_in_either_order(tmp_path, first, second):
    write_samples(tmp_path, [(-1.0, -2.0), (-0.5, 1.0)])
    (tmp_path / "spec" / "offset" / "tt_sample_2" / "run.log").write_text(error_between(first, second))
    with pytest.raises(CompareError, match="tt sample 2: vos_pt_mv printed more than once"):
        offset_means(tmp_path, samples=2)


@pytest.mark.parametrize("edit, message", [
    (lambda folder: None, "no sample 3"),
    (lambda folder: (folder / "tt_sample_2" / "run.log").write_text("vos_pt_mv = -1\n"), "no vos_au_mv in the log"),
    (lambda folder: (folder / "tt_sample_2" / "run.log").write_text("vos_pt_mv = -1x\nvos_au_mv = 1\n"),
     "is not a number"),
    (lambda folder: (folder / "tt_sample_2" / "run.log").write_text(
        "vos_pt_mv = -1\nvos_au_mv = 1\nError: no such vector vos_au_mv\n"), "line 3 of the log: Error"),
    (lambda folder: (folder / "tt_sample_2" / "run.log").unlink(), "No such file"),
    (lambda folder: (folder / "tt_sample_2" / "run.sp").write_text(".option seed=7\n"), "seed is 7, not 2"),
])
def test_a_missing_or_garbled_sample_fails(tmp_path, edit, message):
    write_samples(tmp_path, [(-1.0, -2.0), (-0.5, 1.0)])
    edit(tmp_path / "spec" / "offset")
    with pytest.raises(CompareError, match=message):
        offset_means(tmp_path, samples=3 if "sample 3" in message else 2)


# the rules, each with a planted factor of 2 or its equivalent

@pytest.mark.parametrize("predicted, simulated, passed", [
    (1.99, 1.0, True), (2.0, 1.0, False), (1.0, 1.99, True), (1.0, 2.0, False),
    (0.0, 1.0, False), (-1.0, 1.0, False), (1.0, 0.0, False),
])
def test_ratio_fails_at_a_factor_of_two_on_both_sides(predicted, simulated, passed):
    assert Pair("x", predicted, simulated, RATIO).passed is passed


@pytest.mark.parametrize("predicted, simulated, passed", [
    (-0.96, -0.83, True), (0.96, -0.83, False), (-0.96, 0.83, False), (-1.7, -0.84, False),
    (-0.43, -0.84, True), (-0.42, -0.84, False), (0.0, -0.84, False),
])
def test_the_systematic_offset_is_held_signed(predicted, simulated, passed):
    assert Pair("offset.vos_pt_mv_mean", predicted, simulated, SIGNED).passed is passed


@pytest.mark.parametrize("predicted, simulated, passed", [
    (57.35, 51.4, True), (57.45, 51.4, False), (45.4, 51.4, True), (45.35, 51.4, False),
])
def test_decibels_fail_at_six_db_either_way(predicted, simulated, passed):
    assert DECIBELS.tolerance == pytest.approx(20 * math.log10(2))
    assert Pair("psrr.psrr_pt_db", predicted, simulated, DECIBELS).passed is passed


@pytest.mark.parametrize("predicted, simulated, passed", [
    (60.0, 31.0, False), (89.67 + 10.9, 89.67, True), (89.67 + 11.1, 89.67, False), (78.7, 89.67, True),
    (78.5, 89.67, False),
])
def test_phase_margins_fail_at_the_sizing_margin_either_way(predicted, simulated, passed):
    assert Pair("loop.pm_pt_deg", predicted, simulated, DEGREES).passed is passed


@pytest.mark.parametrize("predicted, simulated, passed", [
    (107.63 + 49.99, 107.63, True), (107.63 + 50.01, 107.63, False), (107.63 - 49.99, 107.63, True),
    (107.63 - 50.01, 107.63, False),
])
def test_saturation_margins_fail_at_fifty_millivolts_either_way(predicted, simulated, passed):
    assert MILLIVOLTS.tolerance == pytest.approx(50)
    assert Pair("range_op.margin_mirror_b_mv", predicted, simulated, MILLIVOLTS).passed is passed


@pytest.mark.parametrize("simulated, passed", [(107.6, True), (53.0, False)])
def test_the_margin_in_volts_stands_against_the_bench_in_millivolts(simulated, passed):
    figures = simulated_figures()
    sizes = sizes_from(figures)
    sizes["range"]["ff_rbcs_60C_3.6V"]["headroom"]["mirror"] = 0.107
    figures["range_op.margin_mirror_b_mv"] = simulated
    row, = (row for row in pairs(sizes, figures) if row.figure == "range_op.margin_mirror_b_mv")
    assert row.predicted == pytest.approx(107.0)
    assert row.passed is passed


def test_the_review_probe_now_fails():
    assert not Pair("psrr.psrr_au_db", 30.0, 57.4, DECIBELS).passed


def sizes_from(simulated):
    """A sizing output whose every predicted figure equals the simulated one."""
    sizes = {}
    for figure, (path, _) in COMPARED.items():
        node = sizes
        for key in path[:-1]:
            node = node.setdefault(key, {})
        node[path[-1]] = simulated[figure] / SCALES.get(figure, 1.0)
    return sizes


def wired_figures(chip="rf100k", benches=WIRED):
    """The ac and loop figures of the saved runs with the wiring allowances."""
    figures = {}
    for bench in benches:
        run = compare.wired_run(chip, bench)
        found = points.read_figures(wired_log(bench, chip), run.figures, run.label)
        figures.update({f"{bench}.{name}": value for name, value in found.items()})
    return figures


def simulated_figures():
    figures = parse(OUTPUT)
    figures.update(wired_figures())
    figures.update(parse_worst())
    figures.update(parse_noise())
    figures.update(parse_range())
    figures.update({"offset.vos_pt_mv_mean": -0.8345, "offset.vos_au_mv_mean": -0.8801,
                    "drawn.tia_pair_um2": 1576.8, "drawn.tia_rnet_um2": 1790.1})
    return figures


def test_every_figure_passes_against_itself():
    simulated = simulated_figures()
    rows = pairs(sizes_from(simulated), simulated)
    assert len(rows) == len(COMPARED) == 25
    assert all(row.passed for row in rows)


def planted(rule, value):
    if rule is DECIBELS:
        return value - 20 * math.log10(2) - 0.01
    if rule.kind == "difference":
        return value + rule.tolerance + 0.01
    if rule is SIGNED:
        return -value
    return 2 * value


@pytest.mark.parametrize("figure", sorted(COMPARED))
def test_a_planted_error_in_each_figure_fails(figure):
    simulated = simulated_figures()
    sizes = sizes_from(simulated)
    path, rule = COMPARED[figure]
    node = sizes
    for key in path[:-1]:
        node = node[key]
    node[path[-1]] = planted(rule, simulated[figure]) / SCALES.get(figure, 1.0)
    failed = [row.figure for row in pairs(sizes, simulated) if not row.passed]

    # figures that share one prediction fail together
    assert figure in failed
    assert all(COMPARED[name][0] == path for name in failed)


@pytest.mark.parametrize("figure", sorted(COMPARED))
def test_a_figure_the_runs_do_not_give_fails(figure):
    simulated = simulated_figures()
    del simulated[figure]
    with pytest.raises(CompareError, match=f"give no {figure}"):
        pairs(sizes_from(simulated_figures()), simulated)


def test_a_figure_the_sizing_does_not_predict_fails():
    simulated = simulated_figures()
    sizes = sizes_from(simulated)
    del sizes["predicted"]["tt"]["au"]["pm_deg"]
    with pytest.raises(CompareError, match="holds no predicted.tt.au.pm_deg"):
        pairs(sizes, simulated)
    sizes["predicted"]["tt"]["au"]["pm_deg"] = "98"
    with pytest.raises(CompareError, match="no number at predicted.tt.au.pm_deg"):
        pairs(sizes, simulated)


# the ac and loop benches with the wiring allowances

def test_the_ac_and_loop_benches_run_at_tt_on_the_nets_of_make_points():
    for bench in WIRED:
        run = compare.wired_run("rf100k", bench)
        assert (run.mos, run.res, run.cap, run.temp, run.vdd) == ("tt", "typ", "typ", 27.0, 3.3)
        assert run.wiring and run.wiring == points.wiring()
    made = {run.name: run for run in points.load() if run.chip == "rf100k"}
    loop = compare.wired_run("rf100k", "loop")
    assert replace(loop, figures=made["loop-wiring-tt"].figures) == made["loop-wiring-tt"]

    # the bare run that the points tests hold to signoff sim's tt
    assert replace(loop, name="loop-tt", wiring={}, figures=made["loop-tt"].figures) == made["loop-tt"]


def test_a_bench_that_gives_no_compared_figure_fails():
    with pytest.raises(CompareError, match="no compared figure comes from the startup bench"):
        compare.wired_run("rf100k", "startup")


def fake_spice(monkeypatch, chips=None):
    """spice.run replaced by the saved log of each bench, {bench: chip}; returns the decks it was given."""
    chips = chips or {"ac": "rf100k", "loop": "rf100k"}
    decks = {}

    def run(run_dir, text, kit=False):
        bench = Path(run_dir).name.partition("-")[0]
        assert kit
        decks[bench] = text
        Path(run_dir).mkdir(parents=True, exist_ok=True)
        log = Path(run_dir) / "ngspice.log"
        log.write_text(wired_log(bench, chips[bench]))
        return log

    monkeypatch.setenv("PDK_ROOT", "/kit")
    monkeypatch.setattr(compare.spice, "run", run)
    return decks


def test_the_loop_deck_hangs_the_allowances_and_its_log_gives_the_figures(tmp_path, monkeypatch):
    decks = fake_spice(monkeypatch)
    netlist = tmp_path / "tia.spice"
    netlist.write_text("* tia\n")
    figures = compare.wired("rf100k", netlist, tmp_path / "runs", "loop")
    assert figures == {"loop.pm_pt_deg": 71.801, "loop.pm_au_deg": 96.21582, "loop.ugf_pt_mhz": 7.139738,
                       "loop.ugf_au_mhz": 1.765434}
    lines = decks["loop"].splitlines()
    for copy in ("pt", "au"):
        assert f"cwiring_vin_{copy} vin_{copy} 0 2e-13" in lines
        assert f"cwiring_first_b_{copy} xtia_{copy}.first_b 0 5e-14" in lines
        assert f"cwiring_comp_{copy} xtia_{copy}.comp 0 5e-14" in lines
        assert f"cwiring_out_{copy} out_{copy} 0 3e-13" in lines
    assert lines[1:7] == [
        ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt",
        ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ",
        ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ",
        ".temp 27", ".param vdd=3.3", f".include {netlist}"]


def test_the_ac_log_gives_its_figures(tmp_path, monkeypatch):
    fake_spice(monkeypatch)
    netlist = tmp_path / "tia.spice"
    netlist.write_text("* tia\n")
    assert compare.wired("rf100k", netlist, tmp_path / "runs", "ac") == {
        "ac.zt_error_pt_pct": 0.01471038, "ac.zt_error_au_pct": 0.05641134, "ac.bw_pt_mhz": 5.846534,
        "ac.bw_au_mhz": 1.525841}


@pytest.mark.parametrize("old, new, message", [
    ("pm_au_deg = 9.621582e+01\n", "", "no pm_au_deg in the log"),
    ("pm_au_deg = 9.621582e+01", "pm_au_deg = 9.62x", "pm_au_deg = '9.62x' is not a number"),
    ("No. of Data Rows : 601\nugf_pt", "Error: no such vector t_pt\nugf_pt", "Error: no such vector t_pt"),
])
def test_a_broken_log_of_the_bench_with_the_allowances_fails(tmp_path, monkeypatch, old, new, message):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = wired_log("loop")
    assert text.count(old) == 1
    (tmp_path / "tia.spice").write_text("* tia\n")

    def run(run_dir, deck, kit=False):
        Path(run_dir).mkdir(parents=True, exist_ok=True)
        (Path(run_dir) / "ngspice.log").write_text(text.replace(old, new))
        return Path(run_dir) / "ngspice.log"

    monkeypatch.setattr(compare.spice, "run", run)
    with pytest.raises(CompareError, match=f"loop at tt with the wiring allowances: .*{message}"):
        compare.wired("rf100k", tmp_path / "tia.spice", tmp_path / "runs", "loop")


def test_a_missing_schematic_fails(tmp_path, monkeypatch):
    fake_spice(monkeypatch)
    with pytest.raises(CompareError, match="no schematic"):
        compare.wired("rf100k", tmp_path / "tia.spice", tmp_path / "runs", "loop")


def pm_pt_row(predicted):
    simulated = simulated_figures()
    sizes = sizes_from(simulated)
    sizes["predicted"]["tt"]["pt"]["pm_deg"] = predicted
    return next(row for row in pairs(sizes, simulated) if row.figure == "loop.pm_pt_deg")


@pytest.mark.parametrize("above, passed", [(10.99, True), (11.01, False), (-10.99, True), (-11.01, False)])
def test_a_margin_11_deg_off_the_bench_with_the_allowances_fails(above, passed):
    row = pm_pt_row(71.801 + above)
    assert row.simulated == 71.801
    assert row.passed is passed


def test_the_issue_probe_fails_against_the_bench_with_the_allowances():
    # 81.6 deg is the bare bench of rf100k at tt, which let a margin 20 deg too high pass
    assert Pair("loop.pm_pt_deg", 92.5, 81.6, DEGREES).passed
    assert not pm_pt_row(92.5).passed


# the noise at the worst vertex of the range

def test_the_noise_is_held_at_the_worst_vertex_and_the_supply_at_the_worst_allowed_case():
    assert NOISE_AT == {"temp": 60.0, "vdd": 3.0} and WORST_AT == {"temp": 60.0, "vdd": 3.6}
    assert compare.NOISE_POINT == tia.range_name("ss", "res_bcs", 60.0, 3.0) == "ss_rbcs_60C_3V"
    for load in compare.LOADS:
        assert COMPARED[f"range_noise.in_{load}_pa"][0] == ("range", "ss_rbcs_60C_3V", load, "in_pa")
        assert COMPARED[f"supply_worst.idd_{load}_ua"][0] == ("supply_worst", "idd_ua", "ss")


def test_a_noise_predicted_at_3_6_v_fails_against_the_bench_at_3_0_v():
    simulated = simulated_figures()
    sizes = sizes_from(simulated)
    sizes["range"]["ss_rbcs_60C_3V"]["au"]["in_pa"] = 0.5853 / 2
    row = next(row for row in pairs(sizes, simulated) if row.figure == "range_noise.in_au_pa")
    assert row.simulated == 0.5853 and not row.passed


# the whole comparison, signoff and ngspice replaced by saved runs

SIM_OUTPUTS = {compare.BENCHES: OUTPUT, ("supply",): WORST, ("noise",): NOISE, ("op",): RANGE}


def fake_runs(monkeypatch, tmp_path, simulated, chip="rf100k", chips=None):
    """The sizing output predicting the simulated figures, with the runs replaced; returns its path,
    the signoff sim calls and the ngspice decks."""
    calls = []

    def sim(config, chip, out_dir, benches, corner, samples=0, at=None, workers=compare.WORKERS):
        calls.append((tuple(benches), corner, samples, at))
        return SIM_OUTPUTS[tuple(benches)]

    monkeypatch.setattr(compare, "sim", sim)
    means = {name: value for name, value in simulated.items() if name.endswith("_mean")}
    monkeypatch.setattr(compare, "offset_means", lambda out_dir: means)
    areas = {name: value for name, value in simulated.items() if name.startswith("drawn.")}
    monkeypatch.setattr(compare, "drawn_areas", lambda build: areas)
    decks = fake_spice(monkeypatch, chips)
    build = tmp_path / "build"
    build.mkdir()
    (build / "tia.spice").write_text("* tia\n")
    sizes = sizes_from(simulated) | {"chip": chip}
    (build / "tia.json").write_text(json.dumps(sizes))
    return build / "tia.json", calls, decks


def test_compare_runs_each_bench_where_it_is_held(tmp_path, monkeypatch):
    sizes, calls, decks = fake_runs(monkeypatch, tmp_path, simulated_figures())
    rows = compare.compare(sizes, "signoff/tia.toml", tmp_path / "out", pending_file(tmp_path))
    assert calls == [(compare.BENCHES, "tt", 40, None),
                     (("supply",), "ss_rbcs", 0, {"temp": 60.0, "vdd": 3.6}),
                     (("noise",), "ss_rbcs", 0, {"temp": 60.0, "vdd": 3.0}),
                     (("op",), "ff_rbcs", 0, {"temp": 60.0, "vdd": 3.6})]
    assert set(decks) == {"ac", "loop"} and all(deck.count("cwiring_") == 8 for deck in decks.values())
    assert len(rows) == 25 and all(row.verdict == "pass" for row in rows)
    assert compare.summary(rows) == ("prediction against simulation: 25 of 25 within their rule, 0 listed misses, "
                                     "0 failed", 0)


# misses listed in signoff/pending

LISTED = ("sizing:prediction:rf47k.loop.pm_au_deg   predicted 103.71 deg against 89.46 deg on the loop bench with the "
          "wiring allowances at tt")


def pending_file(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("tia:spec:zt_*              the whole block is not laid out yet\n"
                    + "".join(line + "\n" for line in lines))
    return path


def gold_margin_rows(predicted):
    """Every pair, with rf47k's gold margin at tt on its bench with the allowances and the prediction given."""
    simulated = simulated_figures() | wired_figures("rf47k", ("loop",))
    sizes = sizes_from(simulated)
    sizes["predicted"]["tt"]["au"]["pm_deg"] = predicted
    return pairs(sizes, simulated)


@pytest.mark.parametrize("predicted, lines, verdict, status", [
    (103.71, [], "FAIL", 1),
    (103.71, [LISTED], "listed miss", 0),
    (89.46, [LISTED], "FAIL, listed but passes", 1),
    (89.46, [], "pass", 0),
    (103.71, [LISTED.replace("rf47k", "rf100k")], "FAIL", 1),
])
def test_a_failing_pair_passes_only_where_it_is_listed(tmp_path, predicted, lines, verdict, status):
    rows = compare.listed(gold_margin_rows(predicted), compare.read_pending(pending_file(tmp_path, *lines), "rf47k"))
    row, = (row for row in rows if row.figure == "loop.pm_au_deg")
    assert row.simulated == 89.46241
    assert row.verdict == verdict
    assert compare.summary(rows)[1] == status
    assert all(other.verdict == "pass" for other in rows if other is not row)


@pytest.mark.parametrize("line, message", [
    ("sizing:prediction:rf47k loop.pm_au_deg   reads high", "line 2: 'sizing:prediction:rf47k' is not sizing:prediction:CHIP.FIGURE"),
    ("sizing:prediction:rf47k:loop.pm_au_deg   reads high",
     "'sizing:prediction:rf47k:loop.pm_au_deg' is not sizing:prediction:CHIP.FIGURE"),
    ("sizing:prediction:rf47k.loop.pm_au_deg", "sizing:prediction:rf47k.loop.pm_au_deg gives no figures or cause"),
    ("sizing:prediction:rf47k.loop.pm_gold_deg   reads high", "loop.pm_gold_deg is no compared figure"),
    ("sizing:prediction:rf100k.pm_au_deg   reads high", "pm_au_deg is no compared figure"),
    (LISTED + "\n" + LISTED, "line 3: sizing:prediction:rf47k.loop.pm_au_deg is listed twice"),
])
def test_a_garbled_pending_line_fails(tmp_path, line, message):
    with pytest.raises(CompareError, match=message):
        compare.read_pending(pending_file(tmp_path, line), "rf47k")


def test_a_row_with_tabs_is_read(tmp_path):
    path = pending_file(tmp_path, LISTED.replace("   ", "\t"))
    assert compare.read_pending(path, "rf47k") == {"loop.pm_au_deg": LISTED.split(maxsplit=1)[1]}
    assert compare.read_pending(path, "rf100k") == {}


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(CompareError, match="No such file"):
        compare.read_pending(tmp_path / "pending", "rf47k")


def test_the_repositorys_pending_list_is_read():
    for chip in ("rf100k", "rf47k"):
        assert set(compare.read_pending(compare.PENDING, chip)) <= set(COMPARED)


@pytest.mark.parametrize("lines, status, verdict", [([], 1, "FAIL"), ([LISTED], 0, "listed miss")])
def test_the_exit_status_follows_the_list(tmp_path, monkeypatch, capsys, lines, status, verdict):
    simulated = simulated_figures() | wired_figures("rf47k", ("loop",))
    sizes, _, _ = fake_runs(monkeypatch, tmp_path, simulated, "rf47k", {"ac": "rf100k", "loop": "rf47k"})
    data = json.loads(sizes.read_text())
    data["predicted"]["tt"]["au"]["pm_deg"] = 103.71
    sizes.write_text(json.dumps(data))
    assert cli.main(["compare", "--sizes", str(sizes), "--out", str(tmp_path / "out"),
                     "--pending", str(pending_file(tmp_path, *lines))]) == status
    output = capsys.readouterr().out.splitlines()
    row = next(line for line in output if line.startswith("loop.pm_au_deg"))
    assert row.split()[1:4] == ["103.71", "89.462", "14.2"] and row.endswith(verdict)
    assert ("loop.pm_au_deg is listed in signoff/pending: predicted 103.71 deg" in "\n".join(output)) is bool(lines)
