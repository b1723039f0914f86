"""Plots of the gm/ID tables at the process corners and temperature ends."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from lincds import gmid, pdk  # noqa: E402

LENGTHS_UM = (0.15, 1.0, 4.0)
DRAIN_V = 0.6
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
STYLES = {-40: "--", 27: "-", 125: ":"}


def write(root, kit_name="sky130"):
    """One PNG per device at its widest table: gm/ID against ID/W and gm/gds against gm/ID, at three lengths."""
    kit = pdk.load(kit_name)
    root = Path(root)
    supply = min(kit.SUPPLY_ENDS)
    conditions = [(corner, supply, temp) for corner in kit.PROCESS_CORNERS for temp in kit.TEMPERATURE_ENDS]
    conditions.append(kit.NOMINAL)
    written = []
    for device in kit.TABLE_DEVICES:
        width = max(kit.TABLE_WIDTHS_UM[device])
        figure, axes = plt.subplots(2, len(LENGTHS_UM), figsize=(5 * len(LENGTHS_UM), 9))
        for corner, vdd, temp in conditions:
            table = gmid.load(root, device, corner, vdd, temp, width, kit_name)
            label = f"{corner} {vdd:g} V {temp:g} C"
            for column, length in enumerate(LENGTHS_UM):
                curve = table.curve(length, DRAIN_V)
                style = dict(color=COLOURS[corner], linestyle=STYLES[temp], linewidth=1, label=label)
                axes[0, column].semilogx(curve["id_w"] * 1e6, curve["gm_id"], **style)
                axes[1, column].semilogy(curve["gm_id"], curve["gm_gds"], **style)
        for column, length in enumerate(LENGTHS_UM):
            axes[0, column].set(title=f"{device}, W = {width:g} um, L = {length:g} um, |VDS| = {DRAIN_V:g} V",
                                xlabel="ID/W (uA/um)", ylabel="gm/ID (1/V)")
            axes[1, column].set(xlabel="gm/ID (1/V)", ylabel="gm/gds")
            for axis in axes[:, column]:
                axis.grid(True, which="both", alpha=0.3)
        axes[0, 0].legend(fontsize=7)
        figure.tight_layout()
        path = root / f"{device}.png"
        figure.savefig(path, dpi=90)
        plt.close(figure)
        written.append(path)
    return written
