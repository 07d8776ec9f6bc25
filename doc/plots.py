"""Writes the datasheet's plots, doc/datasheet_*.png, from the bench runs of make plots."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DOC = pathlib.Path(__file__).resolve().parent
SIZE = (5.0, 3.2)


def curve(path, columns=2, rows=10):
    """x and y columns of an ngspice wrdata file (real data: x y pairs)."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run make plots or make pmload")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < columns or data.shape[0] < rows:
        raise ValueError(f"{path} holds too little data")
    return data


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100)
    plt.close(figure)


def finish(figure, axes, xlabel, ylabel, title, name, small=False):
    """Labels, grid and legend of a datasheet plot, then the PNG."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small" if small else None)
    save(figure, name)


def beside_model(axes, runs, bench, plot, scale=lambda y: y):
    """The transistors' and the model's curve of a bench that the model bench ran on both."""
    for prefix, label in (("transistor", "transistors, extracted core"), ("model", "Verilog-A model")):
        data = curve(runs / "model" / "tt" / f"{prefix}_{bench}_curve.dat")
        getattr(axes, plot)(data[:, 0], scale(data[:, 1]), label=label)


def zx(runs):
    figure, axes = plt.subplots(figsize=SIZE)
    beside_model(axes, runs, "zx", "loglog")
    axes.axhline(25, color="grey", linestyle=":", label="limit at 10 MHz")
    finish(figure, axes, "frequency (Hz)", "|Z_X| (ohm)",
           "X impedance, Y at 0.95 V, 3 pF at X, tt", "datasheet_zx.png")


def bandwidth(runs):
    figure, axes = plt.subplots(figsize=SIZE)
    beside_model(axes, runs, "bw", "semilogx", lambda gain: 20 * np.log10(gain))
    axes.set_ylim(-12, 3)
    finish(figure, axes, "frequency (Hz)", "V_X / V_Y (dB)",
           "Y to X, 3 pF and 1 kohm at X, tt", "datasheet_bw.png")


def zcopy(runs):
    figure, axes = plt.subplots(figsize=SIZE)
    for vy in ("0p8", "1p1"):
        for vz in ("0p7", "1p1"):
            data = curve(runs / "zsweep" / "tt" / f"zsweep_y{vy}_z{vz}.dat")
            label = f"Y {vy.replace('p', '.')} V, Z {vz.replace('p', '.')} V"
            axes.plot(data[:, 0] * 1e3, data[:, 1], label=label)
    finish(figure, axes, "I_X (mA)", "I_Z + I_X (uA)",
           "Z copy error without mismatch, tt", "datasheet_zcopy.png", small=True)


def zac(runs):
    """Vector error of the Z copy against frequency at the bench's three bias points."""
    figure, axes = plt.subplots(figsize=SIZE)
    for point, ix in ((1, "-0.8"), (2, "0"), (3, "+0.8")):
        data = curve(runs / "zac" / "tt" / f"zac_{point}", columns=4)
        axes.loglog(data[:, 0], data[:, 1], label=f"I_X = {ix} mA")
    axes.axhline(8, color="grey", linestyle=":", label="8 % at 10 MHz")
    axes.axhline(3, color="grey", linestyle="--", label="3 % at 1.5 MHz")
    axes.set_xlim(1e5, 1e8)
    axes.set_ylim(0.1, 100)
    finish(figure, axes, "frequency (Hz)", "|I_Z/I_X + 1| (%)",
           "Z copy error over frequency, 3 pF at X, tt", "datasheet_zac.png", small=True)


def zswing(runs):
    """Vector error of the Z copy against frequency with X moving into 3.3 kohm."""
    data = curve(runs / "zswing" / "tt" / "zswing", columns=4)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(data[:, 0], data[:, 1], label="Y driven, X into 3.3 kohm")
    axes.axhline(8, color="grey", linestyle=":", label="8 % at 1.5 MHz")
    axes.axvline(1.5e6, color="grey", linestyle="--")
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(0.1, 100)
    finish(figure, axes, "frequency (Hz)", "|I_Z/I_X + 1| (%)",
           "Z copy error with X swinging, tt", "datasheet_zswing.png", small=True)


def noise(runs):
    """Voltage noise at X referred to Y, from the noise bench."""
    data = curve(runs / "noise" / "tt" / "noise_curve.dat")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(data[:, 0], data[:, 1], label="extracted core, tt")
    axes.axhline(10, color="grey", linestyle=":", label="10 nV/rtHz at 1 MHz")
    axes.axvline(1e6, color="grey", linestyle="--")
    finish(figure, axes, "frequency (Hz)", "noise referred to Y (nV/rtHz)",
           "Input noise, Y from 50 ohm, X into 1 kohm", "datasheet_noise.png", small=True)


def ladder(runs):
    data = curve(runs / "filter" / "tt" / "filter_response.dat", columns=4)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(data[:, 0], 20 * np.log10(data[:, 1] / data[0, 1]), label="four conveyor models")
    axes.semilogx(data[:, 2], 20 * np.log10(data[:, 3] / data[0, 3]), "--", label="ideal LC ladder")
    axes.axvline(1.5e6, color="grey", linestyle=":")
    axes.set_ylim(-80, 5)
    finish(figure, axes, "frequency (Hz)", "gain over passband (dB)",
           "Fifth-order Butterworth ladder, 1.5 MHz, tt", "datasheet_filter.png")


CORNERS = ("ss_cold", "tt", "ff_hot")


def pm_load(runs):
    """Loop phase margin and step overshoot against the load at X at the three corners (make pmload)."""
    figure, (margin, overshoot) = plt.subplots(2, 1, figsize=(SIZE[0], 1.8 * SIZE[1]), sharex=True)
    for corner in CORNERS:
        data = curve(runs / "pmload" / corner / "pmload.dat", columns=3, rows=5)
        margin.semilogx(data[:, 0], data[:, 1], "o-", markersize=3, label=corner)
        overshoot.semilogx(data[:, 0], data[:, 2], "o-", markersize=3, label=corner)
    margin.axhline(45, color="grey", linestyle=":", label="45 deg")
    margin.set_ylabel("phase margin (deg)")
    margin.set_title("Margin and 20 mV step overshoot, worst case")
    margin.grid(True, which="both", alpha=0.3)
    margin.legend(fontsize="small")
    overshoot.axhline(20, color="grey", linestyle=":", label="20 %")
    finish(figure, overshoot, "load capacitance at X (pF)", "overshoot (%)", "", "datasheet_pm_load.png", small=True)


def main():
    runs = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/plots/spec")
    if len(sys.argv) > 2:
        if sys.argv[2] != "pmload":
            raise ValueError(f"no plot set {sys.argv[2]}")
        pm_load(runs)
        return
    zx(runs)
    bandwidth(runs)
    zcopy(runs)
    zac(runs)
    zswing(runs)
    noise(runs)
    ladder(runs)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"plots: {error}")
