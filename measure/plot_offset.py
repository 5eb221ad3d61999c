#!/usr/bin/env python3
"""Plot of the comparator offset before and after trim"""

import argparse
import csv
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
ROWS = {"offset_untrimmed": "before trim", "offset_trimmed": "after trim"}
LIMIT_MV = 4.0
WHERE = re.compile(r"^(\w+) sample (\d+)$")


class OffsetError(Exception):
    pass


def read_offsets(path):
    """Offsets in mV by row and corner, each a dict of sample number to value."""
    offsets = {row: {corner: {} for corner in CORNERS} for row in ROWS}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise OffsetError(f"{path}: no row, where, value and unit columns")
            for line in reader:
                if line["row"] not in ROWS:
                    continue
                match = WHERE.match(line["where"] or "")
                if not match or match.group(1) not in CORNERS:
                    raise OffsetError(f"{path}: unreadable place '{line['where']}' in row {line['row']}")
                if line["unit"] != "mV":
                    raise OffsetError(f"{path}: row {line['row']} is in '{line['unit']}', not mV")
                try:
                    value = float(line["value"])
                except (TypeError, ValueError) as error:
                    raise OffsetError(f"{path}: unreadable value '{line['value']}' at {line['where']}") from error
                offsets[line["row"]][match.group(1)][int(match.group(2))] = value
    except OSError as error:
        raise OffsetError(f"{path}: {error.strerror}") from error

    # check that both rows hold the same samples at every corner
    for corner in CORNERS:
        before = offsets["offset_untrimmed"][corner]
        after = offsets["offset_trimmed"][corner]
        if not before or not after:
            raise OffsetError(f"{path}: no offsets at {corner}")
        if set(before) != set(after):
            raise OffsetError(f"{path}: the samples before and after trim differ at {corner}")
    return offsets


def draw(offsets, output, title):
    figure, axes = plt.subplots(1, len(CORNERS), sharey=True, figsize=(8, 3.4), dpi=100)
    for axis, corner in zip(axes, CORNERS):
        for row, label in ROWS.items():
            samples = sorted(offsets[row][corner])
            axis.plot(samples, [offsets[row][corner][n] for n in samples], "o" if row == "offset_untrimmed" else "s",
                      markersize=3, label=label)
        axis.axhline(LIMIT_MV, color="black", linestyle="--", linewidth=0.7, label=f"limit {LIMIT_MV:g} mV")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("mismatch sample", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("offset magnitude (mV)", fontsize=8)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=7, loc="lower center", ncol=len(labels), frameon=False)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset before and after trim over the mismatch samples")
    parser.add_argument("values", help="values.csv of a signoff run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="comparator offset, extracted core, 30 mismatch samples")
    options = parser.parse_args(argv)
    try:
        print(f"plot_offset: reading {options.values}")
        offsets = read_offsets(options.values)
    except OffsetError as error:
        print(f"plot_offset: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        before = offsets["offset_untrimmed"][corner].values()
        after = offsets["offset_trimmed"][corner].values()
        print(f"plot_offset: {corner}: {len(after)} samples, largest {max(before):.3f} mV before and "
              f"{max(after):.3f} mV after trim")
    draw(offsets, options.output, options.title)
    print(f"plot_offset: wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
