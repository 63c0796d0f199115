"""Table of the drawn blocks for the datasheet.

python3 doc/drawn_blocks.py DATASHEET_RUNS prints a Markdown table of each
drawn MDAC: its size from build/gds, its devices and wiring capacitance from
Magic's netlist in build/extracted (as `make merged` leaves it), the instances
that the converter simulates from build/merged, and its residue gain error at
each corner from the runs of `make datasheet` with and without the layout.
"""

import sys
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from adcmeas.gain import read_levels, segment_errors, worst  # noqa: E402

BLOCKS = ("mdac1", "mdac2", "mdac3")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def size_um(block):
    library = gdstk.read_gds(str(ROOT / "build/gds" / f"adc_{block}.gds"))
    (top,) = library.top_level()
    (x0, y0), (x1, y1) = top.bounding_box()
    return x1 - x0, y1 - y0


def netlist_counts(path, source):
    """Transistors, MIM units and total capacitance in fF of an extracted netlist."""
    lines = path.read_text().splitlines()
    if source not in lines[0]:
        raise ValueError(f"{path}: not {source}'s netlist ({lines[0]})")
    transistors = mims = 0
    wiring = 0.0
    for line in lines:
        fields = line.split()
        if line.startswith("X") and "fet_" in line:
            units = [field for field in fields if field.startswith("m=")]
            transistors += int(units[0][2:]) if units else 1
        elif line.startswith("X") and "cap_mim" in line:
            mims += 1
        elif line.startswith("C"):
            wiring += float(fields[3]) * 1e15
    return transistors, mims, wiring, sum(line.startswith("X") for line in lines)


def worst_of_spread(bench_folder, corner):
    """The end of mean +- 3 sigma over the samples that lies farther from zero."""
    folders = sorted(bench_folder.glob(f"{corner}_sample_*"))
    if len(folders) < 2:
        raise FileNotFoundError(f"{bench_folder}: fewer than 2 samples at {corner}")
    errors = np.array([worst(segment_errors(read_levels(folder / "levels.txt"))) for folder in folders])
    mean, spread = errors.mean(), 3 * errors.std(ddof=1)
    return max(mean - spread, mean + spread, key=abs), len(folders)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 doc/drawn_blocks.py DATASHEET_RUNS", file=sys.stderr)
        return 2
    runs = Path(argv[0])
    header = ["Block", "Size (um)", "Transistors", "MIM units", "Wiring (fF)", "Simulated instances"]
    header += [f"{corner} schematic / extracted (%)" for corner in CORNERS]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for block in BLOCKS:
        width, height = size_um(block)
        transistors, mims, wiring, _ = netlist_counts(ROOT / "build/extracted" / f"adc_{block}.spice", "Magic")
        merged = netlist_counts(ROOT / "build/merged" / f"adc_{block}.spice", "Magic")[3]
        cells = [f"adc_{block}", f"{width:.0f} x {height:.0f}", str(transistors), str(mims), f"{wiring:.0f}",
                 str(merged)]
        for corner in CORNERS:
            pair = []
            for source in ("schematic", "extracted"):
                value, count = worst_of_spread(runs / f"{block}_{source}" / "spec" / f"{block}_gain", corner)
                pair.append(f"{value:+.3f}")
            cells.append(" / ".join(pair))
        print("| " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
