"""Predicted beside simulated: reading signoff sim's lines and the factor-of-2 judge."""

import pytest

from mictra.compare import COMPARED, CompareError, Pair, check_run, pairs, parse

OUTPUT = """\
ac tt: rf=1.0004e+05, zt_pt=1.0005e+05, zt_au=1.001e+05, bw_pt_mhz=7.9644, bw_au_mhz=1.5636
loop tt: pm_pt_deg=46.4, pm_au_deg=90.9, ugf_pt_mhz=7.21, ugf_au_mhz=1.72
noise tt: in_pt_pa=0.476, in_au_pa=0.548
supply tt: idd_pt_ua=63.372, idd_au_ua=63.372
psrr tt: psrr_pt_db=51.4, psrr_au_db=57.4
offset tt mismatch: vos_pt_mv=-1.8592..-0.22416(sigma 0.399), vos_au_mv=-1.9728..0.068942(sigma 0.474)
supply ss_rbcs: idd_pt_ua=73.3, idd_au_ua=73.3
row idd_pt, missed on the schematic: 63.37246 uA (at most 60) at tt
"""


def test_parse_reads_every_bench_at_tt_only():
    figures = parse(OUTPUT)
    assert figures["ac.zt_pt"] == 1.0005e5
    assert figures["loop.pm_pt_deg"] == 46.4
    assert figures["supply.idd_pt_ua"] == 63.372
    assert figures["offset.vos_au_mv_3sigma"] == pytest.approx(1.422)


@pytest.mark.parametrize("line, message", [
    ("noise tt: in_pt_pa=0.476, in_au_pa", "can't read 'in_au_pa'"),
    ("noise tt: in_pt_pa=0.476, in_au_pa=lots", "is not a number"),
])
def test_garbled_line_fails(line, message):
    text = OUTPUT.replace("noise tt: in_pt_pa=0.476, in_au_pa=0.548", line)
    with pytest.raises(CompareError, match=message):
        parse(text)


def test_missing_bench_fails():
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith("loop"))
    with pytest.raises(CompareError, match="no figures from loop"):
        parse(text)


@pytest.mark.parametrize("predicted, simulated, passed", [
    (1.99, 1.0, True), (2.0, 1.0, False), (1.0, 1.99, True), (1.0, 2.0, False),
    (0.0, 1.0, False), (-1.0, 1.0, False), (1.0, 0.0, False),
])
def test_factor_of_two_on_both_sides(predicted, simulated, passed):
    assert Pair("x", predicted, simulated).passed is passed


def prediction(value=1.0):
    names = set(COMPARED.values())
    return {load: {name: value for name in names} for load in ("pt", "au")}


def test_pairs_take_every_compared_figure():
    simulated = {figure: 1.5 for figure in COMPARED}
    rows = pairs(prediction(), simulated)
    assert len(rows) == len(COMPARED)
    assert all(row.passed for row in rows)


def test_a_figure_the_benches_do_not_print_fails():
    simulated = {figure: 1.5 for figure in COMPARED if figure != "loop.pm_au_deg"}
    with pytest.raises(CompareError, match="print no loop.pm_au_deg"):
        pairs(prediction(), simulated)


def test_a_figure_the_sizing_does_not_predict_fails():
    predicted = prediction()
    del predicted["au"]["pm_deg"]
    with pytest.raises(CompareError, match="predicts no pm_deg for the au load"):
        pairs(predicted, {figure: 1.5 for figure in COMPARED})


def test_a_missed_row_alone_passes_the_run():
    check_run(1, OUTPUT, "run")
    check_run(0, OUTPUT, "run")


@pytest.mark.parametrize("returncode, line", [
    (1, "row noise_pt, not measured: 2 of 2 runs gave no value"),
    (1, "noise tt: ngspice: vector in_pt_pa is not available; see run.log"),
    (2, ""),
])
def test_a_broken_run_fails(returncode, line):
    with pytest.raises(CompareError):
        check_run(returncode, OUTPUT + line + "\n", "run")
