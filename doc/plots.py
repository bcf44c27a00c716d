#!/usr/bin/env python3
"""Datasheet plots from the model bench's fits."""

import argparse
import json
import pathlib
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from siltrimsar import model  # noqa: E402

# the corners where the procedure finds a code; at fast_cold and fast_hot the
# model bench stops before it writes a fit
CORNERS = ("typ", "slow_cold", "slow_hot")
RAMP_HITS = 32
SINE_SAMPLES = 4096


def say(text):
    print(f"plots: {text}", flush=True)


def load(folder):
    fits = {}
    for corner in CORNERS:
        path = folder / corner / "fit.json"
        if not path.exists():
            sys.exit(f"plots: {path} is missing; run the model bench at {corner} first")
        fits[corner] = json.loads(path.read_text())
        say(f"read {path}, code {fits[corner]['code']}")
    return fits


def figure():
    pyplot.rcParams["axes.titlesize"] = 9
    fig, axes = pyplot.subplots(figsize=(5.5, 3.2), dpi=100)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, name):
    fig.tight_layout()
    path = ROOT / "doc" / name
    fig.savefig(path)
    pyplot.close(fig)
    say(f"wrote {path}")


def plot_dnl(fit):
    converter = model.Converter(model.corner_from_fit(fit["model"]))
    words = converter.run(model.ramp(converter.corner.vref, RAMP_HITS), fit["code"]).words
    counts = numpy.bincount(words, minlength=model.CODES)[1:model.CODES - 1]
    dnl = counts / counts.mean() - 1
    fig, axes = figure()
    axes.plot(numpy.arange(1, model.CODES - 1), dnl, linewidth=0.6)
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_title(f"Model DNL at typ, trim code {fit['code']}")
    save(fig, "dnl.png")


def plot_spectrum(fit):
    converter = model.Converter(model.corner_from_fit(fit["model"]))
    levels, cycles = model.sine(converter.corner.vref, SINE_SAMPLES)
    words = numpy.array(converter.run(levels, fit["code"]).words, dtype=float)
    words -= words.mean()
    power = numpy.abs(numpy.fft.rfft(words)) ** 2
    decibels = 10 * numpy.log10(power / power.max() + 1e-20)
    frequency = numpy.arange(len(power)) / SINE_SAMPLES
    fig, axes = figure()
    axes.plot(frequency, decibels, linewidth=0.6)
    axes.set_ylim(-130, 5)
    axes.set_xlabel("frequency over the sample rate")
    axes.set_ylabel("dBFS")
    sndr = converter.sndr_db(fit["code"], SINE_SAMPLES)
    axes.set_title(f"Model spectrum at typ, {cycles} cycles in {SINE_SAMPLES}, SNDR {sndr:.1f} dB")
    save(fig, "spectrum.png")


def plot_decision(fits):
    fig, axes = figure()
    levels = numpy.logspace(-5.5, -1, 200)
    for corner, fit in fits.items():
        law = model.DecisionTime(**fit["model"]["decision"])
        line, = axes.semilogx(levels * 1e3, [law(level) for level in levels], label=corner, linewidth=1)
        # a fit from before tap2 holds tap1 and tap3 alone
        tap1, tap3 = fit["taps_ns"][fit["code"]][0], fit["taps_ns"][fit["code"]][-1]
        axes.axhline(tap1, color=line.get_color(), linestyle=":", linewidth=0.8)
        axes.axhline(tap3, color=line.get_color(), linestyle="--", linewidth=0.8)
    axes.set_xlabel("comparator input (mV)")
    axes.set_ylabel("decision time after ckc (ns)")
    axes.set_title("Decision time fits, tap1 dotted and tap3 dashed at each corner's code")
    axes.legend(fontsize=7)
    save(fig, "decision_time.png")


def plot_threshold(fits):
    fig, axes = figure()
    for corner, fit in fits.items():
        line, = axes.plot(range(32), fit["thresholds"], label=corner, linewidth=1)
        axes.plot([fit["code"]], [fit["thresholds"][fit["code"]]], "o", color=line.get_color())
    for limit in (3 / 16, 3 / 8):
        axes.axhline(limit, color="black", linewidth=0.6)
    axes.set_ylim(0, 0.6)
    axes.set_xlabel("trim code")
    axes.set_ylabel("G3 threshold (of FS)")
    axes.set_title("Model G3 threshold against trim code, procedure's code marked")
    axes.legend(fontsize=7)
    save(fig, "threshold_trim.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build/signoff/siltrimsar/spec/model"),
                        help="the model bench's run folders, one for each corner")
    arguments = parser.parse_args()
    fits = load(pathlib.Path(arguments.folder))
    plot_dnl(fits["typ"])
    plot_spectrum(fits["typ"])
    plot_decision(fits)
    plot_threshold(fits)


if __name__ == "__main__":
    main()
