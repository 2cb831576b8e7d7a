"""Small PNG plots of loop results."""

import matplotlib
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure


def save(figure, path):
    FigureCanvasAgg(figure)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    return path


def lock_transient(path, time, vctrl, frame_times, error, limit_ps=50):
    """vctrl against time, with the last-cycle error of each reference period below."""
    figure = Figure(figsize=(6, 4.5))
    upper, lower = figure.subplots(2, 1, sharex=True)

    upper.plot(np.asarray(time) * 1e6, vctrl, linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.grid(True, alpha=0.3)

    lower.plot(np.asarray(frame_times) * 1e6, np.asarray(error) * 1e12, ".", markersize=3)
    for bound in (-limit_ps, limit_ps):
        lower.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("last-cycle error (ps)")
    lower.grid(True, alpha=0.3)

    return save(figure, path)


def tuning_curves(path, vctrl, frequency, bands=None):
    """Ring frequency against vctrl, one curve a band (frequency has a row a band, in Hz)."""
    frequency = np.atleast_2d(np.asarray(frequency, dtype=float))
    bands = list(range(frequency.shape[0]) if bands is None else bands)
    if len(bands) != frequency.shape[0]:
        raise ValueError(f"{len(bands)} band names for {frequency.shape[0]} curves")
    figure = Figure(figsize=(6, 4.5))
    axes = figure.subplots()

    colors = matplotlib.colormaps["viridis"](np.linspace(0, 0.9, len(bands)))
    for band, row, color in zip(bands, frequency, colors):
        axes.plot(vctrl, row / 1e6, color=color, linewidth=0.8, label=f"band {band}")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=2)

    return save(figure, path)


def tuning_corners(path, tables):
    """Tuning curves side by side, one panel a corner; tables maps a corner to (bands, vctrl, frequency)."""
    figure = Figure(figsize=(9, 3.6))
    panels = figure.subplots(1, len(tables), sharey=True, squeeze=False)[0]
    for axes, (corner, (bands, vctrl, frequency)) in zip(panels, tables.items()):
        frequency = np.atleast_2d(np.asarray(frequency, dtype=float))
        colors = matplotlib.colormaps["viridis"](np.linspace(0, 0.9, len(bands)))
        for band, row, color in zip(bands, frequency, colors):
            axes.plot(vctrl, row / 1e6, color=color, linewidth=0.8, label=f"band {band}")
        for bound in (500, 750):
            axes.axhline(bound, color="grey", linestyle="--", linewidth=0.6)
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("vctrl (V)")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("frequency (MHz)")
    panels[-1].legend(fontsize=5, ncol=2)
    return save(figure, path)


def phase_noise(path, frequency, sources, output_hz, title):
    """L(f) at the output carrier, one curve a source and one for their sum (densities in s^2/Hz)."""
    from whalock import noise

    figure = Figure(figsize=(6, 4))
    axes = figure.subplots()
    frequency = np.asarray(frequency, dtype=float)
    total = np.zeros(frequency.size)
    colors = matplotlib.colormaps["tab10"](np.arange(len(sources)))
    for (name, density), color in zip(sources.items(), colors):
        density = np.asarray(density, dtype=float)
        total += density
        axes.semilogx(frequency, noise.phase_noise_dbc(np.maximum(density, 1e-60), output_hz),
                      color=color, linewidth=0.8, label=name)
    axes.semilogx(frequency, noise.phase_noise_dbc(total, output_hz), color="black", linewidth=1.2,
                  label="sum")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    return save(figure, path)
