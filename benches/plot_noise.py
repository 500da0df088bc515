#!/usr/bin/env python3
#!/usr/bin/env python3
"""Draw phase noise at 5 GHz by source from the model bench's noise budget.

usage: python3 benches/plot_noise.py MODEL_RUN [PNG]
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.plot_png import save, stamp  # noqa: E402
from oliphase.noise import BAND, NoiseError, phase_noise_dbc  # noqa: E402

SOURCES = [
    ("ring_devices", "ring devices", "C0", "-"),
    ("dac_bias", "DAC and bias", "C1", "-"),
    ("tdc_quantization", "TDC quantization", "C2", "-"),
    ("dac_quantization", "DAC quantization", "C3", "-"),
]
ORDER_NAMES = {0: "rounding", 1: "first-order sigma-delta", 2: "second-order sigma-delta"}
EXTRA_NAMES = {"tdc_divider_devices": "TDC and divider devices"}
BUDGET = Path("order_second") / "budget.json"


def _on_grid(frequency, values, grid):
    try:
        frequency = np.asarray(frequency, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"a spectrum of the budget is not numbers: {error}") from error
    if frequency.ndim != 1 or frequency.shape != values.shape or len(frequency) < 2:
        raise NoiseError(f"a spectrum of {values.size} values on {frequency.size} frequencies")
    if not (np.isfinite(frequency).all() and np.isfinite(values).all()):
        raise NoiseError("a spectrum of the budget holds values that are not numbers")
    values = np.maximum(values, 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))


def write_png(result, path, run, source=None):
    """Draw every source after the loop, the free-running ring and the total, into PATH."""
    try:
        spectra = result["spectra"]
        terms = result["terms_ps"]
        total_ps = float(result["total_ps"])
        grid = np.asarray(spectra["frequency"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise NoiseError(f"budget result lacks {error}") from error
    if grid.ndim != 1 or len(grid) < 2 or not np.isfinite(grid).all():
        raise NoiseError("budget result has no frequency grid")
    inside = (grid >= BAND[0]) & (grid <= BAND[1])
    grid = grid[inside]

    figure, axes = plt.subplots(figsize=(8.6, 4.4), dpi=90)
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
                        f"{result['comparison']['dac_bias_unfiltered']:.2f} ps, for comparison")
    free = _on_grid(spectra["frequency"], spectra["ring_free_running"], grid)
    axes.semilogx(grid, phase_noise_dbc(free), "--", color="0.5", label="ring free-running")
    # terms given in ps alone have no spectrum, so they are named in the legend but not drawn
    drawn = {key for key, *_ in SOURCES}
    for key, value in terms.items():
        if key not in drawn:
            axes.plot([], [], " ", label=f"{EXTRA_NAMES.get(key, key)}, {value:.2f} ps (white, "
                                         f"not drawn)")
    axes.semilogx(grid, phase_noise_dbc(total), "-", color="k", linewidth=2,
                  label=f"sum of the drawn sources; budget total {total_ps:.2f} ps rms")

    order = ORDER_NAMES.get(result.get("order"), str(result.get("order")))
    missing = ", ".join(result.get("not_included", [])) or "nothing"
    axes.set_title(f"{run}\nestimate from schematic device noise, DAC code by {order}, "
                   f"left out: {missing}", fontsize=8)
    axes.set_xlabel("offset from 5 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_xlim(BAND[0], BAND[1])
    low = np.floor(np.min(phase_noise_dbc(total)) / 10) * 10 - 30
    axes.set_ylim(low, np.ceil(np.max(phase_noise_dbc(free)) / 10) * 10 + 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    if source is not None:
        stamp(figure, "benches/plot_noise.py", source)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def main(arguments):
    if len(arguments) not in (1, 2):
        raise NoiseError(__doc__.strip())
    run = Path(arguments[0])
    target = Path(arguments[1]) if len(arguments) == 2 else ROOT / "doc" / "phase_noise.png"
    source, parameters = run / BUDGET, run / "model_parameters.json"
    for path in (source, parameters):
        if not path.is_file():
            raise NoiseError(f"no {path}")
    try:
        result = json.loads(source.read_text())
        corner = json.loads(parameters.read_text())["corner"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise NoiseError(f"{run}: {error}") from error
    title = (f"Phase noise at 5 GHz by source, model bench, corner {corner}, "
             f"locked model run at N = 16")
    try:
        write_png(result, target, title, source)
    except (KeyError, TypeError, ValueError) as error:
        raise NoiseError(f"{source}: garbled budget ({error!r})") from error
    print(f"wrote {target}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except NoiseError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)
