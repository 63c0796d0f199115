import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from adcmeas.logic_timing import TIMING_FILE, TimingError, defines, envelope, read_timing

FULL_CODE = 1023
RECORDS = "tests/cases/logic_records.txt"
BENCH = "benches/logic/adc_logic_tb.sv"
RESET_BENCH = "benches/logic/adc_logic_reset_tb.sv"
MISMATCHES_SHOWN = 20
RECORD_FIELDS = ("sample", "h", "l", "flash", "code")
RESET_COUNTS = ("checks", "unknown_outputs", "reset_nonzero", "reset_codes", "reset_mismatches")


class LogicError(ValueError):
    """A records file or a simulator log that can't be read."""


def binary(field, width, path, number, name):
    if len(field) != width or set(field) - {"0", "1"}:
        raise LogicError(f"{path}: line {number} {name} '{field}' is not {width} binary digits")
    return int(field, 2)


def read_records(path):
    """Decision records in sample order, each (h, l, flash, code), from a 'sample h l flash code' file."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path}: no records file")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(RECORD_FIELDS):
            raise LogicError(f"{path}: line {number} has {len(fields)} fields, {len(RECORD_FIELDS)} expected")
        sample, h, l, flash, code = fields
        if not sample.isdigit() or int(sample) != len(records):
            raise LogicError(f"{path}: line {number} is sample '{sample}', {len(records)} expected")
        if not code.isdigit() or int(code) > FULL_CODE:
            raise LogicError(f"{path}: line {number} code '{code}' is not a code from 0 to {FULL_CODE}")
        records.append((binary(h, 8, path, number, "h"), binary(l, 8, path, number, "l"),
                        binary(flash, 3, path, number, "flash"), int(code)))
    if not records:
        raise LogicError(f"{path}: no records")
    return records


def memory_word(record):
    """One record packed as {h, l, flash, code} in hex, as the testbench loads it with $readmemh."""
    h, l, flash, code = record
    return f"{(h << 21) | (l << 13) | (flash << 10) | code:08x}"


def write_memory(records, path):
    Path(path).write_text("".join(memory_word(record) + "\n" for record in records))


def final_count(log, name):
    """The count that a testbench prints last as 'name = N'. A log without that line, or with a
    count that is not a whole number, is an error."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S*)\s*$")
    found = [match.group(1) for match in map(pattern.match, log.splitlines()) if match]
    if not found:
        raise LogicError(f"no '{name} = N' line; the simulation did not finish")
    if not found[-1].isdigit():
        raise LogicError(f"'{name} = {found[-1]}' is not a count")
    return int(found[-1])


def simulate(sources, folder, name, plusargs=(), options=(), timeout=600):
    """Compile sources with Icarus and run them; the log of a run that finished."""
    program = Path(folder) / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *options, "-o", str(program), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"{name}: compile failed\n{compiled.stderr.strip()}")
    try:
        run = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True,
                             timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name}: no end after {timeout} s") from None
    (Path(folder) / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{name}: vvp exited with {run.returncode}\n{run.stderr.strip()}")
    return run.stdout


def run_benches(root, folder, records_path, timing_path=None):
    """Failure lines and counts of the logic bench and the reset test, run on the same records with the
    envelope of the timing file's corners."""
    records = read_records(records_path)
    try:
        timing = envelope(read_timing(timing_path or root / TIMING_FILE))
    except TimingError as error:
        raise LogicError(str(error)) from None
    memory = Path(folder) / "records.hex"
    write_memory(records, memory)
    rtl = root / "rtl" / "adc_logic.sv"
    options = [f"-I{root / Path(BENCH).parent}", *defines(timing)]
    plusargs = [f"+records={memory}", f"+count={len(records)}"]

    log = simulate([rtl, root / BENCH], folder, "adc_logic_tb", plusargs, options)
    mismatches = [line for line in log.splitlines() if line.startswith("mismatch")]
    failures = final_count(log, "failures")
    if failures != len(mismatches):
        raise LogicError(f"the bench counts {failures} failures but prints {len(mismatches)}")

    log = simulate([rtl, root / RESET_BENCH], folder, "adc_logic_reset_tb", plusargs, options)
    reset = {name: final_count(log, name) for name in RESET_COUNTS}
    if reset["checks"] == 0:
        raise LogicError("the reset test read DOUT at no edge")
    if reset["reset_codes"] == 0:
        raise LogicError("the reset test compared no code after a release")
    return mismatches, failures, reset


def main():
    parser = argparse.ArgumentParser(description="Icarus bench and reset test of the correction logic")
    parser.add_argument("--records", default=RECORDS, help="records file, from the project's root")
    arguments = parser.parse_args()
    root = Path.cwd()
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise LogicError("SIGNOFF_DIR is not set")
        mismatches, failures, reset = run_benches(root, Path(folder), root / arguments.records)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in mismatches[:MISMATCHES_SHOWN]:
        print(line)
    print(f"failures = {failures}")
    for name in RESET_COUNTS:
        print(f"{name} = {reset[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
