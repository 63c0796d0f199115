"""Magic's extracted netlist with its parallel unit transistors entered once.

Every transistor that Magic extracts is one BSIM4 instance, and most of a drawn
block's gates are units that the schematic enters once with m=N mult=N. Units
of one model, W and L on the same four nets are written here as one instance in
the same way, with their junction areas and perimeters averaged, so that m
gives back the totals. The kit scales each instance's mismatch with mult, so
the group carries the spread of its N units. Every capacitor, MIM unit and
wire, and every other line, is written as Magic gave it.

    python3 tools/merge_units.py build/extracted/adc_mdac1.spice OUT.spice
"""
import sys
from pathlib import Path

TRANSISTORS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
JUNCTIONS = ("ad", "as", "pd", "ps")
FLIPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    """A line that this script cannot read as Magic writes it."""


def parameters(fields, where):
    values = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if not equals or not name or not value:
            raise NetlistError(f"{where}: '{field}' is not name=value")
        try:
            values[name] = float(value)
        except ValueError:
            raise NetlistError(f"{where}: '{field}' is not a number") from None
    return values


def merge(text):
    """The merged netlist, and the number of transistors before and after."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in Magic's netlist")
    if not any(line.startswith(".subckt") for line in lines) or not any(line.startswith(".ends") for line in lines):
        raise NetlistError("no .subckt and .ends")

    groups = {}
    order = []
    before = 0
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not line.startswith("X") or len(fields) < 6 or not fields[5].startswith(TRANSISTORS):
            order.append(line)
            continue
        before += 1
        name, drain, gate, source, body, model = fields[:6]
        values = parameters(fields[6:], f"line {number}")
        missing = [key for key in ("w", "l") + JUNCTIONS if key not in values]
        if missing or set(values) - set(("w", "l") + JUNCTIONS):
            raise NetlistError(f"line {number}: parameters {sorted(values)} are not w, l, ad, as, pd and ps")
        key = (model, gate, body, frozenset((drain, source)), values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, body), "model": model,
                           "values": values, "count": 0, "sums": dict.fromkeys(JUNCTIONS, 0.0)}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        # a unit drawn the other way round has its drain on the group's source net
        flipped = drain != group["nets"][0]
        for junction in JUNCTIONS:
            own = FLIPPED[junction] if flipped else junction
            group["sums"][junction] += values[own]

    out = []
    for entry in order:
        if entry is order[0] and isinstance(entry, str) and entry.startswith("*"):
            out.extend([entry, "* parallel units entered once with m by tools/merge_units.py"])
            continue
        if isinstance(entry, str):
            out.append(entry)
            continue
        group = groups[entry]
        count = group["count"]
        sizes = " ".join(f"{junction}={group['sums'][junction] / count:.6g}" for junction in JUNCTIONS)
        shape = f"w={group['values']['w']:g} l={group['values']['l']:g}"
        units = f" m={count} mult={count}" if count > 1 else ""
        out.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} {sizes} {shape}{units}")
    return "\n".join(out) + "\n", before, len(groups)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 tools/merge_units.py MAGIC.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: no netlist")
        text, before, after = merge(source.read_text())
    except NetlistError as error:
        print(f"merge_units: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"{source.name}: {before} transistors entered as {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
