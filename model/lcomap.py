"""The LCO map's PNG (doc/lcomap.png) from build/lcomap/lcomap.csv, which model/lco.tcl writes."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]
STYLES = {"0": "tab:red", "1": "tab:orange", "2": "tab:blue"}


def main(source, target):
    rows = list(csv.DictReader(open(source)))
    if not rows:
        sys.exit(f"lcomap: no rows in {source}")
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for beta in ["0", "1", "2"]:
            for keep, line in [("1", "-"), ("0", ":")]:
                points = [(float(r["iload_a"]) * 1e3, float(r["lco_mode"])) for r in rows
                          if r["corner"] == corner and r["beta"] == beta and r["keep"] == keep]
                if not points:
                    sys.exit(f"lcomap: no rows for {corner}, beta {beta}, keep {keep}")
                loads, modes = zip(*points)
                axis.plot(loads, modes, line, color=STYLES[beta], marker=".", markersize=3,
                          label=f"β = {beta}, keeper {'on' if keep == '1' else 'off'}")
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_yticks([1, 1.5, 2, 3, 4, 6, 8])
        axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
        axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axis.set_title(corner)
        axis.set_xlabel("load (mA)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("LCO mode (clock pairs)")
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=6, fontsize=7)
    figure.suptitle("cicldoripple loop model: LCO mode against load, 64 cycles after 250 "
                    "(model/lcomap.py, make lcomap)", fontsize=9)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(target, dpi=90, metadata={"Software": "model/lcomap.py (make lcomap)",
                                             "Description": "loop model, parameters from the "
                                             "block decks at each corner"})


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: lcomap.py LCOMAP_CSV PNG")
    main(sys.argv[1], sys.argv[2])
