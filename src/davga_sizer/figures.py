"""Characterisation figures"""

from __future__ import annotations

from pathlib import Path

from davga_sizer import tables

COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
STYLES = {-40: ":", 27: "-", 125: "--"}
FIGURE_L_UM = 1.0
FIGURE_VDS = 0.5


def matplotlib_pyplot():
    """matplotlib's pyplot on the file-only Agg backend, imported only when a figure is drawn."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    return pyplot


def table_figure(device: str, out: Path, data: Path = tables.DATA) -> Path:
    """ID/W and fT against gm/ID at every corner and temperature, at L = 1 um and VDS = 0.5 V."""
    pyplot = matplotlib_pyplot()
    figure, (current_axis, speed_axis) = pyplot.subplots(1, 2, figsize=(9, 3.6), constrained_layout=True)
    for corner in tables.CORNERS:
        for temperature in tables.TEMPERATURES:
            table = tables.table(device, corner, temperature, tables.WIDTH_UM, data)
            curve = table.curves[(FIGURE_L_UM, FIGURE_VDS, 0.0)]
            gm_id = [row["gm_id"] for row in curve]
            label = f"{corner} {temperature} °C"
            style = dict(color=COLOURS[corner], linestyle=STYLES[temperature], linewidth=1.2)
            current_axis.semilogy(gm_id, [row["id_w"] for row in curve], label=label, **style)
            speed_axis.semilogy(gm_id, [row["ft_hz"] for row in curve], **style)

    # Axes
    for axis in (current_axis, speed_axis):
        axis.set_xlabel("gm/ID (1/V)")
        axis.grid(True, which="both", linewidth=0.3)
    current_axis.set_ylabel("ID/W (A/µm)")
    speed_axis.set_ylabel("fT (Hz)")
    current_axis.legend(fontsize=7, ncol=3)
    figure.suptitle(f"{device}, W = {tables.WIDTH_UM:g} µm, L = {FIGURE_L_UM:g} µm, "
                    f"|VDS| = {FIGURE_VDS:g} V, VSB = 0", fontsize=10)

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=110, metadata={"Software": "davga-sizer figures",
                                           "Description": f"generated from data/gmid/{device}_*.csv"})
    pyplot.close(figure)
    return out


def write_all(out: Path, data: Path = tables.DATA) -> list[Path]:
    written = []
    for device in tables.LENGTHS_UM:
        path = table_figure(device, Path(out) / f"gmid_{device}.png", data)
        print(f"figures: wrote {path}", flush=True)
        written.append(path)
    return written
