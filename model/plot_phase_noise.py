#!/usr/bin/env python3
"""Phase noise by source from the noise budget's phase_noise.csv."""

import argparse
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

STYLES = {
    "oscillator": ("tab:blue", "oscillator (ISF and .noise)"),
    "varactor_bias": ("tab:cyan", "varactor gate bias"),
    "pump": ("tab:orange", "charge pump"),
    "filter": ("tab:green", "filter resistor"),
    "reference": ("tab:red", "reference buffer"),
    "feedback": ("tab:purple", "prescaler clock gate"),
    "total": ("black", "total"),
}


def read_csv(path):
    """Offsets and L(f) by source, and the integrated jitter in ps if the table gives it."""
    lines = Path(path).read_text().splitlines()
    found = [re.search(r"integrated jitter.*: ([0-9.]+) ps", line) for line in lines if line.startswith("#")]
    jitter = next((float(match[1]) for match in found if match), None)
    rows = [line for line in lines if line and not line.startswith("#")]
    if len(rows) < 3:
        raise ValueError(f"{path}: no phase noise table")
    names = rows[0].split(",")
    if names[0] != "offset_hz" or "total" not in names:
        raise ValueError(f"{path}: unexpected header {rows[0]}")
    table = np.array([[float(value) for value in row.split(",")] for row in rows[1:]])
    if table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: garbled table")
    return {name: table[:, index] for index, name in enumerate(names)}, jitter


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="phase_noise.csv of a noise budget run")
    parser.add_argument("--run", required=True, help="the run that made the table, printed under the plot")
    parser.add_argument("--output", default="doc/phase_noise.png")
    options = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table, jitter = read_csv(options.csv)
    offsets = table.pop("offset_hz")
    figure, axes = plt.subplots(figsize=(7.5, 4.8))
    for name, values in table.items():
        color, label = STYLES.get(name, (None, name))
        axes.semilogx(offsets, values, color=color, label=label, linewidth=2.2 if name == "total" else 1.3)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(max(min(values.min() for values in table.values()), table["total"].max() - 80), table["total"].max() + 10)
    axes.set_xlabel("offset from the 6.24 GHz carrier (Hz)")
    axes.set_ylabel("L(f) at the oscillator (dBc/Hz)")
    title = "Locked phase noise by source"
    if jitter is not None:
        title += f", {jitter * 1000:.0f} fs rms from 10 kHz to 40 MHz"
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    footer = f"Estimate from simulated sensitivities and device noise (.noise), schematic with the extracted divide-by-4. Run: {options.run}"
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(footer, 125)), fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(options.output, dpi=110, metadata={"Software": "model/plot_phase_noise.py"})
    return 0


if __name__ == "__main__":
    sys.exit(main())
