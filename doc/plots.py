# heskim datasheet plots

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold"]
BACKGROUNDS = ["100n", "150n", "200n", "300n", "400n", "500n", "700n", "1u"]
SIGNALS = [0, 100, 200, 300, 400, 500]
NOISE_TERMS = [
    ("term_sampled_bias_mv", "bias"),
    ("term_sampled_amplifier_mv", "amplifier"),
    ("term_sampled_skim_mv", "skim"),
    ("term_sampled_min_mv", "MIN"),
    ("term_sampled_mirror_mv", "input mirror"),
    ("term_sampled_memory_mv", "memory"),
    ("term_sampled_return_mv", "1:5 mirror"),
    ("term_sampled_shunt_mv", "detector shunt"),
    ("term_sampled_bench_mv", "bench sources"),
    ("term_sampled_ktc_mv", "memory kT/C"),
    ("term_integrated_mv", "integrated"),
    ("term_reset_sample_ktc_mv", "reset and sample kT/C"),
    ("term_follower_mv", "follower"),
    ("term_sampled_shot_mv", "background shot, apart"),
]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class DataError(Exception):
    pass


def read_figures(path):
    """First value of every 'name = number' line of a log."""
    if not path.is_file():
        raise DataError(f"missing run log {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) not in figures:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise DataError(f"{path}: unparsed value in '{line.strip()}'") from error
    return figures


def need(figures, name, path):
    if name not in figures:
        raise DataError(f"{path}: no figure {name}")
    return figures[name]


def amps(text):
    scale = {"n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]]


def style(axis, xlabel, ylabel):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, color="0.85")
    axis.legend(fontsize=7)


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)
    print(f"wrote {target}")


def read_residual(data):
    table = {}
    for corner in CORNERS:
        residuals, ratios = [], []
        for background in BACKGROUNDS:
            log = data / "residual" / "spec" / "residual" / f"{corner}_background_{background}" / "run.log"
            figures = read_figures(log)
            residuals.append(need(figures, "residual_na", log))
            ratios.append(need(figures, "residual_ratio", log))
        table[corner] = (residuals, ratios)
    return table


def read_transfer(data):
    table = {}
    for corner in CORNERS:
        log = data / "linearity" / "spec" / "linearity" / f"{corner}_vdd_4.5" / "run.log"
        figures = read_figures(log)
        table[corner] = [need(figures, f"swing_{signal}na_mv", log) for signal in SIGNALS]
    return table


def read_noise(data):
    table = {}
    for corner in CORNERS:
        log = data / "noise" / "spec" / "noise" / corner / "post.log"
        figures = read_figures(log)
        values = [need(figures, name, log) for name, _ in NOISE_TERMS]
        table[corner] = (values, need(figures, "output_mv", log))
    return table


def plot_residual(table, target):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    currents = [amps(b) * 1e9 for b in BACKGROUNDS]
    for corner in CORNERS:
        residuals, ratios = table[corner]
        left.plot(currents, residuals, marker="o", markersize=3, label=corner)
        right.plot(currents, ratios, marker="o", markersize=3, label=corner)
    limit = [max(0.02 * amps(b) * 1e9, 3.0) for b in BACKGROUNDS]
    left.plot(currents, limit, "k--", linewidth=0.8, label="limit")
    left.plot(currents, [-x for x in limit], "k--", linewidth=0.8)
    right.axhline(1.0, color="k", linestyle="--", linewidth=0.8, label="limit")
    left.set_xscale("log")
    right.set_xscale("log")
    style(left, "background (nA)", "residual, frame 2 (nA)")
    style(right, "background (nA)", "residual over its limit")
    save(figure, target)


def plot_transfer(table, target):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        swings = table[corner]
        full_scale = swings[-1] - swings[0]
        line = [swings[0] + full_scale * signal / SIGNALS[-1] for signal in SIGNALS]
        deviation = [100 * (swing - fit) / full_scale for swing, fit in zip(swings, line)]
        left.plot(SIGNALS, [swing / 1000 for swing in swings], marker="o", markersize=3, label=corner)
        right.plot(SIGNALS, deviation, marker="o", markersize=3, label=corner)
    right.axhline(0.3, color="k", linestyle="--", linewidth=0.8, label="limit")
    right.axhline(-0.3, color="k", linestyle="--", linewidth=0.8)
    style(left, "signal (nA), 500 nA background", "output swing (V)")
    style(right, "signal (nA)", "deviation from end-point line (% FS)")
    save(figure, target)


def plot_noise(table, target):
    figure, axis = plt.subplots(figsize=(8, 3.2))
    width = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        values, total = table[corner]
        positions = [term + (index - 2) * width for term in range(len(NOISE_TERMS))]
        axis.bar(positions, values, width=width, label=f"{corner}, {total:.2f} mV in all")
    axis.set_xticks(range(len(NOISE_TERMS)))
    axis.set_xticklabels([label for _, label in NOISE_TERMS], rotation=30, ha="right", fontsize=7)
    style(axis, "", "rms at the output (mV)")
    save(figure, target)


def main(arguments):
    if len(arguments) != 2:
        raise DataError("usage: plots.py DATA_FOLDER PLOT_FOLDER")
    data, plots = Path(arguments[0]), Path(arguments[1])
    if not data.is_dir():
        raise DataError(f"no data folder {data}; run make datasheet-data first")

    # read every run before any plot is written
    residual, transfer, noise = read_residual(data), read_transfer(data), read_noise(data)
    plots.mkdir(parents=True, exist_ok=True)
    plot_residual(residual, plots / "residual.png")
    plot_transfer(transfer, plots / "transfer.png")
    plot_noise(noise, plots / "noise.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
