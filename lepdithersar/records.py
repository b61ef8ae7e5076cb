"""Longer model records at each corner: full DNL and INL, extended transfer, spectra and plots.

python3 -m lepdithersar.records RUNS DOC reads RUNS/CORNER/spec/model/CORNER/converter.json, left
by `signoff sim ... model --corner CORNER --samples 0 --out RUNS/CORNER`, and writes the table
DOC/records.rst and the plots beside it.
"""

import json
import sys
from pathlib import Path

import numpy as np

from . import model

CORNERS = ("tt", "ss_cold", "ff_hot")
CARRY_WINDOW_LSB = 1.5


def load(path):
    try:
        parameters = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise model.ModelError(f"{path}: {error}") from None
    names = ("bits", "dither", "threshold", "comparator_noise", "sampling_noise", "offsets")
    if sorted(parameters) != sorted(names):
        raise model.ModelError(f"{path}: parameters {sorted(parameters)} are not {sorted(names)}")
    return model.Converter(bits=tuple(parameters["bits"]), dither=tuple(parameters["dither"]),
                           threshold=float(parameters["threshold"]),
                           comparator_noise=float(parameters["comparator_noise"]),
                           sampling_noise=float(parameters["sampling_noise"]),
                           offsets=tuple(parameters["offsets"]))


def missing_codes(levels):
    return int(np.sum(np.diff(levels) <= 0))


def summary(converter):
    native_levels = model.native_transitions(converter)
    extended_levels = model.extended_transitions(converter)
    native_dnl, native_inl = model.linearity(native_levels)
    extended_dnl, extended_inl = model.linearity(extended_levels)
    native_sndr = model.native_sndr(converter, 0)
    extended_sndr = model.extended_sndr(converter, 0)
    return {
        "native_dnl": native_dnl, "native_inl": native_inl,
        "extended_dnl": extended_dnl, "extended_inl": extended_inl,
        "figures": {
            "native DNL (LSB)": (native_dnl.min(), native_dnl.max()),
            "native INL (LSB)": (native_inl.min(), native_inl.max()),
            "native missing codes": missing_codes(native_levels),
            "extended DNL (LSB13)": (extended_dnl.min(), extended_dnl.max()),
            "extended INL (LSB13)": (extended_inl.min(), extended_inl.max()),
            "extended missing codes, 8 to 8191": missing_codes(extended_levels),
            "native SNDR (dB)": native_sndr,
            "extended SNDR (dB)": extended_sndr,
            "extended ENOB (bit)": model.enob(extended_sndr),
        },
    }


def cell(value):
    if isinstance(value, tuple):
        return f"{value[0]:+.3f} to {value[1]:+.3f}"
    if isinstance(value, (int, np.integer)):
        return str(value)
    return f"{value:.2f}"


def table(results):
    names = list(next(iter(results.values()))["figures"])
    width = max(len(name) for name in names) + 2
    columns = [max(18, len(corner) + 2) for corner in results]
    rule = "=" * width + " " + " ".join("=" * column for column in columns)
    lines = [rule, "Figure".ljust(width) + " " + " ".join(c.ljust(w) for c, w in zip(results, columns)), rule]
    for name in names:
        lines.append(name.ljust(width) + " " + " ".join(
            cell(result["figures"][name]).ljust(w) for result, w in zip(results.values(), columns)))
    lines.append(rule)
    return "\n".join(lines)


def plots(results, converters, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for corner, result in results.items():
        codes = np.arange(1, result["native_dnl"].size + 1)
        axes[0].plot(codes, result["native_dnl"], linewidth=0.6, label=corner)
        axes[1].plot(np.arange(1, result["native_inl"].size + 1), result["native_inl"], linewidth=0.8, label=corner)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(folder / "model_dnl_inl.png", dpi=100)
    plt.close(figure)

    converter = converters["tt"]
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.4))
    for axis, mode, rate in ((axes[0], "native", model.NATIVE_RATE_HZ), (axes[1], "extended", model.EXTENDED_RATE_HZ)):
        rng = np.random.default_rng(0)
        held = model.sample(converter, model.sine_inputs(model.sine_amplitude_lsb()), rng)
        codes = model.native(converter, held, 0.0, rng) if mode == "native" else model.extended(converter, held, rng)
        spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
        spectrum_db = 10 * np.log10(spectrum / spectrum.max() + 1e-30)
        frequency = np.arange(spectrum.size) * rate / model.RECORD / 1e3
        axis.plot(frequency, spectrum_db, linewidth=0.5)
        axis.set_ylim(-140, 5)
        axis.set_ylabel("dB to the sine")
        sndr = model.sndr_db(codes, model.SINE_CYCLES)
        axis.set_title(f"{mode}, {rate / 1e3:g} kS/s, SNDR {sndr:.1f} dB (model, tt)", fontsize=9)
    axes[1].set_xlabel("frequency (kHz)")
    figure.tight_layout()
    figure.savefig(folder / "model_spectra.png", dpi=100)
    plt.close(figure)

    x = np.linspace(-CARRY_WINDOW_LSB, CARRY_WINDOW_LSB, 2401)
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.step(x, model.extended(converter, x), where="post", linewidth=0.8, label="model, tt")
    axis.step(x, np.floor(4096 + 8 * x), where="post", linewidth=0.6, linestyle="--", label="ideal")
    axis.set_xlabel("input (LSB from mid-scale)")
    axis.set_ylabel("13-bit code")
    axis.set_title("extended transfer across the 511 to 512 carry", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "model_extended_carry.png", dpi=100)
    plt.close(figure)


def main(runs, doc):
    runs, doc = Path(runs), Path(doc)
    converters = {corner: load(runs / corner / "spec" / "model" / corner / "converter.json") for corner in CORNERS}
    results = {corner: summary(converter) for corner, converter in converters.items()}
    text = "\n".join([
        ".. written by python3 -m lepdithersar.records (make records); do not edit",
        "",
        "Model records",
        "=============",
        "",
        "The model's parameters come from its block runs at each corner, nominal devices, on the"
        " extracted DAC (`make records`).",
        "DNL and INL are taken from every transition level after an endpoint fit, 1023 levels in"
        " native mode and 8184 in extended mode, where codes 0 to 7 never occur.",
        "SNDR is for a -1 dBFS sine of 4096 samples near Nyquist, with the model's noise drawn from seed 0.",
        "",
        table(results),
        "",
        ".. image:: model_dnl_inl.png",
        ".. image:: model_spectra.png",
        ".. image:: model_extended_carry.png",
        "",
    ])
    (doc / "records.rst").write_text(text)
    plots(results, converters, doc)
    print(table(results))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m lepdithersar.records RUNS DOC", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except model.ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
