"""Predicted beside simulated: reading signoff sim's output, and the rule for each kind of figure."""

import math
from pathlib import Path

import pytest

from mictra.compare import (COMPARED, DECIBELS, DEGREES, MARGIN_AT, MILLIVOLTS, RATIO, SCALES, SIGNED, WORST_AT,
                            CompareError, Pair, check_run, offset_means, pairs, parse)

FIXTURES = Path(__file__).resolve().parent / "fixtures"
OUTPUT = (FIXTURES / "signoff-sim-tt.txt").read_text()
WORST = (FIXTURES / "signoff-sim-worst.txt").read_text()
RANGE = (FIXTURES / "signoff-sim-range.txt").read_text()
MISSED = (FIXTURES / "signoff-sim-missed.txt").read_text()


# reading the output

def test_parse_reads_every_bench_at_tt():
    figures = parse(OUTPUT)
    assert figures["ac.zt_error_pt_pct"] == 0.01321
    assert figures["loop.pm_pt_deg"] == 89.669
    assert figures["supply.idd_pt_ua"] == 44.28
    assert figures["offset.vos_au_mv_3sigma"] == pytest.approx(1.425)


def test_mismatch_lines_of_other_benches_leave_the_nominal_figures():
    assert parse(OUTPUT)["ac.bw_pt_mhz"] == 5.197


def parse_worst(text=WORST):
    return parse(text, "ss_rbcs", ("supply", "noise"), {"supply": "supply_worst", "noise": "range_noise"}, WORST_AT)


def parse_range(text=RANGE):
    return parse(text, "ff_rbcs", ("op",), {"op": "range_op"}, MARGIN_AT)


def test_parse_reads_a_line_with_its_point():
    assert parse_worst() == {"supply_worst.idd_pt_ua": 56.343, "supply_worst.idd_au_ua": 56.343,
                             "range_noise.in_pt_pa": 0.5175, "range_noise.in_au_pa": 0.58027}
    assert parse_range()["range_op.margin_mirror_b_mv"] == 107.88


def test_lines_at_the_points_of_the_range_leave_the_nominal_figures():
    text = OUTPUT + "noise tt temp=60 vdd=3.6: in_pt_pa=0.49198, in_au_pa=0.55912\n"
    assert parse(text)["noise.in_pt_pa"] == 0.48436


def test_a_run_at_a_point_reads_that_point_alone():
    text = WORST + "noise ss_rbcs temp=0 vdd=3.6: in_pt_pa=0.46862, in_au_pa=0.52401\n"
    assert parse_worst(text)["range_noise.in_pt_pa"] == 0.5175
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
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith("loop"))
    with pytest.raises(CompareError, match="no figures from loop"):
        parse(text)
    with pytest.raises(CompareError, match="no figures from noise"):
        parse_worst("\n".join(line for line in WORST.splitlines() if not line.startswith("noise")))
    with pytest.raises(CompareError, match="no figures from op"):
        parse_range("\n".join(line for line in RANGE.splitlines() if not line.startswith("op")))


def test_a_garbled_point_fails():
    with pytest.raises(CompareError, match="can't read the point 'temp=6e'"):
        parse_range(RANGE.replace("temp=60.0", "temp=6e"))


# the run's exit and lines

def test_a_clean_run_passes():
    check_run(0, OUTPUT, "run")
    check_run(0, WORST, "run")
    check_run(0, RANGE, "run")


def test_a_missed_row_alone_passes_the_run():
    check_run(1, MISSED, "run")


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
        check_run(returncode, MISSED + line + "\n", "run")


@pytest.mark.parametrize("returncode, text", [(1, OUTPUT), (2, MISSED), (2, "")])
def test_an_exit_that_no_missed_row_explains_fails(returncode, text):
    with pytest.raises(CompareError, match=f"exit {returncode}"):
        check_run(returncode, text, "run")


# offset mean from the samples

def write_samples(folder, values, corner="tt"):
    for number, (pt, au) in enumerate(values, 1):
        sample = folder / "spec" / "offset" / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"Circuit: offset\nvos_pt_mv = {pt}\nvos_au_mv = {au}\n")


def test_offset_means_against_a_hand_calculation(tmp_path):
    write_samples(tmp_path, [(-1.0, -2.0), (-0.5, 1.0), (0.3, -0.4)])
    means = offset_means(tmp_path, samples=3)
    assert means["offset.vos_pt_mv_mean"] == pytest.approx(-0.4)
    assert means["offset.vos_au_mv_mean"] == pytest.approx(-0.4666667)


@pytest.mark.parametrize("edit, message", [
    (lambda folder: None, "2 offset samples at tt, not 3"),
    (lambda folder: (folder / "tt_sample_2" / "run.log").write_text("vos_pt_mv = -1\n"), "gives no vos_au_mv"),
    (lambda folder: (folder / "tt_sample_2" / "run.log").write_text("vos_pt_mv = -1x\nvos_au_mv = 1\n"),
     "is not a number"),
    (lambda folder: (folder / "tt_sample_2" / "run.log").unlink(), "No such file"),
])
def test_a_missing_or_garbled_sample_fails(tmp_path, edit, message):
    write_samples(tmp_path, [(-1.0, -2.0), (-0.5, 1.0)])
    edit(tmp_path / "spec" / "offset")
    with pytest.raises(CompareError, match=message):
        offset_means(tmp_path, samples=3 if "not 3" in message else 2)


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


def simulated_figures():
    figures = parse(OUTPUT)
    figures.update(parse_worst())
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
