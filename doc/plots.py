"""Draws the datasheet's plots from signoff run folders (make plots)."""

import csv
import io
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# the wake records run at four corners, the calibration sweep at five
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CAL_CORNERS = CORNERS + ["ff_hot_low"]


def table(kind, path):
    text = subprocess.run(
        ["tclsh", "tcl/plotdata.tcl", kind, path],
        check=True, capture_output=True, text=True,
    ).stdout
    return list(csv.DictReader(io.StringIO(text)))


def column(rows, name, kind=float):
    return [kind(row[name]) for row in rows]


def figure():
    fig, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def wake(run, path):
    fig, (codes, errors) = plt.subplots(2, 1, figsize=(6.0, 5.0), dpi=100, sharex=True)
    for axes in (codes, errors):
        axes.grid(True, linewidth=0.4, alpha=0.5)
    for corner, style in zip(CORNERS, ["o--", "s-", "^-", "v-"]):
        rows = table("wake", f"{run}/spec/wake/{corner}")
        times = column(rows, "time_ns")
        fits = column(rows, "fit")
        if corner == "tt":
            codes.plot(times, column(rows, "code"), "o", markersize=4, label="codes at tt")
            codes.plot(times, fits, linewidth=0.8, label="fitted sine at tt")
        errors.plot(times, [code - fit for code, fit in zip(column(rows, "code"), fits)],
                    style, markersize=3, linewidth=0.8, label=corner)
    codes.set_ylabel("DOUT")
    codes.set_title("Wake-up codes against the fitted sine, transistors")
    codes.legend(fontsize=8)
    errors.set_xlabel("sample time, PD released at 10 ns (ns)")
    errors.set_ylabel("code minus fit (LSB)")
    errors.legend(fontsize=8, ncol=4)
    save(fig, path)


def gains(run, path):
    fig, axes = figure()
    for corner in CAL_CORNERS:
        rows = table("gains", f"{run}/spec/cal_sweep/{corner}")
        axes.plot(column(rows, "code", int), column(rows, "gain"), marker=".", linewidth=0.8, label=corner)
    axes.axhline(4.0, color="black", linewidth=0.6)
    axes.set_xlabel("CAL code")
    axes.set_ylabel("residue gain")
    axes.set_title("Residue gain against CAL, extracted MDAC")
    axes.legend(fontsize=8)
    save(fig, path)


def spectrum(codes, path, title):
    rows = table("spectrum", codes)[1:]
    fig, axes = figure()
    count = 2 * len(rows)
    axes.plot([20.0 * b / count for b in column(rows, "bin", int)], column(rows, "db"), linewidth=0.5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power against the signal (dB)")
    axes.set_ylim(-130, 5)
    axes.set_title(title)
    save(fig, path)


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: plots.py SIGNOFF_RUN MODEL_CODES MODEL_TITLE")
    run, codes, title = arguments
    wake(run, "doc/wake_codes.png")
    gains(run, "doc/cal_gain.png")
    spectrum(codes, "doc/model_spectrum.png", title)


if __name__ == "__main__":
    main(sys.argv[1:])
