"""The TIA's benches at points of our own, outside the specification's corners.

Each run takes a bench deck from benches/tia as it is, puts the kit's corner libraries, the
temperature, the supply and the chip's schematic in front of it, and can hang capacitors on
the block's nets (the sizing's own wiring allowances). The runs and their points are listed in
benches/tia/points.toml, and `make points` runs them all.
"""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from mictra import KIT, read_toml, spice, tia
from mictra import sizing_model as model

REPO = Path(__file__).resolve().parent.parent
BENCHES = REPO / "benches" / "tia"
POINTS = BENCHES / "points.toml"

MOS = ("tt", "ss", "ff", "sf", "fs")
RES = ("typ", "bcs", "wcs")
CAP = ("typ", "bcs", "wcs")
COPIES = ("pt", "au")
PRINTED = re.compile(r"^(?P<name>[a-z][a-z0-9_]*) = (?P<value>\S+)\s*$")

# ngspice puts the plot's name in front of a vector printed from another plot (tran1.started),
# so one such prefix comes off each line before the figures are read, as signoff's reader does.
PLOT = re.compile(r"^[a-z]+\d+\.(?=[a-z])")
RUN_FIELDS = {"name": str, "bench": str, "chips": list, "mos": str, "res": str, "cap": str, "temp": float,
              "vdd": float, "wiring": bool, "figures": list}


class PointsError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    bench: str
    chip: str
    mos: str
    res: str
    cap: str
    temp: float
    vdd: float
    wiring: dict
    figures: tuple

    @property
    def label(self):
        return f"{self.name} {self.chip}"


def _field(entry, name, kind, where):
    if name not in entry:
        raise PointsError(f"{where}: missing field '{name}'")
    value = entry[name]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or (kind is not bool and isinstance(value, bool)):
        raise PointsError(f"{where}: field '{name}' must be {kind.__name__}, not {value!r}")
    return value


def load(path=POINTS):
    """The runs of a points file, one for each run and chip."""
    path = Path(path)
    data = read_toml(path, "points file", PointsError)

    runs = []
    for index, entry in enumerate(data.get("run", [])):
        where = f"points file {path}, run {index + 1}"
        if not isinstance(entry, dict) or set(entry) != set(RUN_FIELDS):
            raise PointsError(f"{where} needs exactly the fields {', '.join(RUN_FIELDS)}")
        values = {name: _field(entry, name, kind, where) for name, kind in RUN_FIELDS.items()}
        for name, allowed in (("mos", MOS), ("res", RES), ("cap", CAP)):
            if values[name] not in allowed:
                raise PointsError(f"{where}: {name} = '{values[name]}' is not one of {', '.join(allowed)}")
        if not (BENCHES / f"{values['bench']}.spice").is_file():
            raise PointsError(f"{where}: no bench benches/tia/{values['bench']}.spice")
        if not values["chips"] or not values["figures"]:
            raise PointsError(f"{where}: chips and figures must not be empty")
        for chip in values["chips"]:
            runs.append(Run(values["name"], values["bench"], chip, values["mos"], values["res"], values["cap"],
                            values["temp"], values["vdd"], wiring() if values["wiring"] else {},
                            tuple(values["figures"])))
    if not runs:
        raise PointsError(f"points file {path} holds no [[run]]")
    return runs


def wiring():
    """The sizing's wiring allowances, in farads on each net."""
    return {"vin": tia.WIRING_F, "first_b": model.FIRST_WIRING_F, "comp": model.COMP_WIRING_F,
            "out": model.OUT_WIRING_F}


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PointsError("PDK_ROOT is not set")
    return Path(root) / KIT / "libs.tech" / "ngspice" / "models"


def deck(run, netlist):
    """The bench deck with the point in front of its body and the wiring before its control block."""
    try:
        text = (BENCHES / f"{run.bench}.spice").read_text()
    except OSError as error:
        raise PointsError(f"bench {run.bench}: {error.strerror}") from error
    title, _, body = text.partition("\n")
    models = models_folder()
    header = [
        f".lib {models}/cornerMOShv.lib mos_{run.mos}",
        f".lib {models}/cornerRES.lib res_{run.res}",
        f".lib {models}/cornerCAP.lib cap_{run.cap}",
        f".temp {run.temp:g}",
        f".param vdd={run.vdd:g}",
        f".include {netlist}",
    ]
    wiring = []
    for copy in COPIES:
        for net, value in run.wiring.items():
            node = f"{net}_{copy}" if net in ("vin", "out") else f"xtia_{copy}.{net}"
            wiring.append(f"cwiring_{net}_{copy} {node} 0 {value:g}")
    body = body.replace("$ROOT", str(REPO))
    if wiring:
        if body.count("\n.control") != 1:
            raise PointsError(f"bench {run.bench} has no single control block to put the wiring before")
        body = body.replace("\n.control", "\n* wiring allowances\n" + "\n".join(wiring) + "\n\n.control")
    return "\n".join([title, *header, body])


def read_figures(log_text, wanted, where):
    """The wanted figures from a log's 'name = value' lines; a missing, garbled or infinite one fails."""
    # The loop bench's operating point warns of a singular matrix at comp and recovers by gmin
    # stepping, in the sign-off's own runs too, so warnings pass and errors fail.
    lines = ["" if line.lstrip().startswith("Warning:") else line for line in log_text.splitlines()]
    found = spice.first_error("\n".join(lines))
    if found:
        raise PointsError(f"{where}: line {found[0]} of the log: {found[1]}")
    figures = {}
    for line in log_text.splitlines():
        match = PRINTED.match(PLOT.sub("", line.strip()))
        if match and match.group("name") in wanted:
            try:
                value = float(match.group("value"))
            except ValueError:
                raise PointsError(f"{where}: {match.group('name')} = '{match.group('value')}' is not a number") from None
            if not math.isfinite(value):
                raise PointsError(f"{where}: {match.group('name')} = {value} is not a finite number")
            figures[match.group("name")] = value
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise PointsError(f"{where}: no {', '.join(missing)} in the log")
    return figures


def simulate(run, build, out):
    netlist = Path(build) / run.chip / "tia.spice"
    if not netlist.is_file():
        raise PointsError(f"{run.label}: no schematic {netlist}; run make netlists for the chip first")
    folder = Path(out) / run.chip / run.name
    try:
        log = spice.run(folder, deck(run, netlist.resolve()), kit=True)
    except spice.SpiceError as error:
        raise PointsError(f"{run.label}: {error}") from error
    return read_figures(log.read_text(), run.figures, run.label)


def run_all(runs, build="build", out="build/points", workers=None):
    """Every run on its own folder and thread, at most as many at once as there are cores."""
    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        results = list(pool.map(lambda run: simulate(run, build, out), runs))
    return list(zip(runs, results))


def report(results):
    lines = [f"{'run':24} {'chip':8} {'mos':4} {'res':4} {'cap':4} {'temp':>5} {'vdd':>4} {'wiring':7} figures"]
    for run, figures in results:
        text = ", ".join(f"{name} {value:.4g}" for name, value in figures.items())
        lines.append(f"{run.name:24} {run.chip:8} {run.mos:4} {run.res:4} {run.cap:4} {run.temp:5g} {run.vdd:4g} "
                     f"{'yes' if run.wiring else 'no':7} {text}")
    return "\n".join(lines)
