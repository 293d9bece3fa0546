# ----------------------------------------------------------------------------
# plot_study.py : transfer curves of the nornand2 sizing study
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 25, 100)
COLOURS = {-40: "tab:blue", 25: "tab:green", 100: "tab:red"}
LIMIT_BYTES = 50_000


def read(path):
    """Columns supply, y_ab and y_ba of one study transfer file."""
    if not path.is_file():
        sys.exit(f"plot_study.py: {path} is missing; run benches/study.tcl first")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if lines[0] != ["supply", "y_ab", "y_ba"]:
        sys.exit(f"plot_study.py: {path} does not start with the header supply y_ab y_ba")
    try:
        rows = [[float(value) for value in line] for line in lines[1:]]
    except ValueError:
        sys.exit(f"plot_study.py: {path} holds a value that is no number")
    if len(rows) < 2 or any(len(row) != 3 for row in rows):
        sys.exit(f"plot_study.py: {path} has too few or short rows")
    return list(zip(*rows))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default="build/study/transfer")
    parser.add_argument("--out", default="doc/nornand_transfer.png")
    args = parser.parse_args()

    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True, dpi=80)
    for axis, corner in zip(axes, CORNERS):
        for temp in TEMPS:
            supply, y_ab, y_ba = read(pathlib.Path(args.data) / f"{corner}_{temp}.txt")
            axis.plot(supply, y_ab, color=COLOURS[temp], linewidth=1, label=f"{temp} C, A=1 B=0")
            axis.plot(supply, y_ba, color=COLOURS[temp], linewidth=1, linestyle="--", label=f"{temp} C, A=0 B=1")
        axis.axvspan(1.20, 1.50, color="0.9")
        axis.set_title(corner)
        axis.set_xlabel("supply (V)")
        axis.set_xlim(0.8, 1.8)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("Y (V)")
    axes[2].legend(fontsize=6, loc="upper left")
    figure.tight_layout()
    figure.savefig(args.out)

    size = pathlib.Path(args.out).stat().st_size
    if size >= LIMIT_BYTES:
        sys.exit(f"plot_study.py: {args.out} is {size} bytes, not under {LIMIT_BYTES}")
    print(f"wrote {args.out} ({size} bytes)")


if __name__ == "__main__":
    main()
