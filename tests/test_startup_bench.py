"""The start-up bench on a sizing that once stopped it."""

from pathlib import Path

from mictra import points, spice

CASES = Path(__file__).resolve().parent / "cases" / "startup"


def test_the_start_up_bench_runs_to_a_value_on_the_14_21_um_second_stage(tmp_path):
    run = points.Run("startup-ff-rbcs-0C", "startup", "rf47k", "ff", "bcs", "typ", 0.0, 3.0, {},
                     ("started", "start_us"))
    log = spice.run(tmp_path, points.deck(run, CASES / "rf47k-second-14.21.spice"), kit=True)
    figures = points.read_figures(log.read_text(), run.figures, run.label)
    assert figures["started"] == 1
    assert 0 < figures["start_us"] < 100
