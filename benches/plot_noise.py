#!/usr/bin/env python3
"""Phase noise at 5 GHz by source, from a result of oliphase.noise.budget, as a PNG."""

import io
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oliphase.noise import BAND, NoiseError, phase_noise_dbc  # noqa: E402

SOURCES = [
    ("ring_devices", "ring devices", "C0", "-"),
    ("dac_bias", "DAC and bias", "C1", "-"),
    ("tdc_quantization", "TDC quantization", "C2", "-"),
    ("dac_quantization", "DAC quantization", "C3", "-"),
]
ORDER_NAMES = {0: "rounding", 1: "first-order sigma-delta", 2: "second-order sigma-delta"}


def _on_grid(frequency, values, grid):
    values = np.maximum(np.asarray(values, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))


def write_png(result, path, run):
    """Draw every source after the loop, the free-running ring and the total, into PATH."""
    try:
        spectra = result["spectra"]
        terms = result["terms_ps"]
        grid = np.asarray(spectra["frequency"], dtype=float)
    except (KeyError, TypeError) as error:
        raise NoiseError(f"budget result lacks {error}") from error
    inside = (grid >= BAND[0]) & (grid <= BAND[1])
    grid = grid[inside]

    figure, axes = plt.subplots(figsize=(7.2, 4.6), dpi=90)
    total = np.zeros_like(grid)
    for key, label, colour, style in SOURCES:
        if key not in spectra:
            raise NoiseError(f"budget result has no spectrum of {key}")
        data = spectra[key]
        if len(data) == 2 and len(data[0]) and np.ndim(data[0]) == 1:
            frequency, density = np.asarray(data[0]), np.asarray(data[1])
        else:
            frequency, density = np.asarray(spectra["frequency"]), np.asarray(data)
        values = _on_grid(frequency, density, grid)
        total += values
        axes.semilogx(grid, phase_noise_dbc(values), style, color=colour,
                      label=f"{label}, {terms[key]:.2f} ps")
    unfiltered = _on_grid(spectra["frequency"], spectra["dac_bias_unfiltered"], grid)
    axes.semilogx(grid, phase_noise_dbc(unfiltered), ":", color="C1",
                  label=f"DAC and bias without the vbp low-pass, "
                        f"{result['comparison']['dac_bias_unfiltered']:.2f} ps")
    free = _on_grid(spectra["frequency"], spectra["ring_free_running"], grid)
    axes.semilogx(grid, phase_noise_dbc(free), "--", color="0.5", label="ring free-running")
    axes.semilogx(grid, phase_noise_dbc(total), "-", color="k", linewidth=2,
                  label=f"total of these, {result['total_ps']:.2f} ps rms")

    order = ORDER_NAMES.get(result.get("order"), str(result.get("order")))
    axes.set_title(f"{run}\nestimate, reference taken as noise-free, DAC code by {order}",
                   fontsize=9)
    axes.set_xlabel("offset from 5 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_xlim(BAND[0], BAND[1])
    low = np.floor(np.min(phase_noise_dbc(total)) / 10) * 10 - 30
    axes.set_ylim(low, np.ceil(np.max(phase_noise_dbc(free)) / 10) * 10 + 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    # a 64-colour palette keeps the file small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True)


def main(arguments):
    if len(arguments) != 3:
        raise NoiseError("usage: plot_noise.py BUDGET.json OUT.png 'run'")
    source, target, run = arguments
    if not Path(source).is_file():
        raise NoiseError(f"no budget {source}")
    try:
        result = json.loads(Path(source).read_text())
    except json.JSONDecodeError as error:
        raise NoiseError(f"{source}: {error}") from error
    write_png(result, target, run)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except NoiseError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)
