import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

BAND_GHZ = (2.40, 2.48)
CORNER_COLOURS = {
    "tt": "black",
    "ss_hot": "tab:red",
    "ss_cold": "tab:blue",
    "ff_cold": "tab:cyan",
    "ff_hot": "tab:orange",
}
MIN_POINTS = 5


class RecordError(Exception):
    pass


# RECORDS

def read_record(path):
    """Return the record's header line and each corner's figures, in the header's corner order."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror}); run make curves first")
    if not lines or not lines[0].startswith("# written by "):
        raise RecordError(f"{path}: the first line does not name the command that wrote it")
    header = lines[0][2:]

    # The header lists the corners that were run, and every one of them must have its line.
    listed = re.search(r"\bC in ([\w ]+?)(,|$)", header)
    if not listed:
        raise RecordError(f"{path}: the first line lists no corners")
    corners = listed.group(1).split()
    bench = path.stem

    figures = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\w+) (\w+): (.*)", line)
        if not match or match.group(1) != bench:
            raise RecordError(f"{path}:{number}: not a line of bench {bench}")
        corner, body = match.group(2), match.group(3)
        if body.startswith("FAILED"):
            raise RecordError(f"{path}:{number}: the {corner} run failed, so no figure is drawn")
        values = {}
        for item in body.split(", "):
            name, _, text = item.partition("=")
            try:
                value = float(text)
            except ValueError:
                raise RecordError(f"{path}:{number}: {item!r} is not a figure")
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: {name} is {text}")
            values[name] = value
        figures[corner] = values

    missing = [corner for corner in corners if corner not in figures]
    if missing:
        raise RecordError(f"{path}: no line for {', '.join(missing)}")
    return header, {corner: figures[corner] for corner in corners}


def curve(path, corner, values, prefix, scale=1.0):
    """Points named PREFIX_N, as x = N times scale, in x order. A leading m on N is a minus sign."""
    points = []
    for name, value in values.items():
        match = re.fullmatch(re.escape(prefix) + r"_(m?)(\d+)", name)
        if match:
            position = int(match.group(2)) * (-1 if match.group(1) else 1)
            points.append((position * scale, value))
    if len(points) < MIN_POINTS:
        raise RecordError(f"{path}: {corner} has {len(points)} points of {prefix}, fewer than {MIN_POINTS}")
    points.sort()
    return [x for x, _ in points], [y for _, y in points]


# DRAWING

def finish(figure, path, header, png_path):
    # The layout leaves a strip at the bottom, where the record and its command name the run.
    command = header.split(", C in ")[0]
    figure.get_layout_engine().set(rect=(0, 0.04, 1, 0.96))
    figure.text(0.01, 0.008, f"From {path}, {command}", fontsize=6, color="dimgray",
                ha="left", va="bottom")
    figure.savefig(png_path, dpi=100, metadata={
        "Description": f"drawn by doc/plot_curves.py from {path}",
    })
    plt.close(figure)


def mark_band(axes):
    axes.axvspan(*BAND_GHZ, color="tab:green", alpha=0.12, linewidth=0)


def plot_sparam(path, header, curves, png_path):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 5.0),
                                          layout="constrained")
    for corner, lines in curves.items():
        colour = CORNER_COLOURS.get(corner)
        upper.plot(*lines["s21_db"], color=colour, linewidth=1.2, label=corner)
        lower.plot(*lines["s11_db"], color=colour, linewidth=1.2, label=corner)
    for axes, label in ((upper, "S21 (dB)"), (lower, "S11 (dB)")):
        mark_band(axes)
        axes.set_ylabel(label)
        axes.grid(True, linewidth=0.4, alpha=0.5)
    lower.set_xlabel("Frequency (GHz)")
    upper.legend(fontsize=7, ncol=5, loc="lower center")
    upper.set_title("Kagrel S21 and S11, extracted core, normal mode, 2.40 to 2.48 GHz shaded", fontsize=9)
    finish(figure, path, header, png_path)


def plot_noise(path, header, curves, png_path):
    figure, axes = plt.subplots(figsize=(6.0, 3.6), layout="constrained")
    for corner, lines in curves.items():
        axes.plot(*lines["nf_db"], color=CORNER_COLOURS.get(corner),
                  linewidth=1.2, label=corner)
    mark_band(axes)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, ncol=5, loc="upper center")
    axes.set_title("Kagrel noise figure, 50 ohm source at 290 K, 2.40 to 2.48 GHz shaded", fontsize=9)
    finish(figure, path, header, png_path)


def plot_detector(path, header, curves, png_path):
    figure, axes = plt.subplots(figsize=(6.0, 3.6), layout="constrained")
    for corner, lines in curves.items():
        axes.plot(*lines["test_pin_mv"], color=CORNER_COLOURS.get(corner),
                  linewidth=1.2, marker="o", markersize=3, label=corner)
    axes.set_xlabel("Available input power at 2.44 GHz (dBm)")
    axes.set_ylabel("Test-pin voltage (mV)")
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title("Kagrel detector, settled test-pin level in detector mode", fontsize=9)
    finish(figure, path, header, png_path)


# record, drawing, and each curve's prefix and x scale
PLOTS = [
    ("curves_sparam", plot_sparam, {"s21_db": 1e-3, "s11_db": 1e-3}),
    ("curves_noise", plot_noise, {"nf_db": 1e-3}),
    ("curves_detector", plot_detector, {"test_pin_mv": 1.0}),
]


def main(runs_dir, out_dir):
    # Every record is read before anything is drawn, so a bad record leaves every picture as it was.
    read = []
    for name, plot, prefixes in PLOTS:
        path = Path(runs_dir) / f"{name}.txt"
        header, figures = read_record(path)
        curves = {
            corner: {prefix: curve(path, corner, values, prefix, scale) for prefix, scale in prefixes.items()}
            for corner, values in figures.items()
        }
        for prefix in prefixes:
            first, *others = curves.items()
            for corner, lines in others:
                if lines[prefix][0] != first[1][prefix][0]:
                    raise RecordError(f"{path}: {prefix} of {corner} is not at the points of {first[0]}")
        read.append((plot, path, header, curves, Path(out_dir) / f"{name}.png"))

    for plot, path, header, curves, png_path in read:
        plot(path, header, curves, png_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_curves.py RUNS_DIR OUT_DIR")
    try:
        main(sys.argv[1], sys.argv[2])
    except RecordError as error:
        sys.exit(f"plot_curves.py: {error}")
