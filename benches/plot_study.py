# ----------------------------------------------------------------------------
# plot_study.py : transfer curves and front of the nornand2 sizing study
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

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


def read_front(path):
    """Rows index, sites, fight, bias, time and front flag of front.txt."""
    if not path.is_file():
        sys.exit(f"plot_study.py: {path} is missing; run benches/study.tcl first")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["index", "sites", "fight", "bias", "time", "front"]:
        sys.exit(f"plot_study.py: {path} does not start with the header index sites fight bias time front")
    try:
        rows = [[float(value) for value in line] for line in lines[1:]]
    except ValueError:
        sys.exit(f"plot_study.py: {path} holds a value that is no number")
    if not rows or any(len(row) != 6 for row in rows):
        sys.exit(f"plot_study.py: {path} has no rows or short rows")
    return rows


def pyplot():
    """matplotlib's pyplot on the Agg back end, loaded once the data are read."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out)
    size = pathlib.Path(out).stat().st_size
    if size >= LIMIT_BYTES:
        sys.exit(f"plot_study.py: {out} is {size} bytes, not under {LIMIT_BYTES}")
    print(f"wrote {out} ({size} bytes)")


def plot_front(rows, out):
    plt = pyplot()
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.0), sharex=True, dpi=80)
    panels = ((2, "greatest fight current (uA)"), (3, "greatest bias current (uA)"),
              (4, "slowest mode change (ns)"))
    for axis, (column, label) in zip(axes, panels):
        others = [row for row in rows if not row[5]]
        front = sorted((row for row in rows if row[5]), key=lambda row: row[1])
        axis.scatter([row[1] for row in others], [row[column] for row in others], s=8, color="0.6",
                     label="held")
        axis.scatter([row[1] for row in front], [row[column] for row in front], s=14, color="tab:red",
                     label="front")
        axis.set_xlabel("estimated width (sites)")
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7)
    save(figure, out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default="build/study/transfer")
    parser.add_argument("--out", default="doc/nornand_transfer.png")
    parser.add_argument("--front", default="build/study/front.txt")
    parser.add_argument("--front-out", default="doc/nornand_front.png")
    args = parser.parse_args()

    # every input is read before matplotlib loads
    front = read_front(pathlib.Path(args.front))
    curves = {(corner, temp): read(pathlib.Path(args.data) / f"{corner}_{temp}.txt")
              for corner in CORNERS for temp in TEMPS}

    plot_front(front, args.front_out)
    plt = pyplot()
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True, dpi=80)
    for axis, corner in zip(axes, CORNERS):
        for temp in TEMPS:
            supply, y_ab, y_ba = curves[corner, temp]
            axis.plot(supply, y_ab, color=COLOURS[temp], linewidth=1, label=f"{temp} C, A=1 B=0")
            axis.plot(supply, y_ba, color=COLOURS[temp], linewidth=1, linestyle="--", label=f"{temp} C, A=0 B=1")
        axis.axvspan(1.20, 1.50, color="0.9")
        axis.set_title(corner)
        axis.set_xlabel("supply (V)")
        axis.set_xlim(0.8, 1.8)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("Y (V)")
    axes[2].legend(fontsize=6, loc="upper left")
    save(figure, args.out)


if __name__ == "__main__":
    main()
