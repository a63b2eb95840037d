import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mistrim.model_runs import RunError, simulate  # noqa: E402

# The specification's temperature range is -20 to 85 C; the steps run at the end that the
# calibration did not.
TEMPERATURES = (-20.0, 85.0)

# The second run must give the first run's settled codes 0 and 255 at the calibration
# temperature. At slow, seed 1, the same draw agreed within 0.1 mV and the draw of seed 2 moved
# them by 0.5 and 2.3 mV.
SAME_CIRCUIT_V = 0.25e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def rooted(text):
    """The text with $ROOT set to the project's root, and each of the project's include files
    read in place with its own $ROOT set, as signoff does for a deck."""
    def read(match):
        return rooted((ROOT / match[1]).read_text())
    text = re.sub(r"^\.include \$ROOT/(\S+)\s*$", read, text, flags=re.MULTILINE)
    return re.sub(r"\$ROOT\b", str(ROOT), text)


def deck(header, netlist, body, params=None):
    """A deck from the corner's header, the cell netlist and a bench deck without its title."""
    lines = body.split("\n")
    text = rooted("\n".join(lines[1:]))
    extra = "".join(f".param {key} = {value}\n" for key, value in (params or {}).items())
    return f"* {lines[0]}\n{Path(header).read_text()}\n.include {netlist}\n{extra}{text}"


def figures(log, names):
    text = log.read_text(errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{log.name}: {name} printed {len(found)} times")
        values[name] = float(found[0])
    return values


def temperatures(log):
    return [float(t) for t in re.findall(rf"Doing analysis at TEMP = ({NUMBER})",
                                         log.read_text(errors="replace"))]


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    cold = float(environment("SIGNOFF_TEMP"))
    if cold not in TEMPERATURES:
        raise BenchError(f"the calibration runs at an end of the temperature range, not {cold} C")
    moved = TEMPERATURES[1] if cold == TEMPERATURES[0] else TEMPERATURES[0]

    # SEARCH AND STEPS AT THE CALIBRATION TEMPERATURE
    # ngspice runs d_cosim in one transient only, so the search and the steps after the
    # temperature has moved are two runs of one netlist and seed. The second run checks that it
    # holds the first run's circuit and mismatch draw before it moves the temperature.
    simulate(folder, "search", deck(header, netlist, (ROOT / "benches/cal_step.sp").read_text()))
    search = figures(folder / "search.log", ("trim_high", "error_high_mv", "code0_v",
                                               "code255_v", "settle_lsb"))
    trim = search["trim_high"]
    if trim != round(trim) or not 0 <= trim <= 31:
        raise BenchError(f"the search left trim {trim}")

    # TRIM HELD, STEPS AT THE OTHER END
    steps = (ROOT / "benches/held_trim_steps.sp").read_text()
    simulate(folder, "held", deck(header, netlist, steps, {"trim_hold": int(trim), "moved": moved}))
    log = folder / "held.log"
    held = figures(log, ("cal_code0_v", "cal_code255_v", "moved_code0_v", "moved_code255_v",
                         "moved_headroom_mv", "moved_lsb_mv", "settle_up1_lsb", "settle_down_lsb",
                         "settle_up2_lsb", "hold_drift_lsb", "settle_lsb"))
    ran = temperatures(log)
    if ran != [cold, cold, moved]:
        raise BenchError(f"held.log ran its analyses at {ran} C, not at {cold}, {cold} and {moved}")
    for code in ("0", "255"):
        offset = abs(held[f"cal_code{code}_v"] - search[f"code{code}_v"])
        if offset > SAME_CIRCUIT_V:
            raise BenchError(f"code {code} at {cold} C with the trim held is {offset * 1e3:.3f} mV "
                             "off the search run's, so the second run is not the same circuit")

    print(f"trim_high = {int(trim)}")
    print(f"calibration_error_mv = {search['error_high_mv']:.6g}")
    print(f"calibration_code255_v = {search['code255_v']:.6g}")
    print(f"calibration_settle_lsb = {search['settle_lsb']:.6g}")
    print(f"step_temp = {moved:g}")
    for name in ("moved_code0_v", "moved_code255_v", "moved_headroom_mv", "moved_lsb_mv",
                 "settle_up1_lsb", "settle_down_lsb", "settle_up2_lsb", "hold_drift_lsb",
                 "settle_lsb"):
        print(f"{name} = {held[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RunError) as error:
        print(f"error: {error}")
        sys.exit(1)
