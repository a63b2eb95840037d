import subprocess
import sys
from pathlib import Path

import pytest

from mistrim.linearity import LinearityError, linearity, read_codes

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
UNIT = 0.8 / 255
TOLERANCE = 1e-6       # LSB; the cases carry 9 decimals of a volt

# Equal magnitudes in a case differ only by rounding, so the code of a tie is one of a set.


def measure(name):
    return linearity(read_codes(CASES / name, 8))


def others(values, codes):
    return max(abs(value) for code, value in enumerate(values) if code not in codes)


# KNOWN ANSWERS

def test_clean_ramp():
    result = measure("clean_ramp.txt")
    assert result.lsb == pytest.approx(UNIT, rel=1e-6)
    assert len(result.dnl) == 256 and len(result.inl) == 256
    assert result.dnl_max < TOLERANCE
    assert result.inl_max < TOLERANCE


def test_heavy_msb_at_major_carry():
    result = measure("msb_heavy.txt")
    scale = 255 / 255.5
    assert result.lsb == pytest.approx(UNIT / scale, rel=1e-6)
    assert result.dnl[128] == pytest.approx(1.5 * scale - 1, abs=TOLERANCE)
    assert result.dnl[127] == pytest.approx(scale - 1, abs=TOLERANCE)
    assert result.dnl_code == 128
    assert result.dnl_max == pytest.approx(1.5 * scale - 1, abs=TOLERANCE)
    assert result.inl[127] == pytest.approx(-127 * 0.5 / 255.5, abs=TOLERANCE)
    assert result.inl[128] == pytest.approx(63.5 / 255.5, abs=TOLERANCE)
    assert result.inl_max == pytest.approx(63.5 / 255.5, abs=TOLERANCE)


def test_missing_and_repeated_code():
    result = measure("missing_code.txt")
    assert result.lsb == pytest.approx(UNIT, rel=1e-6)
    assert result.dnl[100] == pytest.approx(1.0, abs=TOLERANCE)
    assert result.dnl[200] == pytest.approx(-1.0, abs=TOLERANCE)
    assert others(result.dnl, {100, 200}) < TOLERANCE
    assert result.dnl_max == pytest.approx(1.0, abs=TOLERANCE)
    assert result.dnl_code == 100
    assert result.inl[150] == pytest.approx(1.0, abs=TOLERANCE)
    assert result.inl[99] == pytest.approx(0.0, abs=TOLERANCE)
    assert result.inl[200] == pytest.approx(0.0, abs=TOLERANCE)


def test_backward_step():
    result = measure("backward_step.txt")
    assert result.dnl[60] == pytest.approx(-1.25, abs=TOLERANCE)
    assert result.dnl[180] == pytest.approx(1.25, abs=TOLERANCE)
    assert result.dnl_code in (60, 180)
    assert result.dnl_max == pytest.approx(1.25, abs=TOLERANCE)
    assert result.inl[100] == pytest.approx(-1.25, abs=TOLERANCE)
    assert 60 <= result.inl_code < 180
    assert result.inl_max == pytest.approx(1.25, abs=TOLERANCE)
    assert result.backward == 1


def test_swapped_bits_6_and_7():
    result = measure("swapped_6_7.txt")
    assert result.lsb == pytest.approx(UNIT, rel=1e-6)
    assert result.dnl[64] == pytest.approx(64, abs=TOLERANCE)
    assert result.dnl[128] == pytest.approx(-128, abs=TOLERANCE)
    assert result.dnl[192] == pytest.approx(64, abs=TOLERANCE)
    assert others(result.dnl, {64, 128, 192}) < TOLERANCE
    assert result.dnl_max == pytest.approx(128, abs=TOLERANCE)
    assert result.dnl_code == 128
    assert all(result.inl[code] == pytest.approx(64, abs=TOLERANCE) for code in range(64, 128))
    assert all(result.inl[code] == pytest.approx(-64, abs=TOLERANCE) for code in range(128, 192))
    assert result.inl_max == pytest.approx(64, abs=TOLERANCE)
    assert 64 <= result.inl_code < 192


# WORST VALUE IN BOTH ORDERS

def test_larger_error_first():
    result = measure("larger_first.txt")
    assert result.dnl[50] == pytest.approx(0.7, abs=TOLERANCE)
    assert result.dnl[51] == pytest.approx(-0.7, abs=TOLERANCE)
    assert result.dnl[200] == pytest.approx(-0.4, abs=TOLERANCE)
    assert result.dnl_max == pytest.approx(0.7, abs=TOLERANCE)
    assert result.dnl_code in (50, 51)
    assert result.inl_max == pytest.approx(0.7, abs=TOLERANCE)
    assert result.inl_code == 50


def test_larger_error_last():
    result = measure("larger_last.txt")
    assert result.dnl[200] == pytest.approx(-0.7, abs=TOLERANCE)
    assert result.dnl[201] == pytest.approx(0.7, abs=TOLERANCE)
    assert result.dnl_max == pytest.approx(0.7, abs=TOLERANCE)
    assert result.dnl_code in (200, 201)
    assert result.inl[200] == pytest.approx(-0.7, abs=TOLERANCE)
    assert result.inl_max == pytest.approx(0.7, abs=TOLERANCE)
    assert result.inl_code == 200


def test_in_memory_list():
    voltages = [0.0, 1.0, 2.5, 3.0, 4.0]
    result = linearity(voltages)
    assert result.lsb == pytest.approx(1.0)
    assert result.dnl == pytest.approx([0.0, 0.0, 0.5, -0.5, 0.0])
    assert result.inl == pytest.approx([0.0, 0.0, 0.5, 0.0, 0.0])


# BROKEN INPUTS

@pytest.mark.parametrize("name, message", [
    ("truncated.txt", "200 codes, expected 256"),
    ("cut_line.txt", "cut short"),
    ("garbled.txt", "cannot read"),
    ("repeated_code.txt", "repeated code"),
    ("skipped_code.txt", "missing code"),
    ("not_finite.txt", "nan"),
])
def test_broken_file_is_refused(name, message):
    with pytest.raises(LinearityError, match=message):
        read_codes(CASES / name, 8)


def test_wrong_bit_count_is_refused():
    with pytest.raises(LinearityError, match="expected 16"):
        read_codes(CASES / "clean_ramp.txt", 4)


def test_absent_file_is_refused(tmp_path):
    with pytest.raises(LinearityError):
        read_codes(tmp_path / "absent.txt", 8)


def test_flat_output_is_refused():
    with pytest.raises(LinearityError, match="LSB is zero"):
        linearity([0.3] * 16)


def test_infinite_value_is_refused():
    with pytest.raises(LinearityError, match="non-finite"):
        linearity([0.0, 1.0, float("inf"), 3.0])


# COMMAND LINE

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "mistrim.linearity", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


def test_command_prints_figures():
    result = run(str(CASES / "larger_last.txt"), "--bits", "8")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["dnl_max_lsb"] == pytest.approx(0.7, abs=1e-5)
    assert printed["inl_max_lsb"] == pytest.approx(0.7, abs=1e-5)
    assert printed["dnl_code"] in (200, 201)
    assert printed["backward_steps"] == 0


def test_command_fails_on_truncated_file():
    result = run(str(CASES / "truncated.txt"), "--bits", "8")
    assert result.returncode != 0
    assert "dnl_max_lsb" not in result.stdout
    assert "expected 256" in result.stderr


def test_committed_cases_match_generator():
    sys.path.insert(0, str(CASES.parent))
    import make_cases
    for name, content in make_cases.cases().items():
        assert (CASES / name).read_text() == content, name
