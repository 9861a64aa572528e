"""Plots of henbit gmid tables: gm/ID against ID/W, and ft against gm/ID, one curve per table."""
import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


TEXT_COLUMNS = {"corner"}


def read_table(path):
    """(header comments, rows as dicts of floats, the corner kept as text) of a henbit gmid CSV file."""
    with open(path) as handle:
        lines = handle.read().split("\n")
    comments = dict(line[2:].split(": ", 1) for line in lines if line.startswith("# ") and ": " in line)
    rows = [{key: value if key in TEXT_COLUMNS else float(value) for key, value in row.items()}
            for row in csv.DictReader(line for line in lines if line and not line.startswith("#"))]
    return comments, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--png", required=True)
    parser.add_argument("--vds", type=float, required=True)
    parser.add_argument("--vsb", type=float, required=True)
    parser.add_argument("tables", nargs="+")
    args = parser.parse_args()
    figure, (left, right) = plt.subplots(1, 2, figsize=(11, 4.5))
    for path in args.tables:
        comments, rows = read_table(path)
        chosen = [row for row in rows if abs(row["vds"] - args.vds) < 1e-6 and abs(row["vsb"] - args.vsb) < 1e-6]
        if not chosen:
            raise SystemExit(f"{path}: no rows at VDS {args.vds} V and VSB {args.vsb} V")
        # Below a hundred times the current at VGS = 0 the drain junction's leakage sets the current
        chosen = [row for row in chosen if row["id_w"] > 100 * chosen[0]["id_w"]]
        label = comments["geometry"].split(", ")[-1]
        left.semilogx([row["id_w"] * 1e-6 for row in chosen], [row["gm_id"] for row in chosen], label=label)
        right.plot([row["gm_id"] for row in chosen], [row["ft"] / 1e9 for row in chosen], label=label)
    left.set_xlabel("ID/W (A/um)")
    left.set_ylabel("gm/ID (1/V)")
    right.set_xlabel("gm/ID (1/V)")
    right.set_ylabel("ft (GHz)")
    for axes in (left, right):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend()
    figure.suptitle(f"{comments['device']}, {comments['corner']}, pre_layout {comments['pre_layout']}, "
                    f"VDS {args.vds + 0:g} V, VSB {args.vsb + 0:g} V, from 100 times the current at VGS = 0")
    figure.tight_layout()
    figure.savefig(args.png, dpi=110)


if __name__ == "__main__":
    main()
