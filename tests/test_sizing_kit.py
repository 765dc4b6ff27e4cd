"""The kit-file readers of the sizing against a copy of the kit with one line changed."""

import shutil
from pathlib import Path

import pytest

from mictra import KIT, sizing_kit
from mictra.sizing_kit import KitError

FILES = ("cornerRES.lib", "resistors_mod.lib", "cornerCAP.lib", "capacitors_mod.lib",
         "sg13g2_moshv_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib")
MODELS = Path(KIT) / "libs.tech" / "ngspice" / "models"


@pytest.fixture
def real():
    return sizing_kit.read()


@pytest.fixture
def copy(tmp_path, monkeypatch, real):
    """The kit files the readers use, copied under tmp_path, with PDK_ROOT pointing there."""
    source = sizing_kit.models_folder()
    folder = tmp_path / MODELS
    folder.mkdir(parents=True)
    for name in FILES:
        shutil.copyfile(source / name, folder / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


def edit(path, old, new, before=""):
    """Replace the one line `old`, found once after the unchanged lines `before`."""
    assert "\n" not in old.rstrip("\n") and "\n" not in new.rstrip("\n")
    text = path.read_text()
    assert text.count(before + old) == 1, f"'{before + old}' is not in {path.name} once"
    changed = text.replace(before + old, before + new)
    pairs = list(zip(text.splitlines(), changed.splitlines(), strict=True))
    assert [new.rstrip("\n")] == [after for line, after in pairs if line != after]
    path.write_text(changed)


def test_unedited_copy_reads_as_the_kit(copy, real):
    assert sizing_kit.models_folder() == copy
    assert sizing_kit.read() == real


def test_unedited_copy_gives_the_kit_numbers(copy):
    kit = sizing_kit.read()
    assert kit.rppd.sheet_ohm == {"res_typ": 260.0, "res_bcs": 234.0, "res_wcs": 286.0}
    assert kit.rppd.width_offset_um == pytest.approx(0.012)
    assert (kit.rppd.tc1, kit.rppd.tc2, kit.rppd.head_tc1) == (170e-6, 0.4e-6, -950e-6)
    assert kit.cmim.area_f_per_um2["cap_typ"] == pytest.approx(1.5e-15)
    assert kit.cmim.edge_f_per_um == pytest.approx(40e-18)
    assert kit.pelgrom["nch"].beta_um == pytest.approx(0.005)


# one changed line each

RES_BCS = ".LIB res_bcs\n"
RES_TYP = ".LIB res_typ\n  .param rsh_rhigh = 1360\n"
RES_WCS = ".LIB res_wcs\n  .param rsh_rhigh = 1700\n"
CMIM_CORE = ".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)\n"

EDITS = {
    "sheet gone": ("cornerRES.lib", "  .param rsh_rppd  = 286.0\n", "\n", RES_WCS,
                   "cornerRES.lib: no parameter rsh_rppd in res_wcs"),
    "corner block gone": ("cornerRES.lib", RES_BCS, "* .LIB res_bcs\n", "",
                          r"cornerRES.lib: no block '\.LIB res_bcs'"),
    "weff not w plus a constant": ("resistors_mod.lib", "+weff=w+0.006e-6\n", "+weff=w*1.006\n", "",
                                   "resistors_mod.lib: rppd's weff is no longer w plus a constant"),
    "weff constant garbled": ("resistors_mod.lib", "+weff=w+0.006e-6\n", "+weff=w+0.006x-6\n", "",
                              "resistors_mod.lib: rppd's weff adds '0.006x-6', which is not a number"),
    "cmim_core gone": ("capacitors_mod.lib", CMIM_CORE, "\n", "", "capacitors_mod.lib: no model cmim_core"),
    "cmim_core CJ fixed": ("capacitors_mod.lib", CMIM_CORE, CMIM_CORE.replace("CJ=cap_carea", "CJ=1.5E-15"), "",
                           "capacitors_mod.lib: cmim_core no longer takes CJ from cap_carea"),
    "mismatch constant gone": ("sg13g2_moshv_mismatch.lib", ".param sg13g2_hv_pmos_dl_mm      = 3e-9\n", "\n", "",
                               "sg13g2_moshv_mismatch.lib: no parameter sg13g2_hv_pmos_dl_mm in the mismatch file"),
}


@pytest.mark.parametrize("name", EDITS)
def test_a_changed_kit_line_is_named(copy, name):
    file, old, new, before, message = EDITS[name]
    edit(copy / file, old, new, before)
    with pytest.raises(KitError, match=message):
        sizing_kit.read()


# garbled numbers

SHEET = "  .param rsh_rppd  = 260.0\n"


def test_a_garbled_sheet_resistance_stops_the_reader(copy):
    edit(copy / "cornerRES.lib", SHEET, "  .param rsh_rppd  = 2.6.0\n", RES_TYP)
    with pytest.raises(KitError, match="'2.6.0' is not a product of numbers"):
        sizing_kit.read()


@pytest.mark.parametrize("garbled", [
    "2.6.0",
    "2x60",
])
def test_a_garbled_sheet_resistance_is_named(copy, garbled):
    edit(copy / "cornerRES.lib", SHEET, f"  .param rsh_rppd  = {garbled}\n", RES_TYP)
    with pytest.raises(KitError, match="cornerRES.lib: .*rsh_rppd"):
        sizing_kit.read()


# delvto scaling: the file holds six instance lines a device, one per branch of rfmode, ng and as

DELVTO = ("              + delvto='agauss(0, sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'\n")
DELVTO_FLAT = ("              + delvto='agauss(0, sg13g2_hv_nmos_delvto_mm, (mm_ok != 1 ? 0 : 1))'\n")


def test_delvto_not_scaling_in_any_branch_is_named(copy):
    path = copy / "sg13g2_moshv_mod_mismatch.lib"
    text = path.read_text()
    lines = [line for line in text.splitlines(keepends=True) if "sg13g2_hv_nmos_delvto_mm" in line]
    assert len(lines) == 6
    for line in set(lines):
        text = text.replace(line, line.replace("/sqrt(m*l*w*1e12)", ""))
    assert text.count("sg13g2_hv_nmos_delvto_mm, (mm_ok") == 6
    path.write_text(text)
    with pytest.raises(KitError, match="sg13g2_hv_nmos_delvto_mm no longer scales as 1/sqrt"):
        sizing_kit.read()


def test_delvto_not_scaling_in_the_odd_finger_branch_is_named(copy):
    path = copy / "sg13g2_moshv_mod_mismatch.lib"
    text = path.read_text()
    start = text.index("Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp\n")
    before = text[start:text.index(DELVTO, start)]
    edit(path, DELVTO, DELVTO_FLAT, before)
    with pytest.raises(KitError, match="sg13g2_hv_nmos_delvto_mm no longer scales as 1/sqrt"):
        sizing_kit.read()


def test_copy_folder_without_the_models_fails(tmp_path, monkeypatch):
    (tmp_path / MODELS).mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="cornerRES.lib: No such file"):
        sizing_kit.read()
