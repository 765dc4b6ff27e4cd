"""The sizing's predicted figures beside the schematic's simulated ones at tt.

The benches run through `signoff sim` on the schematic, the offset over 40 mismatch samples,
and every figure that both sides give is printed with its ratio. A pair that differs by a
factor of 2 or more fails.
"""

import json
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

BENCHES = ("ac", "loop", "noise", "supply", "psrr", "offset")
SAMPLES = 40
FACTOR = 2.0
LOADS = ("pt", "au")
SIM_LINE = re.compile(r"^(?P<bench>[a-z]+) (?P<corner>[a-z_]+)(?: mismatch)?: (?P<figures>.*)$")
SPREAD = re.compile(r"^(?P<least>\S+)\.\.(?P<most>\S+)\(sigma (?P<sigma>\S+)\)$")
FIGURE_NAME = re.compile(r"[a-z][a-z0-9_]*")

# bench figure: the sizing's name for it
COMPARED = {
    "ac.zt_pt": "zt_ohm", "ac.zt_au": "zt_ohm",
    "ac.bw_pt_mhz": "bw_mhz", "ac.bw_au_mhz": "bw_mhz",
    "loop.pm_pt_deg": "pm_deg", "loop.pm_au_deg": "pm_deg",
    "loop.ugf_pt_mhz": "ugf_mhz", "loop.ugf_au_mhz": "ugf_mhz",
    "noise.in_pt_pa": "in_pa", "noise.in_au_pa": "in_pa",
    "supply.idd_pt_ua": "idd_ua", "supply.idd_au_ua": "idd_ua",
    "psrr.psrr_pt_db": "psrr_db", "psrr.psrr_au_db": "psrr_db",
    "offset.vos_pt_mv_3sigma": "vos_mv", "offset.vos_au_mv_3sigma": "vos_mv",
}

# The Zt error is a small difference of two nearly equal numbers, and a factor of 2 between
# 0.01 % and 0.02 % says nothing, so |Zt| at 10 kHz (ac.zt_pt, in ohms) is held in its place.


class CompareError(ValueError):
    pass


@dataclass(frozen=True)
class Pair:
    figure: str
    predicted: float
    simulated: float

    @property
    def ratio(self):
        if self.simulated == 0 or self.predicted == 0:
            return math.inf
        return self.predicted / self.simulated

    @property
    def passed(self):
        ratio = self.ratio
        return ratio > 0 and 1 / FACTOR < ratio < FACTOR


def parse(text, corner="tt", benches=BENCHES):
    """Figures of `signoff sim` output lines such as 'ac tt: rf=1.0004e+05, zt_pt=1.0005e+05'."""
    figures = {}
    for line in text.splitlines():
        match = SIM_LINE.match(line)
        if not match or match.group("bench") not in benches or match.group("corner") != corner:
            continue
        for entry in match.group("figures").split(","):
            name, equals, value = entry.strip().partition("=")
            if not equals or not FIGURE_NAME.fullmatch(name):
                raise CompareError(f"can't read '{entry.strip()}' in: {line.strip()}")
            key = f"{match.group('bench')}.{name}"
            spread = SPREAD.match(value)
            try:
                if spread:
                    figures[f"{key}_3sigma"] = 3 * float(spread.group("sigma"))
                else:
                    figures[key] = float(value)
            except ValueError:
                raise CompareError(f"figure {match.group('bench')}.{name}: '{value}' is not a number") from None
    missing = [bench for bench in benches if not any(key.startswith(f"{bench}.") for key in figures)]
    if missing:
        raise CompareError(f"no figures from {', '.join(missing)} at {corner}")
    return figures


def pairs(predicted, simulated):
    """Every compared figure, predicted at tt beside simulated."""
    rows = []
    for figure, name in COMPARED.items():
        load = "pt" if "_pt" in figure else "au"
        if figure not in simulated:
            raise CompareError(f"the benches print no {figure}")
        side = predicted.get(load, {})
        if name not in side:
            raise CompareError(f"the sizing predicts no {name} for the {load} load")
        rows.append(Pair(figure, float(side[name]), simulated[figure]))
    return rows


def run_benches(config, chip, out_dir):
    out_dir = Path(out_dir)
    command = ["signoff", "sim", config, *BENCHES, "--schematic", "--corner", "tt", "--samples", str(SAMPLES),
               "-D", f"chip={chip}", "--out", str(out_dir)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise CompareError("signoff is not installed") from None
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "signoff-sim.log").write_text(result.stdout + result.stderr)
    check_run(result.returncode, result.stdout, f"`{' '.join(command)}`, see {out_dir}/signoff-sim.log")
    return result.stdout


def check_run(returncode, output, where):
    """Fail a run that broke or measured nothing.

    A missed row also ends signoff sim with 1, and the comparison needs only the figures, so
    that alone passes here."""
    broken = [line for line in output.splitlines() if "not measured" in line or ": ngspice:" in line]
    if returncode not in (0, 1) or broken:
        raise CompareError(f"{where}: exit {returncode}{', ' + broken[0] if broken else ''}")


def compare(sizes_path, config, out_dir):
    sizes = json.loads(Path(sizes_path).read_text())
    try:
        predicted = sizes["predicted"]["tt"]
    except KeyError:
        raise CompareError(f"{sizes_path} holds no prediction at tt") from None
    simulated = parse(run_benches(config, sizes["chip"], out_dir))
    return pairs(predicted, simulated)


def report(rows):
    lines = [f"{'figure':28} {'predicted':>12} {'simulated':>12} {'ratio':>7}  verdict"]
    for row in rows:
        lines.append(f"{row.figure:28} {row.predicted:12.5g} {row.simulated:12.5g} {row.ratio:7.3f}  "
                     f"{'pass' if row.passed else 'FAIL'}")
    return "\n".join(lines)
