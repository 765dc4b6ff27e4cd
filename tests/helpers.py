"""Inputs shared by several test modules."""

from pathlib import Path

from mictra import gmid

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "rf100k.toml"

# one point of the gm/ID tables: VGS, VDS and VSB as magnitudes, L = 1 um
POINT_VGS = gmid.Sweep(1.0, 0.01, 1)
POINT_VDS = gmid.Sweep(1.6, 0.1, 1)
POINT_VSB = (0.5,)


def spec_with(tmp_path, *edits):
    """The chip's spec file with whole lines replaced, written to tmp_path."""
    lines = SPEC.read_text().splitlines()
    for old, new in edits:
        assert lines.count(old) == 1, f"line '{old}' not found once in {SPEC.name}"
        lines[lines.index(old)] = new
    path = tmp_path / "spec.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def point_table(run_dir):
    """The tables' quantities at the one point, simulated at tt into run_dir."""
    gmid.simulate("tt", run_dir, POINT_VGS, POINT_VDS, POINT_VSB)
    return gmid.read_table("tt", run_dir, POINT_VGS, POINT_VDS, POINT_VSB)
