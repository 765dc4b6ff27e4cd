"""gm/ID charts of both devices at one corner, for the designer's eye."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DEVICES = {"nch": "sg13_hv_nmos", "pch": "sg13_hv_pmos"}
LENGTHS_UM = (0.5, 1.0, 2.0, 5.0, 10.0)
VDS = 1.65
VSB = 0.0


def _curves(tables, device):
    lengths = tables[f"{device}.L"]
    vds_index = int(np.argmin(np.abs(tables[f"{device}.VDS"] - VDS)))
    vsb_index = int(np.argmin(np.abs(tables[f"{device}.VSB"] - VSB)))
    width = float(tables[f"{device}.W"])
    for length in LENGTHS_UM:
        index = int(np.argmin(np.abs(lengths - length)))
        if abs(lengths[index] - length) > 1e-6:
            continue
        sample = (index, vsb_index, vds_index)
        drain = tables[f"{device}.ID"][sample].astype(float)
        gm = tables[f"{device}.GM"][sample].astype(float)
        gds = tables[f"{device}.GDS"][sample].astype(float)
        cgg = tables[f"{device}.CGG"][sample].astype(float)

        # the side of the gm/ID peak above the leakage floor, which is the one a design uses
        gm_id = np.where(drain > 0, gm / np.where(drain > 0, drain, 1.0), 0.0)
        keep = slice(int(np.argmax(gm_id)), None)
        yield length, drain[keep] / width, gm_id[keep], gm[keep] / (2 * np.pi * cgg[keep]), gm[keep] / gds[keep]


def write(table_path, out_dir):
    tables = np.load(table_path)
    corner = str(tables["CORNER"])
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for device, model in DEVICES.items():
        figure, axes = plt.subplots(1, 3, figsize=(15, 4.5))
        for length, density, gm_id, transit, gain in _curves(tables, device):
            label = f"L = {length:g} um"
            axes[0].semilogx(density, gm_id, label=label)
            axes[1].semilogy(gm_id, transit, label=label)
            axes[2].semilogy(gm_id, gain, label=label)
        axes[0].set(xlabel="ID/W (A/um)", ylabel="gm/ID (1/V)")
        axes[1].set(xlabel="gm/ID (1/V)", ylabel="fT = gm / (2 pi Cgg) (Hz)", xlim=(2, 30))
        axes[2].set(xlabel="gm/ID (1/V)", ylabel="gm/gds", xlim=(2, 30))
        for axis in axes:
            axis.grid(True, which="both", alpha=0.3)
        axes[0].legend()
        figure.suptitle(f"{model}, {corner}, VDS = {VDS} V, VSB = {VSB} V, 27 C")
        figure.tight_layout()
        path = out_dir / f"{device}_{corner}.png"
        figure.savefig(path, dpi=90)
        plt.close(figure)
        written.append(path)
    return written
