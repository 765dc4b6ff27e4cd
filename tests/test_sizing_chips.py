"""Both chips sized from their spec files, with the predictions held to the rows and to hand figures."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from mictra import netlist, record, sizes, sizing_kit, tia

ROOT = Path(__file__).resolve().parent.parent
SPECS = ROOT / "specs"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def rf47k():
    return sizes.size(SPECS / "rf47k.toml")


def test_rf47k_noise_is_out_of_reach_with_its_floors(rf47k):
    assert set(rf47k["out_of_reach"]) == {"noise_pt", "noise_au"}
    for entry in rf47k["out_of_reach"].values():
        assert entry["floor"]["tt"] == pytest.approx(0.594, abs=0.001)
        assert entry["floor"]["ss_rbcs"] == pytest.approx(0.626, abs=0.001)
        assert entry["worst"]["corner"] == tia.range_name("ss", "res_bcs", 60.0, 3.0)
        assert entry["worst"]["value"] > entry["floor"]["ss_rbcs"]


def test_rf47k_meets_every_other_row_in_prediction(rf47k):
    rows = record.load(SPECS / "rf47k.toml")["rows"]
    checked = 0
    for name, limits in rows.items():
        if name in rf47k["out_of_reach"]:
            continue
        kind, _, load = name.partition("_")
        for bound, limit in limits.items():
            if kind == "area":
                values = [rf47k["area_um2"]]
            else:
                figure = tia.ROW_KINDS[kind][1][bound]
                values = [rf47k["predicted"][corner][load][figure] for corner in tia.CORNERS]
                if kind == "idd":
                    values += list(rf47k["supply_worst"]["idd_ua"].values())
            for value in values:
                assert (value <= limit if bound == "max" else value >= limit), (name, bound, value)
                checked += 1
    assert checked == 3 * 14 + 2 * 3 + 1


def test_gbw_is_gm_over_two_pi_cc_at_tt(rf47k):
    # hand figures: gm = gm/ID * ID of one side, Cc from 1.5 fF/um2 and 40 aF/um of edge
    tt = rf47k["predicted"]["tt"]
    circuit = tt["circuit"]
    gm = circuit["gmid"]["pair"] * circuit["currents_ua"]["tail"] / 2 * 1e-6
    assert gm == pytest.approx(circuit["gm_us"]["pair"] * 1e-6, rel=1e-3)
    side = rf47k["passives"]["cc"]["w_um"]
    cc = 1.5e-15 * side ** 2 + 40e-18 * 4 * side
    assert rf47k["passives"]["cc"]["c_pf"] == pytest.approx(cc * 1e12, rel=1e-4)
    assert tt["au"]["gbw_mhz"] == pytest.approx(gm / (2 * math.pi * cc) / 1e6, rel=2e-3)


def test_rf_noise_floor_is_4kt_over_rf(rf47k):
    resistance = rf47k["predicted"]["tt"]["au"]["rf_ohm"]
    floor = math.sqrt(4 * BOLTZMANN * 300.15 / resistance) * 1e12
    assert rf47k["floors"]["noise_au"]["tt"] == pytest.approx(floor, rel=1e-4)
    assert rf47k["predicted"]["tt"]["au"]["in_shares_pa"]["rf"] == pytest.approx(floor, rel=0.01)


def test_sizes_are_a_valid_record_and_render_the_whole_tia(rf47k, tmp_path):
    path = tmp_path / "tia.json"
    path.write_text(json.dumps(rf47k, indent=1, sort_keys=True))
    checked = record.load(path)
    assert checked["size.pair.width_um"] == rf47k["size"]["pair"]["width_um"]
    written = {item.name: item for item in netlist.render(path, tmp_path / "out")}
    assert set(written) == {f"{cell}.spice" for cell in netlist.SIZED_CELLS}
    text = written["tia.spice"].read_text()
    mirror = rf47k["devices"]["mirror"]
    assert f"w={mirror['w_um'] / mirror['units']:.6g}u l={mirror['l_um']:.6g}u" in text
    assert text.count("\nXmirror_a") == mirror["units"] == 2
    assert text.count("\nXRZ") == rf47k["passives"]["rz"]["segments"]
    assert text.count("\nXRB") == rf47k["bias"]["segments"] == rf47k["size"]["rnet"]["order"].count("B")


@pytest.mark.parametrize("length, count", [(48.38, 1), (48.385, 2), (115.235, 3)])
def test_rz_chain_has_the_resistance_of_one_device(length, count):
    kit = sizing_kit.read()
    chain = sizes.zero_resistor(length, kit, 48.38)
    assert chain["segments"] == count and chain["l_um"] <= 48.38
    single = kit.rppd.resistance(chain["w_um"], length)
    assert chain["r_ohm"] == pytest.approx(single, rel=2e-4)

    # each extra segment adds two heads, so equal lengths alone would read high
    assert count == 1 or count * kit.rppd.resistance(chain["w_um"], length / count) > single * (1 + 2e-4)


@pytest.fixture(scope="module")
def rf100k():
    return sizes.size(SPECS / "rf100k.toml")


def test_the_same_spec_gives_the_same_sizes(rf100k):
    # make sizes the default chip before pytest runs, in a process of its own
    built = ROOT / "build" / "rf100k" / "tia.json"
    assert built.is_file(), f"no {built}; run make first"
    assert json.dumps(rf100k, indent=1, sort_keys=True) + "\n" == built.read_text()


# the row cells' tests draw from these copies, so they must stay the sizing of today
@pytest.mark.parametrize("chip", ["rf100k", "rf47k"])
def test_the_rows_case_is_the_sizing_of_today(chip, request):
    case = ROOT / "tests" / "cases" / "rows" / f"tia-{chip}.json"
    assert json.dumps(request.getfixturevalue(chip), indent=1, sort_keys=True) + "\n" == case.read_text()


def test_rf100k_gives_way_only_on_the_pt_black_psrr_stretch_row(rf100k):
    assert set(rf100k["out_of_reach"]) == {"psrr_pt"}
    entry = rf100k["out_of_reach"]["psrr_pt"]
    assert entry["reason"] == tia.STRETCH_REASON
    assert 45.0 < entry["worst"]["value"] < 50.0


def test_rf100k_holds_the_ends_of_the_operating_range(rf100k):
    ranges = rf100k["range"]
    assert len(ranges) == len(tia.RANGE_MOS) * len(tia.RANGE_RES) * len(tia.RANGE_TEMPS_C) * len(tia.RANGE_VDDS)
    for name, point in ranges.items():
        assert point["idd_ua"] <= 60.0, name
        assert min(point["headroom"].values()) >= 0.05, name
        for load in tia.LOADS:
            assert point[load]["in_pa"] <= 0.6, (name, load)
            assert point[load].get("bw_cap_wcs_mhz", 1.0) >= 1.0, (name, load)
            assert point[load].get("pm_cap_bcs_deg", 55.0) >= 55.0, (name, load)
    assert sum("bw" in point["held"] for point in ranges.values()) == len(tia.RANGE_MOS)
    assert sum("pm" in point["held"] for point in ranges.values()) == len(tia.RANGE_MOS)


def test_rf47k_sizes_to_the_same_bytes_on_one_blas_thread_and_on_many(tmp_path):
    spec = "specs/rf47k.toml"
    runs = []
    for threads in ("1", None):
        environment = {name: value for name, value in os.environ.items() if name != "OPENBLAS_NUM_THREADS"}
        if threads:
            environment["OPENBLAS_NUM_THREADS"] = threads
        folder = tmp_path / (threads or "default")
        command = (f"{sys.executable} -m mictra optimise {spec} --out {folder}/optimum.json && "
                   f"{sys.executable} -m mictra size {spec} --optimum {folder}/optimum.json --out {folder}/tia.json")
        runs.append((folder, subprocess.Popen(["sh", "-c", command], cwd=ROOT, env=environment,
                                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)))
    for folder, process in runs:
        output, _ = process.communicate()
        assert process.returncode == 0, output
    for name in ("optimum.json", "tia.json"):
        assert (runs[0][0] / name).read_bytes() == (runs[1][0] / name).read_bytes(), name


@pytest.fixture(scope="module")
def rf82k():
    return sizes.size(ROOT / "tests" / "cases" / "rf82k.toml")


def test_a_chip_that_misses_noise_only_over_the_range_sizes_with_its_noise_rows_out_of_reach(rf82k):
    assert set(rf82k["out_of_reach"]) == {"noise_pt", "noise_au"}
    entry = rf82k["out_of_reach"]["noise_pt"]

    # met at every 27 C corner, missed at the hot end of the range
    assert max(entry["predicted"]["max"].values()) < 0.6 < entry["worst"]["value"]
    assert entry["worst"]["corner"] == tia.range_name("ss", "res_bcs", 60.0, 3.0)
    assert entry["worst"]["value"] == max(point["pt"]["in_pa"] for point in rf82k["range"].values())


@pytest.fixture(scope="module")
def rf68k():
    return sizes.size(ROOT / "tests" / "cases" / "rf68k.toml")


def test_a_chip_whose_amplifier_share_does_not_fit_gets_its_noise_rows_out_of_reach(rf68k):
    assert set(rf68k["out_of_reach"]) == {"noise_pt", "noise_au"}
    for entry in rf68k["out_of_reach"].values():
        assert entry["reason"] == tia.BLOCKED_REASON
        assert entry["limits"] == {"max": 0.6}

        # Rf alone meets the row at every corner, so the floor let it pass into the optimiser
        assert max(entry["floor"].values()) < 0.6 < entry["worst"]["value"]
    assert rf68k["out_of_reach"]["noise_au"]["worst"]["corner"] == tia.range_name("ss", "res_bcs", 60.0, 3.0)


def test_the_supply_row_is_held_where_the_noise_rows_give(rf68k):
    assert max(rf68k["supply_worst"]["idd_ua"].values()) <= 60.0
    for corner in tia.CORNERS:
        assert rf68k["predicted"][corner]["pt"]["idd_ua"] <= 60.0


def test_an_unreachable_row_is_reported_with_its_best_figure(tmp_path, monkeypatch):
    lines = (SPECS / "rf100k.toml").read_text().replace("bw_au = {min = 1.0}", "bw_au = {min = 60.0}")
    spec = tmp_path / "rf100k.toml"
    spec.write_text(lines)
    monkeypatch.setattr(tia, "DE_GENERATIONS", 1)
    result = sizes.size(spec)
    assert "bw_au" in result["out_of_reach"]
    for name, entry in result["out_of_reach"].items():
        if name != "bw_au":
            assert name.startswith("psrr_") and entry["reason"] == tia.STRETCH_REASON
    entry = result["out_of_reach"]["bw_au"]
    assert entry["reason"] == tia.BLOCKED_REASON and entry["floor"]["tt"] is None
    assert 1.0 < entry["worst"]["value"] < 60.0

    # the bandwidth at cap_wcs is held too, and lies below the corners' figures
    assert entry["worst"]["value"] < min(entry["predicted"]["min"].values())


def test_a_constraint_of_the_sizing_own_still_stops_the_tool(monkeypatch):
    monkeypatch.setattr(tia, "SECOND_POLE_RATIO", 50.0)
    monkeypatch.setattr(tia, "SLSQP_ITERATIONS", 3)
    monkeypatch.setattr(tia, "DE_GENERATIONS", 1)
    with pytest.raises(tia.SizingError, match=r"after SLSQP and 1 generations .* second pole at (tt|ss_rbcs|ff_rwcs)"):
        sizes.size(SPECS / "rf100k.toml")


@pytest.mark.parametrize("order", [0, 1])
def test_the_supply_rows_are_tried_last(order):
    rows = tia.read_rows(record.load(SPECS / "rf100k.toml")["rows"])
    state = tia.State(None, rows, None, None, None, {}, {}, {}, (), {})
    entries = [("idd_pt", "worst allowed case", -0.2), ("noise_au", "ss_rbcs", -0.05),
               ("bw_au at cap_wcs", "tt", -0.01), ("headroom mirror", "tt", -0.5)]
    if order:
        entries.reverse()
    blocked = tia.Blocked("idd_pt", "worst allowed case", -0.2, None, (0.0, None, entries))
    assert tia.candidate_kinds(blocked, state) == ["noise", "bw", "idd"]
