"""Tests of the detector bench's runner: how it reads its parts' logs."""

import pytest

import detector

CLEAN = """Note: Compatibility modes selected: hs a
Circuit: * envelope detector bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
peak20              =  7.999746e-01 at=  1.962527e-06
peak20 = 0.799975
"""


def test_result_reads_the_echoed_number():
    assert detector.result(CLEAN, "peak20") == pytest.approx(0.799975)


@pytest.mark.parametrize("text", ["", "peak20 = \n", "peak20 = high\n", CLEAN + "peak20 = 0.8\n"])
def test_result_missing_garbled_or_twice_fails(text):
    with pytest.raises(detector.BenchError):
        detector.result(text, "peak20")


def test_clean_log_passes():
    detector.check_log("detector_20", 0, CLEAN)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(env20)",
    "Fatal error: detected during BSIM4v5.5.0 parameter checking for",
    "tran simulation(s) aborted",
    "Warning from checkvalid: vector peak20 is not available or has zero length.",
])
def test_error_line_fails(line):
    with pytest.raises(detector.BenchError):
        detector.check_log("detector_20", 0, CLEAN + line + "\n")


def test_non_zero_exit_fails():
    with pytest.raises(detector.BenchError):
        detector.check_log("detector_20", 1, CLEAN)


def test_no_run_folder_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert detector.main() != 0
