"""Spectrum and linearity plots."""
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from measure.spectrum import enob, sndr, spectrum_dbfs

SIZE = (6, 3.5)
DPI = 100


def _figure(rows=1):
    # draw on an Agg canvas of its own to leave the pyplot backend alone
    figure = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, 1, sharex=True, squeeze=False)[:, 0]
    return figure, axes


def plot_spectrum(path, codes, cycles, sample_rate, title=None):
    """Save the spectrum in dBFS against frequency, with SNDR and ENOB."""
    bins, level = spectrum_dbfs(codes, cycles)
    ratio = sndr(codes, cycles)
    frequency = bins * sample_rate / len(codes) / 1e3

    figure, (axis,) = _figure()
    axis.plot(frequency, level, linewidth=0.7)
    axis.set_xlim(0, frequency[-1])
    axis.set_ylim(max(level.min(), -160) - 5, 5)
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Level (dBFS)")
    axis.text(0.98, 0.95, f"SNDR {ratio:.2f} dB\nENOB {enob(ratio):.2f} bit", transform=axis.transAxes,
              ha="right", va="top", fontsize=8, bbox={"facecolor": "white", "edgecolor": "none"})
    if title:
        axis.set_title(title)
    figure.tight_layout()
    figure.savefig(path)


def plot_linearity(path, linearity, title=None):
    """Save DNL and INL against code, one panel each."""
    figure, (upper, lower) = _figure(rows=2)
    upper.step(linearity.code, linearity.dnl, where="mid", linewidth=0.7)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(linearity.code, linearity.inl, linewidth=0.7)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    lower.set_xlim(0, 511)
    for axis, worst in ((upper, linearity.worst_dnl), (lower, linearity.worst_inl)):
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.text(0.99, 0.92, f"worst {worst:.2f} LSB", transform=axis.transAxes, ha="right", va="top", fontsize=8)
    if title:
        upper.set_title(title)
    figure.tight_layout()
    figure.savefig(path)
