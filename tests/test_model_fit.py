import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from mistrim.model_fit import (LADDER, MIRROR, Comparator, FitError, agreement, decision_errors,
                               fit, fit_comparator, fit_ladder, fit_trim, read_table, read_values)

CASES = Path(__file__).resolve().parent / "cases" / "model"
GOOD = CASES / "good"
VARIANTS = CASES / "variants"
ROOT = CASES.parent.parent.parent
IL = 28e-6


def ladder_case(name):
    return fit_ladder(read_values(VARIANTS / name, LADDER), IL)


# KNOWN ANSWERS

def test_ladder_weights_and_offset():
    ladder = fit_ladder(read_values(GOOD / "ladder.txt", LADDER), IL)
    assert ladder.il == IL
    assert ladder.weights[6] == pytest.approx(64.5 / 256, rel=1e-9)
    assert ladder.weights[2] == pytest.approx(3.7 / 256, rel=1e-9)
    assert ladder.weights[7] == pytest.approx(128 / 256, rel=1e-9)
    assert ladder.offset == pytest.approx(40e-9, rel=1e-6)
    assert ladder.superposition_error == pytest.approx(0, abs=1e-15)
    assert ladder.conductance == pytest.approx(IL / 0.10, rel=1e-9)
    scale = 255 / 255.2
    assert ladder.weight_error_max == pytest.approx(64.5 * scale - 64, rel=1e-9)


def test_ladder_weights_follow_the_mirror_current():
    ladder = fit_ladder(read_values(GOOD / "ladder.txt", LADDER), 2 * IL)
    assert ladder.il == 2 * IL
    assert ladder.weights[7] == pytest.approx(0.5, rel=1e-9)


def test_trim_law():
    trim = fit_trim(read_table(GOOD / "mirror_trims.txt", 2, 32))
    assert trim.base == 48
    assert trim.weights == pytest.approx([0.9, 2.0, 4.0, 8.2, 15.8], rel=1e-9)
    assert trim.residual < 1e-8


def test_whole_fit():
    mirror, ladder, ground, buffer, comparator, trim = fit(GOOD)
    assert trim.weights[3] == pytest.approx(8.2, rel=1e-9)
    assert mirror["il"] == IL
    assert ground.level == pytest.approx(0.110, abs=1e-9)
    assert ground.resistance == pytest.approx(4.0, rel=1e-6)
    assert buffer.rf == pytest.approx(26.8e3, rel=1e-6)
    assert buffer.rg == pytest.approx(3.87e3, rel=1e-6)
    assert buffer.rf_low == pytest.approx(8.1e3, rel=1e-6)
    assert buffer.rg_low == pytest.approx(1.94e3, rel=1e-6)
    assert buffer.gain == pytest.approx(1e5, rel=1e-3)
    assert buffer.offset == pytest.approx(20e-6, abs=1e-9)
    assert buffer.fit_error < 1e-7
    assert buffer.bandwidth == 1.18e6
    assert (buffer.out_min, buffer.out_max) == (0.0316, 1.168)
    assert comparator.offset == pytest.approx(1.0e-3, abs=1e-9)
    assert comparator.hysteresis == pytest.approx(0.5e-3, abs=1e-9)
    assert comparator.step == pytest.approx(0.1e-3, rel=1e-6)


def test_swapped_comparator_thresholds():
    comparator = fit_comparator(read_table(VARIANTS / "comparator_swapped.txt", 2))
    assert comparator.offset == pytest.approx(1.0e-3, abs=1e-9)
    assert comparator.hysteresis == pytest.approx(-0.5e-3, abs=1e-9)


# WORST VALUE IN BOTH ORDERS

def test_weight_error_larger_on_the_lower_bit():
    ladder = ladder_case("ladder_light_first.txt")
    scale = 255 / 254.7
    assert ladder.weight_error_max == pytest.approx(abs(1.3 * scale - 2), rel=1e-9)


def test_weight_error_larger_on_the_upper_bit():
    ladder = ladder_case("ladder_light_last.txt")
    scale = 255 / 254.7
    assert ladder.weight_error_max == pytest.approx(abs(31.3 * scale - 32), rel=1e-9)


def ramp(errors):
    return [0.15 + 0.8 / 255 * code + errors.get(code, 0.0) for code in range(256)]


@pytest.mark.parametrize("first, second, code", [(1.0e-3, -0.5e-3, 40), (0.5e-3, -1.0e-3, 200)])
def test_agreement_picks_the_larger_difference(first, second, code):
    transistor = ramp({})
    model = ramp({40: first, 200: second})
    result = agreement(model, transistor)
    assert result.lsb == pytest.approx(0.8 / 255, rel=1e-9)
    assert result.code == code
    assert result.error == pytest.approx(1.0e-3 / (0.8 / 255), rel=1e-6)


def test_decisions_checked_outside_the_loop():
    comparator = Comparator(offset=1e-3, hysteresis=0.5e-3, step=0.1e-3)
    levels = [0.290, 0.2995, 0.301, 0.3015, 0.310]
    assert decision_errors(levels, [0, 0, 1, 1, 1], 0.30, comparator, 1e-3) == 0
    assert decision_errors(levels, [0, 0, 0, 0, 1], 0.30, comparator, 1e-3) == 0
    assert decision_errors(levels, [1, 0, 1, 1, 0], 0.30, comparator, 1e-3) == 2


# VARIANTS INPUTS

@pytest.mark.parametrize("reader, name, message", [
    (lambda path: read_values(path, LADDER), "ladder_missing.txt", "missing contribution3"),
    (lambda path: read_values(path, LADDER), "ladder_twice.txt", "given twice"),
    (lambda path: read_values(path, LADDER), "ladder_cut.txt", "cut short"),
    (lambda path: read_values(path, MIRROR), "mirror_nan.txt", "not a finite number"),
    (lambda path: read_table(path, 3), "buffer_garbled.txt", "expected 3 numbers"),
    (lambda path: fit_comparator(read_table(path, 2)), "comparator_chatter.txt", "turns 3 times"),
    (lambda path: fit_comparator(read_table(path, 2)), "comparator_never.txt", "never turns"),
    (lambda path: fit_trim(read_table(path, 2)), "trims_missing.txt", "expected each of 0 to 31 once"),
    (lambda path: fit_trim(read_table(path, 2)), "trims_repeated.txt", "expected each of 0 to 31 once"),
    (lambda path: fit_trim(read_table(path, 2)), "trims_dead.txt", "no current"),
])
def test_broken_input_is_refused(reader, name, message):
    with pytest.raises(FitError, match=message):
        reader(VARIANTS / name)


@pytest.mark.parametrize("replacement, target, message", [
    ("buffer_truncated.txt", "buffer.txt", "3 sweep points"),
    ("buffer_rising.txt", "buffer.txt", "does not fall"),
])
def test_broken_sweep_fails_the_fit(tmp_path, replacement, target, message):
    shutil.copytree(GOOD, tmp_path, dirs_exist_ok=True)
    shutil.copy(VARIANTS / replacement, tmp_path / target)
    with pytest.raises(FitError, match=message):
        fit(tmp_path)


def test_absent_file_is_refused(tmp_path):
    shutil.copytree(GOOD, tmp_path, dirs_exist_ok=True)
    (tmp_path / "vgref.txt").unlink()
    with pytest.raises(FitError, match="vgref.txt"):
        fit(tmp_path)


# COMMAND LINE

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "mistrim.model_fit", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_writes_parameters(tmp_path):
    params = tmp_path / "params.spice"
    result = run("fit", str(GOOD), "--params", str(params))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["buffer_gain_db"]) == pytest.approx(100, abs=0.01)
    assert float(printed["comp_offset_mv"]) == pytest.approx(1.0, abs=1e-6)
    lines = params.read_text().splitlines()
    assert lines[0].startswith("* generated by mistrim.model_fit")
    written = dict(line.split()[1::2] for line in lines[1:])
    assert float(written["ladder_offset"]) == pytest.approx(40e-9, rel=1e-6)
    assert float(written["buffer_offset"]) == pytest.approx(20e-6, rel=1e-4)
    assert float(written["mirror_trim_weight0"]) == pytest.approx(0.9, rel=1e-6)
    assert float(written["mirror_trim_weight4"]) == pytest.approx(15.8, rel=1e-6)


def test_command_fails_on_a_cut_file(tmp_path):
    shutil.copytree(GOOD, tmp_path / "runs")
    shutil.copy(VARIANTS / "ladder_cut.txt", tmp_path / "runs" / "ladder.txt")
    params = tmp_path / "params.spice"
    result = run("fit", str(tmp_path / "runs"), "--params", str(params))
    assert result.returncode != 0
    assert "cut short" in result.stderr
    assert not params.exists()
    assert "buffer_gain_db" not in result.stdout


def test_committed_cases_match_generator():
    sys.path.insert(0, str(CASES.parent.parent))
    import make_model_cases
    generated = make_model_cases.cases()
    for name, content in generated.items():
        assert (CASES / name).read_text() == content, name
    committed = {str(path.relative_to(CASES)) for path in CASES.rglob("*.txt")}
    assert committed == set(generated)
