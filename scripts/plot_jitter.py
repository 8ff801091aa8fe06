"""Jitter by source at the replica's last tap, from a jitter bench's jitter_sources.json."""

import argparse
import json
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SOURCES = ("bias", "elements", "tap_buffers", "switches", "ref_buf")
LABELS = {"bias": "bias_gen", "elements": "elements", "tap_buffers": "tap buffers", "switches": "bank switches",
          "ref_buf": "ref_buf"}


def read_sources(path):
    """{edge: {source: (white ps^2, flicker ps^2)}} and the figures of one jitter run."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_jitter: no source table at {path}")
    table = json.loads(path.read_text())
    edges = {}
    for edge in ("rise", "fall"):
        rows = table["edges"][edge]
        edges[edge] = {}
        for source in SOURCES:
            white, flicker = float(rows[source]["white_ps2"]), float(rows[source]["flicker_ps2"])
            if not (math.isfinite(white) and math.isfinite(flicker) and white >= 0 and flicker >= 0):
                raise SystemExit(f"plot_jitter: {path}: {edge} {source} is not a variance")
            edges[edge][source] = (white, flicker)
    return edges, table["figures"], table["band_hz"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sources", help="jitter_sources.json of a jitter bench run")
    parser.add_argument("output")
    parser.add_argument("--label", required=True, help="the run named in the title")
    arguments = parser.parse_args()
    edges, figures, band = read_sources(arguments.sources)

    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    width = 0.38
    for offset, edge in ((-width / 2, "rise"), (width / 2, "fall")):
        positions = [index + offset for index in range(len(SOURCES))]
        white = [edges[edge][source][0] for source in SOURCES]
        flicker = [edges[edge][source][1] for source in SOURCES]
        total = math.sqrt(sum(white) + sum(flicker))
        axis.bar(positions, white, width, label=f"{edge} edge, thermal ({total:.2f} ps rms with flicker)",
                 color="tab:blue" if edge == "rise" else "tab:orange")
        axis.bar(positions, flicker, width, bottom=white, label=f"{edge} edge, flicker",
                 color="lightsteelblue" if edge == "rise" else "navajowhite")
    axis.set_xticks(range(len(SOURCES)), [LABELS[source] for source in SOURCES])
    axis.set_ylabel("variance at tap8 (ps^2)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, axis="y")
    axis.set_title(f"Random jitter by source, estimate, {band[0]:.0f} Hz to {band[1] / 1e6:.0f} MHz: "
                   f"{figures['rj_rms_ps']:.2f} ps rms\n{arguments.label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)


if __name__ == "__main__":
    main()
