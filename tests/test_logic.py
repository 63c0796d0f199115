import shutil
from pathlib import Path

import pytest

from adcmeas.logic import LogicError, final_count, memory_word, read_records, run_benches

ROOT = Path(__file__).resolve().parent.parent
SHORT = ROOT / "tests" / "cases" / "logic_records_short.txt"
HEADER = "# sample h l flash code\n"

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def write(folder, body, header=HEADER):
    path = folder / "records.txt"
    path.write_text(header + body)
    return path


# RECORDS
def test_known_records():
    records = read_records(SHORT)
    assert len(records) == 9
    assert records[1] == (0b1000_0000, 0b1111_1111, 0b001, 513)
    assert records[6] == (0b0000_0001, 0, 0, 512)


def test_missing_records_file_fails(tmp_path):
    with pytest.raises(LogicError):
        read_records(tmp_path / "absent.txt")


def test_file_with_comments_only_fails(tmp_path):
    with pytest.raises(LogicError):
        read_records(write(tmp_path, ""))


@pytest.mark.parametrize("line", [
    "0 0000000 00000000 000 0",       # seven digits of h
    "0 00000000 0000000200 000 0",
    "0 00000000 00000000 00 0",
    "0 00000000 00000000 000 1024",
    "0 00000000 00000000 000 -1",
    "0 00000000 00000000 000",
    "1 00000000 00000000 000 0",      # numbered from 1
])
def test_garbled_record_fails(tmp_path, line):
    with pytest.raises(LogicError):
        read_records(write(tmp_path, line + "\n"))


def test_samples_out_of_order_fail(tmp_path):
    with pytest.raises(LogicError):
        read_records(write(tmp_path, "1 00000000 00000000 000 0\n0 00000000 00000000 000 0\n"))


def test_memory_word_keeps_h_above_l():
    assert memory_word((0b1000_0000, 0b0000_0001, 0b100, 1023)) == "100033ff"
    assert memory_word((0b0000_0001, 0b1000_0000, 0b100, 1023)) == "003013ff"


# LOGS
def test_count_from_a_known_log():
    log = "mismatch at sample 3: expected 4, got 5 then 5\nfailures = 1\nadc_logic_tb.sv:127: $finish called\n"
    assert final_count(log, "failures") == 1


def test_last_count_is_taken():
    assert final_count("failures = 7\nfailures = 2\n", "failures") == 2


def test_log_without_final_line_fails():
    with pytest.raises(LogicError):
        final_count("mismatch at sample 3: expected 4, got 5 then 5\n", "failures")


@pytest.mark.parametrize("line", ["failures = x", "failures = 1.5", "failures = -1", "failures ="])
def test_garbled_count_fails(line):
    with pytest.raises(LogicError):
        final_count(line + "\n", "failures")


# BENCHES
@needs_icarus
def test_correct_codes_pass(tmp_path):
    mismatches, failures, unknown = run_benches(ROOT, tmp_path, SHORT)
    assert (failures, unknown) == (0, 0)
    assert mismatches == []


@needs_icarus
def test_one_wrong_code_is_one_failure(tmp_path):
    lines = SHORT.read_text().splitlines(keepends=True)
    lines[5] = lines[5].replace(" 970", " 971")
    records = tmp_path / "records.txt"
    records.write_text("".join(lines))
    mismatches, failures, _ = run_benches(ROOT, tmp_path, records)
    assert failures == 1
    assert mismatches[0].startswith("mismatch at sample 4: expected 971, got 970")


@needs_icarus
def test_logic_that_does_not_compile_fails(tmp_path):
    root = tmp_path / "project"
    (root / "rtl").mkdir(parents=True)
    (root / "rtl" / "adc_logic.sv").write_text("module adc_logic (input logic clk\n")
    shutil.copytree(ROOT / "benches" / "logic", root / "benches" / "logic")
    with pytest.raises(LogicError, match="compile failed"):
        run_benches(root, tmp_path, SHORT)


@needs_icarus
def test_bench_without_final_count_fails(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(ROOT / "rtl", root / "rtl")
    shutil.copytree(ROOT / "benches" / "logic", root / "benches" / "logic")
    bench = root / "benches" / "logic" / "adc_logic_tb.sv"
    bench.write_text(bench.read_text().replace('$display("failures = %0d", failures);', ""))
    with pytest.raises(LogicError, match="did not finish"):
        run_benches(root, tmp_path, SHORT)
