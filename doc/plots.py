#!/usr/bin/env python3
"""Datasheet plots from the plot runs of the extracted cells (make plots); the PNGs it writes are generated."""

import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import mobsca  # noqa: E402
from model.params import ParameterError, Params  # noqa: E402
from model.raw import RawError, read_raw  # noqa: E402

RUNS = ROOT / "build" / "signoff"
DOC = ROOT / "doc"

# 7 x 4 inches at 100 dpi
SIZE = (7, 4)
DPI = 100


def run_folder(bench, corner, temp=None):
    suffix = f"_temp_{float(temp)}" if temp is not None else ""
    return RUNS / f"plots.sim.{bench}" / "spec" / bench / f"{corner}{suffix}"


def load(bench, corner, raw, temp=None):
    return read_raw(run_folder(bench, corner, temp) / raw)


def vector(vectors, name, source):
    try:
        values = vectors[name.lower()]
    except KeyError:
        raise RawError(f"{source} has no vector {name} (it has {', '.join(vectors)})")
    return values.real if np.iscomplexobj(values) else values


def output_cycle():
    corner = "ss_hot"
    data = load("cycle", corner, "cycle.raw")
    where = "cycle.raw at " + corner
    time = vector(data, "time", where) * 1e6

    # the third cycle: autozero from 4 us, hold from 5 us, clk falling at 6 us
    start, stop = 3.9, 6.2
    shown = (time >= start) & (time <= stop)
    clocks = [("v(clk)", "clk"), ("v(xdut.p1)", "p1"), ("v(xdut.p2)", "p2")]

    figure, rows = plt.subplots(
        len(clocks) + 1, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [1, 1, 1, 5]}
    )
    for axes, (name, label) in zip(rows, clocks):
        axes.plot(time[shown], vector(data, name, where)[shown], color="0.3", linewidth=1.0)
        axes.set_ylabel(label, rotation=0, ha="right", va="center")
        axes.set_yticks([])
        axes.set_ylim(-0.3, 1.9)
        axes.grid(alpha=0.3, axis="x")
    rows[0].set_title("One clock cycle at 100 mV in, extracted layout, ss_hot (ss, 1.62 V, 125 C)", fontsize=10)

    # oa is drawn over out, because the two are joined through S5 in the hold phase
    axes = rows[-1]
    axes.plot(time[shown], vector(data, "v(out)", where)[shown], color="tab:red", linewidth=2.5, label="out")
    axes.plot(time[shown], vector(data, "v(oa)", where)[shown], color="tab:green", linewidth=1.2, label="oa")
    axes.set_xlim(start, stop)
    axes.set_ylim(0, 2.0)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower center", bbox_to_anchor=(0.7, 0.02), fontsize=9, ncol=2)
    axes.text(4.5, 1.85, "autozero (clk low)", ha="center", fontsize=9)
    axes.text(5.5, 1.85, "hold (clk high)", ha="center", fontsize=9)
    figure.tight_layout(h_pad=0.2)
    return figure


def loops():
    corners = {"ss_hot": "tab:red", "ff_cold": "tab:blue"}
    phases = {"loop_hold": ("hold", "-"), "loop_autozero": ("autozero", "--")}

    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for bench, (phase, style) in phases.items():
        for corner, colour in corners.items():
            data = load(bench, corner, f"{bench}.raw")
            where = f"{bench}.raw at {corner}"
            frequency = vector(data, "frequency", where)
            label = f"{phase}, {corner}"
            gain_axes.semilogx(frequency, vector(data, "tdb", where), style, color=colour, label=label)
            phase_axes.semilogx(frequency, vector(data, "tph", where), style, color=colour, label=label)

    gain_axes.axhline(0, color="0.4", linewidth=0.8)
    phase_axes.axhline(-180, color="0.4", linewidth=0.8)
    gain_axes.set_ylabel("gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_ylim(-270, 45)
    phase_axes.set_yticks([-270, -180, -90, 0])
    gain_axes.set_title("Loop gain in each phase, extracted layout, ss_hot and ff_cold", fontsize=10)
    gain_axes.legend(fontsize=8, ncol=2)
    for axes in (gain_axes, phase_axes):
        axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    return figure


def noise_density():
    corner = "ff_cold"
    temp = 125
    spectra = [
        ("noise_autozero.raw", "autozero phase, v(q) = charges on x and xp over Cf", "tab:blue"),
        ("noise_hold.raw", "hold phase, oa", "tab:red"),
    ]

    # the model's densities at the same corner, from the parameters its bench gathered there
    params_path = run_folder("model", corner, temp) / "params.json"
    try:
        model_params = Params.from_json(params_path.read_text())
    except OSError as error:
        raise RawError(f"can't read {params_path}: {error.strerror} (make plots writes it)")
    except ParameterError as error:
        raise RawError(f"{params_path}: {error}")

    figure, axes = plt.subplots(figsize=SIZE)
    for (raw, label, colour), phase in zip(spectra, ("autozero", "hold")):
        data = load("noise_density", corner, raw, temp)
        where = f"{raw} at {corner}, {temp} C"
        frequency = vector(data, "frequency", where)
        axes.loglog(frequency, vector(data, "onoise_spectrum", where), color=colour, label=label)
        model_density = mobsca.output_density(model_params, frequency)[phase]
        axes.loglog(frequency, model_density, color=colour, linestyle="--", label=f"{phase} phase, model")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (V/sqrt(Hz))")
    axes.set_title(f"Output noise in each phase, extracted layout and model, ff_cold at {temp} C (ff, 1.98 V)",
                   fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    figure.tight_layout()
    return figure


def main():
    # Every figure is drawn before any is written, so a missing run leaves the old PNGs alone.
    try:
        figures = {
            "output_cycle.png": output_cycle(),
            "loops.png": loops(),
            "noise_density.png": noise_density(),
        }
    except RawError as error:
        sys.exit(f"plots.py: {error}")

    for name, figure in figures.items():
        path = DOC / name
        figure.savefig(path, dpi=DPI)
        print(f"{path.relative_to(ROOT)}: {path.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
