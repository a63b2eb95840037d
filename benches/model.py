import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mistrim.model_fit import LADDER, MIRROR, FitError, fit_vgref, read_table, read_values  # noqa: E402

DECKS = ROOT / "benches" / "model"
TARGET = 0.30              # V, the high range's calibration target
FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such (vector|file)|could not find|unknown (model|subckt)|"
                    r"source stepping failed",
                    re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


FOLDER = HEADER = NETLIST = None


# DECKS

def write_inputs(name, values):
    path = FOLDER / f"{name}_inputs.spice"
    lines = [f".param {key} = {value:.10g}" for key, value in values.items()]
    lines += [f".csparam {key} = {value:.10g}" for key, value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(name, text):
    deck = FOLDER / f"{name}.sp"
    deck.write_text(text)
    log = FOLDER / f"{name}.log"
    with log.open("w") as stream:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=FOLDER, stdout=stream,
                              stderr=subprocess.STDOUT).returncode
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines()
                if FAILED.search(line)]
    if code != 0 or failures:
        shown = "; ".join(failures[:5]) or "no message"
        raise BenchError(f"{name}: ngspice exited with {code} ({shown}), see {log}")


def block(name, inputs, **results):
    text = (DECKS / f"{name}.sp").read_text()
    paths = {"HEADER": HEADER, "NETLIST": NETLIST, "INPUTS": write_inputs(name, inputs)}
    paths.update({key.upper(): FOLDER / value for key, value in results.items()})
    for key, path in paths.items():
        text = text.replace(f"@{key}@", str(path))
    if "@" in text.replace("$#plots", ""):
        raise BenchError(f"{name}: a placeholder was left in the deck")
    for path in results.values():
        (FOLDER / path).unlink(missing_ok=True)
    simulate(name, text)
    for path in results.values():
        if not (FOLDER / path).is_file():
            raise BenchError(f"{name}: {path} was not written")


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

    # BLOCK RUNS
    # The mirror runs first with typical node voltages, and again at the ladder's own.
    guess = {"node_ina": 0.22, "node_vgl": 0.82, "node_vg": 0.12}
    block("mirror", guess, result="mirror.txt")
    mirror = read_values(FOLDER / "mirror.txt", MIRROR)

    block("vgref", {"vg_current": mirror["vg_current"], "bias_vg": mirror["bias_vg"]},
          result="vgref.txt")
    ground = fit_vgref(read_table(FOLDER / "vgref.txt", 2))

    # VG at the dump current of mid-scale, about half of I_L plus the fixed feeds
    dump = mirror["dump_current"] + mirror["vgl_current"] + mirror["il"] / 2
    node_vg = ground.level + ground.resistance * dump
    block("ladder", {"il": mirror["il"], "vgl_current": mirror["vgl_current"], "node_vg": node_vg},
          result="ladder.txt")
    ladder = read_values(FOLDER / "ladder.txt", LADDER)

    block("mirror", {"node_ina": ladder["node_ina"], "node_vgl": ladder["node_vgl"],
                     "node_vg": node_vg}, result="mirror.txt")
    mirror = read_values(FOLDER / "mirror.txt", MIRROR)

    block("buffer", {"node_vg": node_vg, "bias_a": mirror["bias_a"],
                     "bus_low": ladder["bus_code255"], "bus_high": ladder["bus_code0"]},
          result="buffer.txt", range="buffer_range.txt")
    block("comparator", {"target": TARGET, "span": 3e-3, "strobes": 60, "vddc": vdd},
          result="comparator.txt")

    # FIT
    params = FOLDER / "model_params.spice"
    fitted = subprocess.run([sys.executable, "-m", "mistrim.model_fit", "fit", str(FOLDER),
                             "--params", str(params)], cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(fitted.stdout)
    sys.stderr.write(fitted.stderr)
    if fitted.returncode != 0:
        raise BenchError("the fit failed")

    # MODEL OVER 256 CODES
    text = (DECKS / "model.sp").read_text()
    for key, value in {"HEADER": HEADER, "PARAMS": params, "TARGET": f"{TARGET:g}",
                       "RESULT": FOLDER / "model_codes.txt",
                       "DECISIONS": FOLDER / "model_decisions.txt"}.items():
        text = text.replace(f"@{key}@", str(value))
    simulate("model", text)

    # TRANSISTORS OVER 256 CODES
    (FOLDER / "transistor_codes.txt").unlink(missing_ok=True)
    simulate("transistor", transistor_deck())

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
    except (BenchError, FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
