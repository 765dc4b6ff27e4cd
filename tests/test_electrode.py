"""Electrode loads: constants, fits, error search and the generated files."""

import math
import struct
import zlib
from pathlib import Path

import numpy as np
import pytest

from mictra import electrode
from mictra.electrode import ElectrodeError, FitError, Ladder, Worst, load_constants, worst

ROOT = Path(__file__).resolve().parent.parent
CONSTANTS = ROOT / "benches" / "loads" / "constants.toml"


@pytest.fixture(scope="module")
def fits():
    return electrode.fit(CONSTANTS)


def constants_with(tmp_path, old, new):
    text = CONSTANTS.read_text()
    assert text.count(old) == 1, f"'{old}' not found once in {CONSTANTS.name}"
    path = tmp_path / "constants.toml"
    path.write_text(text.replace(old, new))
    return path


# hand calculations

def test_gold_law_at_10_khz_against_hand_calculation():
    # 4.23e7 * 1e4^-0.99 = 4638 Ohm, 2.43e8 * 1e4^-0.93 = 46303 Ohm, with Rs 10638 - j 46303
    _, law = load_constants(CONSTANTS)
    impedance = complex(law.impedance(10e3))
    assert impedance.real == pytest.approx(6000 + 4638.1, abs=1)
    assert impedance.imag == pytest.approx(-46303, abs=1)
    assert abs(impedance) == pytest.approx(47.5e3, rel=1e-3)
    assert math.degrees(math.atan2(impedance.imag, impedance.real)) == pytest.approx(-77.1, abs=0.05)


def test_gold_law_at_1_mhz_is_near_its_spreading_resistance():
    _, law = load_constants(CONSTANTS)
    impedance = complex(law.impedance(1e6))
    assert abs(impedance) == pytest.approx(6.08e3, rel=1e-3)
    assert math.degrees(math.atan2(impedance.imag, impedance.real)) == pytest.approx(-6.0, abs=0.05)


def test_pt_black_against_hand_calculation(fits):
    # R = 107k cos 57 = 58.28 kOhm, C = 1 / (2 pi 10k 107k sin 57) = 177.4 pF
    pt_black, _ = fits
    assert pt_black.model.resistance == pytest.approx(58.28e3, rel=1e-4)
    assert pt_black.model.capacitance == pytest.approx(177.4e-12, rel=1e-3)
    assert abs(pt_black.magnitude_pct) < 1e-3
    assert abs(pt_black.phase_deg) < 1e-3


def test_fit_error_at_10_khz_against_hand_calculation(fits):
    # the committed ladder's elements, summed section by section, against the law's 10638 - j 46303 Ohm
    lines = (ROOT / "benches" / "loads" / "electrode_au.spice").read_text().splitlines()
    values = {line.split()[0]: float(line.split()[3]) for line in lines if line[:1] in "rc"}
    omega = 2 * math.pi * 10e3
    impedance = values["rs"]
    for i in range(1, len(values) // 2 + 1):
        resistance, capacitance = values[f"r{i}"], values[f"c{i}"]
        impedance += resistance / complex(1, omega * resistance * capacitance)
    law = complex(6000 + 4638.10, -46302.7)
    magnitude_pct = 100 * (abs(impedance) / abs(law) - 1)
    phase_deg = math.degrees(math.atan2(impedance.imag, impedance.real) - math.atan2(law.imag, law.real))
    assert magnitude_pct == pytest.approx(0.87, abs=0.01)
    assert phase_deg == pytest.approx(0.45, abs=0.01)

    _, gold = fits
    error = electrode.compare(gold.model, gold.law, np.array([10e3]))
    assert error.magnitude.error == pytest.approx(magnitude_pct, abs=1e-4)
    assert error.phase.error == pytest.approx(phase_deg, abs=1e-4)


def test_ladder_limits():
    ladder = Ladder(6e3, (1e3, 1e6), (1e-9, 1e-9))
    assert complex(ladder.impedance(1e-6)).real == pytest.approx(6e3 + 1e3 + 1e6, rel=1e-6)
    assert abs(complex(ladder.impedance(1e12))) == pytest.approx(6e3, rel=1e-6)


# bounds and worst errors

@pytest.mark.parametrize("magnitude, phase, passed", [
    (1.999, 0.5, True),
    (2.001, 0.5, False),
    (-2.001, 0.5, False),
    (0.5, 1.999, True),
    (0.5, 2.001, False),
    (0.5, -2.001, False),
])
def test_fit_just_past_a_bound_fails(magnitude, phase, passed):
    error = FitError(Worst(magnitude, 10.0), Worst(phase, 100.0))
    assert error.passed is passed


@pytest.mark.parametrize("order", [0, 1])
def test_worst_picks_the_larger_in_either_order(order):
    frequencies = [10.0, 1e3, 1e5]
    errors = [0.4, -1.5, 1.2]
    if order:
        frequencies, errors = frequencies[::-1], errors[::-1]
    assert worst(frequencies, errors) == Worst(-1.5, 1e3)


def test_compare_finds_each_worst_in_either_order():
    law = electrode.Law("test", 4.23e7, 0.99, 2.43e8, 0.93, 6e3)
    model = Ladder(6e3, (1e6,), (1e-9,))
    frequencies = np.array([10.0, 1e4, 1e6])
    forward = electrode.compare(model, law, frequencies)
    backward = electrode.compare(model, law, frequencies[::-1])
    assert forward == backward
    magnitude = np.abs(100 * (np.abs(model.impedance(frequencies)) / np.abs(law.impedance(frequencies)) - 1))
    assert forward.magnitude.frequency_hz == frequencies[np.argmax(magnitude)]


@pytest.mark.parametrize("frequencies, errors", [
    ([], []),
    ([10.0, 100.0], [1.0, float("nan")]),
    ([10.0, 100.0], [1.0]),
])
def test_worst_of_bad_errors_fails(frequencies, errors):
    with pytest.raises(ElectrodeError):
        worst(frequencies, errors)


# gold fit

def test_gold_fit_takes_the_fewest_sections(fits):
    _, gold = fits
    counts = [count for count, _ in gold.attempts]
    assert counts == list(range(1, len(counts) + 1))
    assert all(not error.passed for _, error in gold.attempts[:-1])
    assert gold.attempts[-1][1] == gold.error and gold.error.passed
    assert len(gold.model.resistances) == counts[-1]


def test_gold_fit_reports_on_the_dense_grid(fits):
    _, gold = fits
    dense = electrode.grid(electrode.REPORT_POINTS_PER_DECADE)
    assert len(dense) == 301
    assert gold.error == electrode.compare(gold.model, gold.law, dense)
    assert gold.error.magnitude.frequency_hz in dense and gold.error.phase.frequency_hz in dense


def test_gold_fit_is_the_same_every_time(fits):
    _, gold = fits
    _, again = electrode.fit(CONSTANTS)
    assert again.model == gold.model


def test_gold_fit_fails_at_the_cap(monkeypatch):
    _, law = load_constants(CONSTANTS)
    monkeypatch.setattr(electrode, "MOST_SECTIONS", 3)
    with pytest.raises(ElectrodeError, match="no ladder of up to 3 sections"):
        electrode.fit_gold(law)


# constants file

@pytest.mark.parametrize("table, name", [(table, name) for table, fields in electrode.FIELDS.items()
                                         for name in fields])
def test_missing_constant_fails(tmp_path, table, name):
    line = next(line for line in CONSTANTS.read_text().splitlines() if line.startswith(f"{name} = "))
    path = constants_with(tmp_path, line + "\n", "")
    with pytest.raises(ElectrodeError, match=rf"\[{table}\]: constant {name} is missing"):
        load_constants(path)


@pytest.mark.parametrize("old, new, message", [
    ("alpha = 0.99", 'alpha = "0.99"', "constant alpha must be a number"),
    ("alpha = 0.99", "alpha = 99", "constant alpha = 99 is outside"),
    ("beta = 0.93", "beta = true", "constant beta must be a number"),
    ("a = 4.23e7", "a = -4.23e7", "constant a = -4.23e\\+07 is outside"),
    ("b = 2.43e8", "b = nan", "constant b is not a finite number"),
    ("phase_deg = -57.0", "phase_deg = 57.0", "constant phase_deg = 57 is outside"),
    ("magnitude_ohm = 107e3", "magnitude_ohm = 107e3\nmagnitude_kohm = 107", "unknown constant magnitude_kohm"),
    ("[gold]", "[golden]", "no \\[gold\\] table"),
    ("source = \"A CMOS", "source = \"\"\nsources = \"A CMOS", "unknown constant sources"),
    ("alpha = 0.99", "alpha = 0.9.9", "not valid TOML"),
])
def test_garbled_constant_fails(tmp_path, old, new, message):
    with pytest.raises(ElectrodeError, match=message):
        load_constants(constants_with(tmp_path, old, new))


def test_missing_source_fails(tmp_path):
    line = next(line for line in CONSTANTS.read_text().splitlines() if line.startswith("source = \"Impedance"))
    with pytest.raises(ElectrodeError, match="source must name the paper"):
        load_constants(constants_with(tmp_path, line + "\n", ""))


def test_missing_constants_file_fails(tmp_path):
    with pytest.raises(ElectrodeError, match="No such file"):
        load_constants(tmp_path / "absent.toml")


# generated files

def regenerate(folder, monkeypatch):
    """Run the command as make loads does, in a copy of the tree that holds only the constants."""
    (folder / electrode.CONSTANTS).parent.mkdir(parents=True)
    (folder / electrode.CONSTANTS).write_bytes(CONSTANTS.read_bytes())
    monkeypatch.chdir(folder)
    electrode.write()
    return {path: (folder / path).read_bytes() for path in GENERATED}


GENERATED = (electrode.LOADS / "electrode_pt.spice", electrode.LOADS / "electrode_au.spice", electrode.DOC,
             electrode.FIGURE)


def test_generated_files_match_the_committed_ones(tmp_path, monkeypatch):
    generated = regenerate(tmp_path, monkeypatch)
    for path in GENERATED[:3]:
        assert generated[path] == (ROOT / path).read_bytes(), f"{path} differs from a fresh run of make loads"
    assert (ROOT / electrode.FIGURE).is_file()


def test_generated_files_are_the_same_on_every_run(tmp_path, monkeypatch):
    first = regenerate(tmp_path / "first", monkeypatch)
    second = regenerate(tmp_path / "second", monkeypatch)
    assert first == second


def test_subcircuits_say_they_are_generated_and_switch_their_noise(fits):
    texts = electrode.subcircuits(*fits)
    for name, text in texts.items():
        lines = text.splitlines()
        assert lines[0].startswith("* Generated by `mictra electrode`")
        assert f".subckt {name} electrode stimulus noisy=1" in lines
        resistors = [line for line in lines if line.startswith("r")]
        assert resistors and all(line.endswith(" noisy={noisy}") for line in resistors)
        assert lines[-1] == f".ends {name}"


# figure metadata

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def png_text(path):
    """The tEXt chunks of a PNG file by keyword, every chunk's length and CRC checked up to IEND."""
    data = Path(path).read_bytes()
    if not data.startswith(PNG_SIGNATURE):
        raise ValueError(f"{path} does not start with the PNG signature")
    texts = {}
    offset = len(PNG_SIGNATURE)
    while True:
        if offset + 8 > len(data):
            raise ValueError(f"{path} ends at byte {len(data)} without an IEND chunk")
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        end = offset + 8 + length + 4
        if end > len(data):
            raise ValueError(f"{path}: chunk {kind!r} at byte {offset} runs past the end of the file")
        body = data[offset + 8:end - 4]
        if zlib.crc32(kind + body) != struct.unpack(">I", data[end - 4:end])[0]:
            raise ValueError(f"{path}: chunk {kind!r} at byte {offset} fails its CRC")
        if kind == b"tEXt":
            keyword, separator, text = body.partition(b"\0")
            if not separator:
                raise ValueError(f"{path}: tEXt chunk at byte {offset} has no keyword")
            texts[keyword.decode("latin-1")] = text.decode("latin-1")
        if kind == b"IEND":
            return texts
        offset = end


def test_committed_figure_names_its_generator():
    texts = png_text(ROOT / electrode.FIGURE)
    assert texts.get("Description") == ("generated by mictra electrode (make loads) from "
                                        f"{electrode.CONSTANTS.as_posix()}")
    assert "Software" not in texts


def test_fresh_figure_names_its_generator(fits, tmp_path):
    path = electrode.write_figure(fits[1], tmp_path / "electrode.png", Path("elsewhere/constants.toml"))
    assert png_text(path)["Description"] == "generated by mictra electrode (make loads) from elsewhere/constants.toml"


def garbled_truncated(data):
    return data[:len(data) // 2]


def garbled_signature(data):
    return b"\x89PNX" + data[4:]


def garbled_text(data):
    start = data.index(b"tEXt") + 4
    return data[:start] + bytes([data[start] ^ 1]) + data[start + 1:]


def garbled_text_keyword(data):
    start = data.index(b"tEXt")
    length = struct.unpack(">I", data[start - 4:start])[0]
    body = data[start + 4:start + 4 + length].replace(b"\0", b" ")
    crc = struct.pack(">I", zlib.crc32(b"tEXt" + body))
    return data[:start + 4] + body + crc + data[start + 8 + length:]


@pytest.mark.parametrize("garble, message", [
    (garbled_truncated, "without an IEND chunk|runs past the end"),
    (garbled_signature, "does not start with the PNG signature"),
    (garbled_text, "fails its CRC"),
    (garbled_text_keyword, "has no keyword"),
])
def test_png_text_of_a_garbled_figure_fails(tmp_path, garble, message):
    path = tmp_path / "electrode.png"
    path.write_bytes(garble((ROOT / electrode.FIGURE).read_bytes()))
    with pytest.raises(ValueError, match=message):
        png_text(path)


def test_png_text_of_a_missing_figure_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        png_text(tmp_path / "absent.png")
