"""Plots of bench results for the documentation."""

import csv
import textwrap
from collections import defaultdict

CHANNEL_EDGES_GHZ = (2.5, 3.25)


def tuning(csv_path, png_path, title="Ring tuning curves: ring bench, typical, schematic"):
    """The 16 band tuning curves of a ring bench run (tuning.csv), with the channel range marked."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = defaultdict(list)
    with open(csv_path, newline="") as stream:
        for row in csv.DictReader(stream):
            curves[int(row["band"])].append((float(row["vctrl_v"]), float(row["frequency_ghz"])))
    if not curves:
        raise ValueError(f"{csv_path} holds no tuning points")

    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    colours = plt.get_cmap("viridis")
    for band in sorted(curves):
        points = sorted(curves[band])
        axes.plot([v for v, _ in points], [f for _, f in points], marker=".", lw=1.2,
                  color=colours(band / 15), label=f"{band}")
    for edge in CHANNEL_EDGES_GHZ:
        axes.axhline(edge, color="firebrick", ls="--", lw=1)
    axes.text(axes.get_xlim()[0], CHANNEL_EDGES_GHZ[1], " 3.25 GHz", va="bottom", color="firebrick", fontsize=8)
    axes.text(axes.get_xlim()[0], CHANNEL_EDGES_GHZ[0], " 2.5 GHz", va="top", color="firebrick", fontsize=8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def lock(csv_path, png_path, title="Lock transient: loop bench settling run, typical, schematic"):
    """Phase error and vctrl per reference cycle of a loop bench run (lock.csv)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(csv_path, newline="") as stream:
        rows = [(float(row["time_ns"]), float(row["phase_error_ps"]), float(row["vctrl_v"])) for row in csv.DictReader(stream)]
    if not rows:
        raise ValueError(f"{csv_path} holds no cycles")
    time = [row[0] for row in rows]

    figure, (error_axes, vctrl_axes) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), dpi=90)
    error_axes.plot(time, [row[1] for row in rows], marker=".", ms=3, lw=1)
    for limit in (-40, 40):
        error_axes.axhline(limit, color="firebrick", ls="--", lw=1)
    error_axes.set_ylabel("phase error (ps)")
    error_axes.set_title(title, fontsize=10)
    error_axes.grid(alpha=0.3)
    vctrl_axes.plot(time, [row[2] for row in rows], marker=".", ms=3, lw=1, color="darkgreen")
    vctrl_axes.set_ylabel("vctrl (V)")
    vctrl_axes.set_xlabel("time (ns)")
    vctrl_axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def phase_noise(csv_path, png_path, title="Phase noise at wck by source: jitter bench, typical, estimate, schematic"):
    """Phase noise of each source and of their sum at the write clock, from a jitter bench run (phase_noise.csv)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(csv_path, newline="") as stream:
        reader = csv.DictReader(stream)
        names = [name for name in (reader.fieldnames or []) if name != "frequency_hz"]
        rows = [{name: float(value) for name, value in row.items()} for row in reader]
    if not rows or "total" not in names:
        raise ValueError(f"{csv_path} holds no phase noise with a total")
    frequency = [row["frequency_hz"] for row in rows]

    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    for name in names:
        style = {"color": "black", "lw": 2.0} if name == "total" else {"lw": 1.2}
        axes.semilogx(frequency, [row[name] for row in rows], label=name, **style)
    axes.set_xlabel("offset from the write clock (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(textwrap.fill(title, 90), fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def main(argv=None):
    import sys

    words = sys.argv[1:] if argv is None else argv
    plots = {"tuning": tuning, "lock": lock, "phase_noise": phase_noise}
    if len(words) not in (3, 4) or words[0] not in plots:
        raise SystemExit("usage: python3 -m sliq.plots tuning|lock|phase_noise CSV PNG [TITLE]")
    plots[words[0]](*words[1:])


if __name__ == "__main__":
    main()
