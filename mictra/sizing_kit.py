"""Constants of the kit's rppd, cmim and hv MOS mismatch models, read from its ngspice libraries.

The sizing needs the resistor and capacitor values of drawn geometry at each corner and the
Pelgrom constants of the hv devices. Each number is parsed from the kit's own model text, and a
missing or changed line stops the reader with the file and the parameter named.
"""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

T_NOMINAL_C = 27.0
KELVIN = 273.15
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

RES_CORNERS = ("res_typ", "res_bcs", "res_wcs")
CAP_CORNERS = ("cap_typ", "cap_bcs", "cap_wcs")
MOS_DEVICES = {"nch": "sg13g2_hv_nmos", "pch": "sg13g2_hv_pmos"}


class KitError(ValueError):
    pass


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's ngspice models can't be read")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise KitError(f"no ngspice model folder at {folder}")
    return folder


def _text(name):
    path = models_folder() / name
    try:
        return path, path.read_text()
    except OSError as error:
        raise KitError(f"{path}: {error.strerror}") from error


def _block(path, text, start, end):
    """The lines from the one starting with `start` up to the next line starting with `end`."""
    match = re.search(rf"^{re.escape(start)}\b(.*?)^{re.escape(end)}", text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"{path}: no block '{start}'")
    return match.group(1)


def _product(expression):
    """Value of a product of plain numbers such as 1.1*1.5E-15."""
    value = 1.0
    for factor in expression.split("*"):
        try:
            value *= float(factor)
        except ValueError:
            raise KitError(f"'{expression}' is not a product of numbers") from None
    return value


def _parameter(path, block, name, where):
    match = re.search(rf"(?:^|[\s+(]){re.escape(name)}\s*=\s*([^\s)]+)", block, re.M)
    if not match:
        raise KitError(f"{path}: no parameter {name} in {where}")
    try:
        return _product(match.group(1))
    except KitError as error:
        raise KitError(f"{path}: parameter {name} in {where}: {error}") from None


# rppd

@dataclass(frozen=True)
class Rppd:
    sheet_ohm: dict
    width_offset_um: float
    head_ohm_um: float
    head_length_um: float
    area_f_per_um2: float
    edge_f_per_um: float
    tc1: float
    tc2: float
    head_tc1: float

    def resistance(self, width_um, length_um, corner="res_typ", temp_c=T_NOMINAL_C):
        """Resistance of one segment, body and both heads."""
        delta = temp_c - T_NOMINAL_C
        body = self.sheet_ohm[corner] * length_um / (width_um + self.width_offset_um)
        heads = 2 * self.head_ohm_um / width_um
        return body * (1 + self.tc1 * delta + self.tc2 * delta ** 2) + heads * (1 + self.head_tc1 * delta)

    def length(self, resistance_ohm, width_um, corner="res_typ"):
        """Body length that gives the resistance at 27 C."""
        body = resistance_ohm - 2 * self.head_ohm_um / width_um
        return body * (width_um + self.width_offset_um) / self.sheet_ohm[corner]

    def capacitance(self, width_um, length_um):
        """Capacitance of one segment to the substrate, both ends together."""
        return 2 * (self.area_f_per_um2 * 0.5 * (length_um + self.head_length_um) * width_um
                    + self.edge_f_per_um * (length_um + self.head_length_um + width_um))


def _corner_values(name, corners, parameter):
    """A parameter of each corner's .LIB block in a corner library."""
    path, text = _text(name)
    return {corner: _parameter(path, _block(path, text, f".LIB {corner}", ".ENDL"), parameter, corner)
            for corner in corners}


def read_rppd():
    sheet = _corner_values("cornerRES.lib", RES_CORNERS, "rsh_rppd")
    path, text = _text("resistors_mod.lib")
    subcircuit = _block(path, text, ".subckt rppd", ".ends")
    model = _block(path, subcircuit + "\n.ends", ".model res_rppd", ".ends")
    weff = re.search(r"\+weff\s*=\s*w\s*\+\s*([^\s)]+)", subcircuit)
    if not weff:
        raise KitError(f"{path}: rppd's weff is no longer w plus a constant")
    try:
        width_offset_m = float(weff.group(1))
    except ValueError:
        raise KitError(f"{path}: rppd's weff adds '{weff.group(1)}', which is not a number") from None
    return Rppd(
        sheet_ohm=sheet,
        width_offset_um=width_offset_m * 1e6 + _parameter(path, model, "xw", "res_rppd"),
        head_ohm_um=_parameter(path, subcircuit, "rzspec", "rppd") * 1e6,
        head_length_um=_parameter(path, subcircuit, "lhead", "rppd") * 1e6,
        area_f_per_um2=_parameter(path, subcircuit, "cax", "rppd"),
        edge_f_per_um=_parameter(path, subcircuit, "cpx", "rppd"),
        tc1=_parameter(path, model, "tc1", "res_rppd"),
        tc2=_parameter(path, model, "tc2", "res_rppd"),
        head_tc1=_parameter(path, model, "tc1rc", "res_rppd"),
    )


# cmim

@dataclass(frozen=True)
class Cmim:
    area_f_per_um2: dict
    edge_f_per_um: float

    def capacitance(self, width_um, length_um, corner="cap_typ"):
        """Capacitance of one cmim, area and edge."""
        return self.area_f_per_um2[corner] * width_um * length_um + self.edge_f_per_um * 2 * (width_um + length_um)

    def side(self, capacitance_f, corner="cap_typ"):
        """Side of the square cmim with the capacitance."""
        area = self.area_f_per_um2[corner]
        edge = 4 * self.edge_f_per_um
        return (-edge + math.sqrt(edge ** 2 + 4 * area * capacitance_f)) / (2 * area)


def read_cmim():
    area = _corner_values("cornerCAP.lib", CAP_CORNERS, "cap_carea")
    path, text = _text("capacitors_mod.lib")
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", text, re.M | re.I)
    if not model:
        raise KitError(f"{path}: no model cmim_core")
    if not re.search(r"CJ\s*=\s*cap_carea\b", model.group(1)):
        raise KitError(f"{path}: cmim_core no longer takes CJ from cap_carea")
    return Cmim(area, _parameter(path, model.group(1), "CJSW", "cmim_core"))


# hv MOS mismatch

@dataclass(frozen=True)
class Pelgrom:
    vt_v_um: float
    beta_um: float
    width_m: float
    length_m: float

    def vt_sigma(self, width_um, length_um):
        """Threshold sigma of one instance."""
        return self.vt_v_um / math.sqrt(width_um * length_um)

    def beta_sigma(self, width_um, length_um):
        """Relative current-factor sigma of one instance, with the width and length terms."""
        return math.sqrt((self.beta_um ** 2) / (width_um * length_um)
                         + (self.width_m * 1e6 / width_um) ** 2 + (self.length_m * 1e6 / length_um) ** 2)


def read_pelgrom():
    path, text = _text("sg13g2_moshv_mismatch.lib")
    model_path, model_text = _text("sg13g2_moshv_mod_mismatch.lib")
    constants = {}
    for device, prefix in MOS_DEVICES.items():
        # The instance sigma must scale as 1/sqrt(m l w) on every branch of the model (rfmode,
        # fingers, source area), or the constants mean something else.
        for name in ("delvto", "factuo"):
            pattern = re.compile(rf"{name}='agauss\([01], {prefix}_{name}_mm/sqrt\(m\*l\*w\*1e12\)")
            uses = [line for line in model_text.splitlines() if f"{prefix}_{name}_mm" in line]
            if not uses or not all(pattern.search(line) for line in uses):
                raise KitError(f"{model_path}: {prefix}_{name}_mm no longer scales as 1/sqrt(m l w)")
        constants[device] = Pelgrom(*(_parameter(path, text, f"{prefix}_{name}_mm", "the mismatch file")
                                      for name in ("delvto", "factuo", "dw", "dl")))
    return constants


@dataclass(frozen=True)
class Kit:
    rppd: Rppd
    cmim: Cmim
    pelgrom: dict


def read():
    return Kit(read_rppd(), read_cmim(), read_pelgrom())
