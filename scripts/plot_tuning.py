"""Tuning curves of the master line (delay against code, each band) from the model bench's fits at each corner."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.params import params_from_dict  # noqa: E402

CORNERS = ("tt_1v20_27C", "ss_1v14_125C", "ff_1v26_m40C")
PERIODS_NS = {"400 MHz": 2.5, "600 MHz": 1 / 0.6}


def find_fit(root, corner):
    """The one params.json under the corner's run folder of a signoff model bench."""
    folder = Path(root) / "spec" / "model" / corner
    found = sorted(folder.rglob("params.json")) if folder.is_dir() else []
    if len(found) != 1:
        raise SystemExit(f"plot_tuning: expected one params.json under {folder}, found {len(found)}")
    return found[0]


def curves(path):
    """(source text, [[delay_ns] * 64 for each band], [(band, code, delay_ns)] measured) of one fit."""
    table = json.loads(Path(path).read_text())
    params = params_from_dict(table)
    bands = [[delay * 1e9 for delay in params.curve_s[band]] for band in range(4)]
    measured = [(int(band), int(code), delay * 1e9) for band, code, delay in table.get("measured", [])]
    return table.get("source", ""), bands, measured


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff_root", help="a signoff output folder, such as build/signoff/dabtap")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", required=True, help="the run named in the title, such as 'CI run of commit abc1234'")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(1, 3, sharey=True, figsize=(9.6, 3.6))
    for axis, corner in zip(axes, CORNERS):
        source, bands, measured = curves(find_fit(arguments.signoff_root, corner))
        for band, delays in enumerate(bands):
            axis.plot(range(len(delays)), delays, label=f"band {band}")
            points = [(code, delay) for b, code, delay in measured if b == band]
            if points:
                axis.plot(*zip(*points), ".", color="black", markersize=3)
        for name, period in PERIODS_NS.items():
            axis.axhline(period, color="grey", linewidth=0.6, linestyle="--")
            axis.text(63, period, name, fontsize=7, ha="right", va="bottom", color="grey")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("tap0 to tap8 delay (ns)")
    axes[0].legend(fontsize=7, loc="upper left")
    figure.suptitle(f"Master line tuning curves (model fit, dots measured), {arguments.label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)


if __name__ == "__main__":
    main()
