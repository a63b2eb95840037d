import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mistrim.model_fit import FitError  # noqa: E402
from mistrim.model_runs import DECKS, BlockRuns, RunError, simulate  # noqa: E402

TARGET = 0.30              # V, the high range's calibration target


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


FOLDER = HEADER = NETLIST = None


def transistor_deck():
    """The dnl bench's staircase, with this run's header and cells and a converged start."""
    lines = (ROOT / "benches" / "dnl.sp").read_text().split("\n")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    edits = [
        ("\nset codes_file = dnl_codes.txt\n", "\nset codes_file = transistor_codes.txt\n"),
        ("\nop\n", "\nset plot_count = $#plots\nop\nif $#plots eq $plot_count\n"
                   "  echo \"error: no operating point at code 0\"\n  quit 1\nend\n"),
    ]
    for old, new in edits:
        if body.count(old) != 1:
            raise BenchError(f"the dnl bench no longer has exactly one {old.strip()!r}")
        body = body.replace(old, new)
    return f"{lines[0]}\n.include {HEADER}\n.include {NETLIST}\n{body}"


# RUN

def run():
    global FOLDER, HEADER, NETLIST
    FOLDER = Path(environment("SIGNOFF_DIR"))
    HEADER = Path(environment("SIGNOFF_HEADER"))
    NETLIST = Path(environment("SIGNOFF_NETLIST"))
    vdd = float(environment("SIGNOFF_VDD"))

    # BLOCK RUNS AND FIT
    params, values = BlockRuns(FOLDER, HEADER, NETLIST).fit(TARGET, vdd)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")

    # MODEL OVER 256 CODES
    text = (DECKS / "model.sp").read_text()
    for key, value in {"HEADER": HEADER, "PARAMS": params, "TARGET": f"{TARGET:g}",
                       "RESULT": FOLDER / "model_codes.txt",
                       "DECISIONS": FOLDER / "model_decisions.txt"}.items():
        text = text.replace(f"@{key}@", str(value))
    simulate(FOLDER, "model", text)

    # TRANSISTORS OVER 256 CODES
    (FOLDER / "transistor_codes.txt").unlink(missing_ok=True)
    simulate(FOLDER, "transistor", transistor_deck())

    # COMPARISON
    compared = subprocess.run([sys.executable, "-m", "mistrim.model_fit", "compare",
                               str(FOLDER / "model_codes.txt"),
                               str(FOLDER / "transistor_codes.txt"), "--runs", str(FOLDER),
                               "--decisions", str(FOLDER / "model_decisions.txt"),
                               "--target", f"{TARGET:g}"],
                              cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(compared.stdout)
    sys.stderr.write(compared.stderr)
    if compared.returncode != 0:
        raise BenchError("the comparison failed")


if __name__ == "__main__":
    try:
        run()
    except (BenchError, RunError, FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
