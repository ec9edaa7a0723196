"""Frequency against trim code at three corners, from doc/plots/sweep_codes.csv."""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

here = Path(__file__).resolve().parent
source = here / "sweep_codes.csv"
target = here / "sweep_codes.png"

rows = {}
with source.open() as handle:
    lines = [line for line in handle if not line.startswith("#")]
for row in csv.DictReader(lines):
    rows.setdefault(row["corner"], []).append(row)
if not rows:
    sys.exit(f"{source} holds no rows")

figure, axes = plt.subplots(figsize=(7, 4.5))
for corner, points in rows.items():
    codes = [int(point["code"]) for point in points]
    line = [float(point["f_line_mhz"]) for point in points]
    drawn = axes.plot(codes, line, linewidth=1.2, label=f"{corner}, DC sweep on the line from code 0 to 127")
    marked = [(int(point["code"]), float(point["f_transient_mhz"])) for point in points if point["f_transient_mhz"]]
    axes.plot([code for code, _ in marked], [value for _, value in marked], "o",
              color=drawn[0].get_color(), markersize=5, label=f"{corner}, transients")
axes.axhline(1.5, color="black", linewidth=0.8, linestyle="--")
axes.set_xlabel("trim code")
axes.set_ylabel("CLK frequency (MHz)")
axes.set_xlim(0, 127)
axes.grid(True, linewidth=0.3)
axes.legend(fontsize=7, loc="upper left")
axes.set_title("trim_osc schematic, sweep bench")
figure.tight_layout()
figure.savefig(target, dpi=110)
print(f"wrote {target}")
