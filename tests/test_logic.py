import shutil
from pathlib import Path

import pytest

from adcmeas.logic import LogicError, final_count, memory_word, read_records, run_benches

ROOT = Path(__file__).resolve().parent.parent
SHORT = ROOT / "tests" / "cases" / "logic_records_short.txt"
FULL = ROOT / "tests" / "cases" / "logic_records.txt"
TIMING = ROOT / "rtl" / "adc_logic_timing.txt"
HEADER = "# sample h l flash code\n"

needs_icarus = pytest.mark.needs("iverilog", "vvp")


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
def copy_project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(ROOT / "rtl", root / "rtl")
    shutil.copytree(ROOT / "benches" / "logic", root / "benches" / "logic")
    return root


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@needs_icarus
def test_correct_codes_pass(tmp_path):
    mismatches, failures, reset = run_benches(ROOT, tmp_path, FULL)
    assert (failures, reset["unknown_outputs"], reset["reset_nonzero"], reset["reset_mismatches"]) == (0, 0, 0, 0)
    assert mismatches == []
    assert reset["reset_codes"] > 200 and reset["checks"] > 500


@needs_icarus
def test_one_wrong_code_is_one_failure(tmp_path):
    lines = FULL.read_text().splitlines(keepends=True)
    assert lines[11].startswith("9 ") and lines[11].rstrip().endswith(" 12")
    lines[11] = lines[11].replace(" 12\n", " 13\n")
    records = tmp_path / "records.txt"
    records.write_text("".join(lines))
    mismatches, failures, reset = run_benches(ROOT, tmp_path, records)
    assert failures == 1
    assert mismatches[0].startswith("mismatch at sample 9: expected 13, got 12")
    assert reset["reset_mismatches"] == 1


@needs_icarus
def test_even_stages_on_the_rising_edge_fail(tmp_path):
    root = copy_project(tmp_path)
    edit(root / "rtl" / "adc_logic.sv", "always_ff @(negedge clk", "always_ff @(posedge clk")
    _, failures, _ = run_benches(root, tmp_path, FULL)
    assert failures > 0


@needs_icarus
def test_odd_stage_on_the_falling_edge_fails(tmp_path):
    root = copy_project(tmp_path)
    logic = root / "rtl" / "adc_logic.sv"
    edit(logic, "  // ALIGNMENT ON THE RISING EDGE",
         "  logic [1:0] odd_fall;\n"
         "  always_ff @(negedge clk) odd_fall <= digit(h[2], l[2]);\n\n"
         "  // ALIGNMENT ON THE RISING EDGE")
    edit(logic, "odd_pipe[j][k] <= odd_pipe[j][k-1];\n      end\n",
         "odd_pipe[j][k] <= odd_pipe[j][k-1];\n      end\n      odd_pipe[1][1] <= odd_fall;\n")
    _, failures, _ = run_benches(root, tmp_path, FULL)
    assert failures > 0


@needs_icarus
def test_output_left_out_of_reset_is_counted(tmp_path):
    root = copy_project(tmp_path)
    edit(root / "rtl" / "adc_logic.sv", "      dout <= 10'd0;\n", "")
    _, _, reset = run_benches(root, tmp_path, FULL)
    assert reset["reset_nonzero"] > 0


@needs_icarus
def test_decision_that_settles_after_its_edge_at_one_corner_fails(tmp_path):
    # ff_hot alone settles after CLK rises; the envelope must carry it to the bench
    text = TIMING.read_text()
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in ("odd_settle", "even_change", "even_settle"):
            fields[-1] = {"odd_settle": "206.5", "even_change": "206.6", "even_settle": "206.7"}[fields[0]]
            line = " ".join(fields)
        lines.append(line)
    timing = tmp_path / "timing.txt"
    timing.write_text("\n".join(lines) + "\n")
    _, failures, _ = run_benches(ROOT, tmp_path, FULL, timing)
    assert failures == len(read_records(FULL))


@needs_icarus
def test_missing_timing_file_fails(tmp_path):
    with pytest.raises(LogicError, match="no timing file"):
        run_benches(ROOT, tmp_path, FULL, tmp_path / "absent.txt")


@needs_icarus
def test_records_too_short_for_the_reset_test_fail(tmp_path):
    with pytest.raises(LogicError, match="did not finish"):
        run_benches(ROOT, tmp_path, SHORT)


@needs_icarus
def test_logic_that_does_not_compile_fails(tmp_path):
    root = copy_project(tmp_path)
    (root / "rtl" / "adc_logic.sv").write_text("module adc_logic (input logic clk\n")
    with pytest.raises(LogicError, match="compile failed"):
        run_benches(root, tmp_path, FULL)


@needs_icarus
def test_bench_without_final_count_fails(tmp_path):
    root = copy_project(tmp_path)
    edit(root / "benches" / "logic" / "adc_logic_tb.sv", '$display("failures = %0d", failures);', "")
    with pytest.raises(LogicError, match="did not finish"):
        run_benches(root, tmp_path, FULL)


@needs_icarus
def test_reset_test_without_a_count_fails(tmp_path):
    root = copy_project(tmp_path)
    edit(root / "benches" / "logic" / "adc_logic_reset_tb.sv", '$display("reset_nonzero = %0d", reset_nonzero);', "")
    with pytest.raises(LogicError, match="reset_nonzero"):
        run_benches(root, tmp_path, FULL)
