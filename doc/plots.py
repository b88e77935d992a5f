# ============================================================================
# plots.py  Datasheet plots from a signoff run of the channel
# ============================================================================

import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

WIDTH = 6.4
HEIGHT = 3.6
DPI = 110


def read_table(path):
    if not os.path.isfile(path):
        sys.exit(f"plots: no file {path}")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    header, body = rows[0], rows[1:]
    if not body:
        sys.exit(f"plots: {path} holds no data")
    return {name: [float(row[i]) for row in body] for i, name in enumerate(header)}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ----------------------------------------------------------------------------
# Model transfer and INL
# ----------------------------------------------------------------------------

def transfer_plot(spec, out):
    table = read_table(os.path.join(spec, "model", "ss", "transfer.txt"))
    inputs = [1000 * v for v in table["input_v"]]
    deviation = [c - f for c, f in zip(table["code"], table["fit_code"])]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH, 1.4 * HEIGHT), sharex=True)
    upper.plot(inputs, table["code"], color="#1E88E5", linewidth=1.2)
    upper.set_ylabel("A3 / 64 (codes)")
    upper.set_title("Model transfer at ss, 512 DC inputs")
    upper.grid(True, alpha=0.3)
    lower.plot(inputs, deviation, color="#E53935", linewidth=0.8)
    lower.axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
    lower.axhline(-1.0, color="grey", linestyle="--", linewidth=0.8)
    lower.set_xlabel("reset minus signal (mV)")
    lower.set_ylabel("INL (LSB)")
    lower.grid(True, alpha=0.3)
    save(figure, os.path.join(out, "model_transfer_ss.png"))


# ----------------------------------------------------------------------------
# OTA loop gain and phase
# ----------------------------------------------------------------------------

def loop_plot(spec, out):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(WIDTH, 1.4 * HEIGHT), sharex=True)
    colours = {"tt": "#43A047", "ss": "#1E88E5", "ff": "#E53935"}
    for corner, colour in colours.items():
        path = os.path.join(spec, "stability", corner, "response_ota1_reset.txt")
        table = read_table(path)
        frequency = table["frequency_hz"]
        gain_axis.semilogx(frequency, table["gain_db"], color=colour, label=corner)
        phase_axis.semilogx(frequency, table["phase_deg"], color=colour, label=corner)
    gain_axis.axhline(0.0, color="grey", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_title("OTA1 in its reset loop, integrator1 extracted")
    gain_axis.legend()
    gain_axis.grid(True, which="both", alpha=0.3)
    phase_axis.axhline(-180.0, color="grey", linewidth=0.8)
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.grid(True, which="both", alpha=0.3)
    save(figure, os.path.join(out, "ota1_reset_loop.png"))


# ----------------------------------------------------------------------------
# Zero reading over mismatch samples
# ----------------------------------------------------------------------------

def zero_plot(spec, out):
    samples = []
    pattern = re.compile(r"^\s*(zero_lsb|reset_offset_lsb)\s*=\s*(\S+)")
    folder = os.path.join(spec, "zero_mismatch")
    if not os.path.isdir(folder):
        sys.exit(f"plots: no folder {folder}")
    for name in sorted(os.listdir(folder), key=lambda n: int(n.rsplit("_", 1)[-1])):
        figures = {}
        with open(os.path.join(folder, name, "run.log")) as handle:
            for line in handle:
                match = pattern.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
        if len(figures) != 2:
            sys.exit(f"plots: {name} lacks zero_lsb or reset_offset_lsb")
        samples.append((int(name.rsplit("_", 1)[-1]), figures))

    numbers = [n for n, _ in samples]
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT))
    axis.plot(numbers, [f["reset_offset_lsb"] for _, f in samples], "o",
              color="#FB8C00", label="reset conversion alone")
    axis.plot(numbers, [f["zero_lsb"] for _, f in samples], "s",
              color="#1E88E5", label="code, reset minus signal")
    axis.axhline(2.0, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-2.0, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("mismatch sample at ss")
    axis.set_ylabel("reading (LSB)")
    axis.set_title("Zero input over mismatch samples")
    axis.legend()
    axis.grid(True, alpha=0.3)
    save(figure, os.path.join(out, "zero_mismatch_ss.png"))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py SPEC_FOLDER OUT_FOLDER")
    spec, out = sys.argv[1], sys.argv[2]
    transfer_plot(spec, out)
    loop_plot(spec, out)
    zero_plot(spec, out)


if __name__ == "__main__":
    main()
