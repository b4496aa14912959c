"""Insertion loss of the switched-L1 network with MS as its measured pi."""
import argparse
import csv
import sys

import numpy as np
import skrf
from skrf.circuit import Circuit
from skrf.media import DefinedGammaZ0


def loss_db(frequency, z0, l1, r1, ron, series, drain, source):
    band = skrf.Frequency(frequency, frequency, 1, unit="Hz")
    media = DefinedGammaZ0(frequency=band, z0=z0)
    port1 = Circuit.Port(band, "rf", z0=z0)
    port2 = Circuit.Port(band, "a", z0=z0)
    ground = Circuit.Ground(band, "ground", z0=z0)
    inductor = media.inductor(l1, name="l1")
    resistor = media.resistor(r1, name="r1")
    c_series = media.capacitor(series, name="cs")
    c_drain = media.capacitor(drain, name="cd")
    c_source = media.capacitor(source, name="cx")

    rf_node = [(port1, 0), (inductor, 0), (c_series, 0), (c_drain, 0)]
    a_node = [(port2, 0), (resistor, 1), (c_series, 1), (c_source, 0)]
    if ron is not None:
        switch = media.resistor(ron, name="ron")
        rf_node.append((switch, 0))
        a_node.append((switch, 1))
    connections = [
        rf_node,
        [(inductor, 1), (resistor, 0)],
        a_node,
        [(c_drain, 1), (c_source, 1), (ground, 0)],
    ]
    s21 = Circuit(connections).network.s[0, 1, 0]
    return -20 * np.log10(abs(s21))


def plot(path, rows, losses):
    try:
        import matplotlib
    except ImportError:
        print("no plot: matplotlib is not installed")
        return
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    widths = [row["width"] for row in rows]
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(widths, [row["loss_on_sp"] for row in rows], "o-", label="on, 5.5 GHz, .sp")
    axes.plot(widths, [losses[w][0] for w in widths], "x--", label="on, 5.5 GHz, scikit-rf")
    axes.plot(widths, [row["loss_off_sp"] for row in rows], "s-", label="off, 2.45 GHz, .sp")
    axes.plot(widths, [losses[w][1] for w in widths], "+--", label="off, 2.45 GHz, scikit-rf")
    axes.set_xscale("log")
    axes.minorticks_off()
    axes.set_xticks(widths, [str(width) for width in widths], fontsize=8)
    axes.set_xlabel("MS width (um)")
    axes.set_ylabel("insertion loss (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    print(f"plot: {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--l1", type=float, required=True)
    parser.add_argument("--r1", type=float, required=True)
    parser.add_argument("--f-on", type=float, required=True)
    parser.add_argument("--f-off", type=float, required=True)
    parser.add_argument("--z0", type=float, default=50)
    parser.add_argument("--plot")
    parser.add_argument("pi")
    parser.add_argument("output")
    options = parser.parse_args()

    with open(options.pi, newline="") as handle:
        rows = [
            {key: (int(value) if key == "width" else float(value)) for key, value in row.items()}
            for row in csv.DictReader(handle, delimiter="\t")
        ]
    if not rows:
        sys.exit(f"loss.py: no widths in {options.pi}")

    losses = {}
    for row in rows:
        on = loss_db(options.f_on, options.z0, options.l1, options.r1, row["ron"],
                     row["cs_on"], row["cd_on"], row["cx_on"])
        off = loss_db(options.f_off, options.z0, options.l1, options.r1, None,
                      row["cs_off"], row["cd_off"], row["cx_off"])
        losses[row["width"]] = (on, off)

    with open(options.output, "w") as handle:
        handle.write("width\tloss_on\tloss_off\n")
        for width, (on, off) in losses.items():
            handle.write(f"{width}\t{on:.6f}\t{off:.6f}\n")

    if options.plot:
        plot(options.plot, rows, losses)


if __name__ == "__main__":
    main()
