import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from mistrim.linearity import LinearityError, linearity, read_codes

BITS = 8


class FitError(ValueError):
    pass


# READING

def _lines(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from error
    if not text.strip():
        raise FitError(f"{path}: empty")
    if not text.endswith("\n"):
        raise FitError(f"{path}: last line is cut short (no newline at end of file)")
    for number, line in enumerate(text.split("\n"), start=1):
        content = line.split("#", 1)[0].strip()
        if content:
            yield number, content


def _number(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{path}:{number}: cannot read {text!r}") from None
    if not math.isfinite(value):
        raise FitError(f"{path}:{number}: {text} is not a finite number")
    return value


def read_values(path, names):
    """Return {name: value} from `name = value` lines; every name must be there, once."""
    values = {}
    for number, content in _lines(path):
        name, equals, text = content.partition("=")
        name = name.strip()
        if not equals or not name or not text.strip():
            raise FitError(f"{path}:{number}: expected 'name = value', got {content!r}")
        if name not in names:
            raise FitError(f"{path}:{number}: unknown name {name!r}")
        if name in values:
            raise FitError(f"{path}:{number}: {name} given twice")
        values[name] = _number(path, number, text.strip())
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    return values


def read_table(path, columns, rows=None):
    table = []
    for number, content in _lines(path):
        fields = content.split()
        if len(fields) != columns:
            raise FitError(f"{path}:{number}: expected {columns} numbers, got {content!r}")
        table.append(tuple(_number(path, number, field) for field in fields))
    if rows is not None and len(table) != rows:
        raise FitError(f"{path}: {len(table)} rows, expected {rows}")
    return table


# LEAST SQUARES

def _line(xs, ys):
    """Slope, intercept and largest residual of a straight line through the points."""
    count = len(xs)
    if count < 2:
        raise FitError("a line needs two points")
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise FitError("all points share one abscissa")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    intercept = mean_y - slope * mean_x
    residual = max(abs(y - intercept - slope * x) for x, y in zip(xs, ys))
    return slope, intercept, residual


def _plane(xs, zs, ys):
    """a, b of y = a x + b z through the points, with no constant term."""
    sxx = sum(x * x for x in xs)
    szz = sum(z * z for z in zs)
    sxz = sum(x * z for x, z in zip(xs, zs))
    sxy = sum(x * y for x, y in zip(xs, ys))
    szy = sum(z * y for z, y in zip(zs, ys))
    determinant = sxx * szz - sxz * sxz
    if determinant <= 1e-12 * sxx * szz:
        raise FitError("the bus voltage cannot be split into its current and output terms")
    return (sxy * szz - szy * sxz) / determinant, (szy * sxx - sxy * sxz) / determinant


# LADDER

MIRROR = ("il", "vgl_current", "vg_current", "dump_current", "bias_a", "bias_vg")
LADDER = (("il_drive", "bus_code0", "dump_code0", "node_ina", "node_vg", "node_vgl", "node_vsw")
          + tuple(f"contribution{bit}" for bit in range(BITS)) + ("bus_code255", "dump_code255"))


@dataclass
class TrimLaw:
    base: float            # fixed share of I_T, in the units where the fixed share is 48
    weights: list          # weights[k]: trim bit k's share in the same units
    residual: float        # largest misfit over the trim codes, relative to I_L


TRIM_BITS = 5
TRIM_BASE = 48.0


def fit_trim(table):
    """Rows: trim code, I_L. I_L = a0 + sum a_k t_k over the trim bits t_k, by least squares."""
    codes = [row[0] for row in table]
    if sorted(codes) != list(range(1 << TRIM_BITS)):
        raise FitError(f"trim codes {codes}, expected each of 0 to {(1 << TRIM_BITS) - 1} once")
    currents = [row[1] for row in table]
    if min(currents) <= 0:
        raise FitError("a trim code with no current into the ladder")
    unknowns = TRIM_BITS + 1
    rows = [[1.0] + [float(int(code) >> bit & 1) for bit in range(TRIM_BITS)] for code in codes]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(unknowns)] for i in range(unknowns)]
    right = [sum(row[i] * current for row, current in zip(rows, currents)) for i in range(unknowns)]
    solution = _solve(normal, right)
    residual = max(abs(sum(a * x for a, x in zip(solution, row)) - current) / current
                   for row, current in zip(rows, currents))
    unit = solution[0] / TRIM_BASE
    if unit <= 0:
        raise FitError("the trim law has no positive fixed share")
    return TrimLaw(TRIM_BASE, [value / unit for value in solution[1:]], residual)


def _solve(matrix, right):
    """Gaussian elimination with partial pivoting."""
    size = len(right)
    rows = [list(row) + [value] for row, value in zip(matrix, right)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) < 1e-30:
            raise FitError("the trim codes do not separate the trim bits")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(column + 1, size):
            factor = rows[index][column] / rows[column][column]
            rows[index] = [a - factor * b for a, b in zip(rows[index], rows[column])]
    solution = [0.0] * size
    for index in range(size - 1, -1, -1):
        known = sum(rows[index][k] * solution[k] for k in range(index + 1, size))
        solution[index] = (rows[index][size] - known) / rows[index][index]
    return solution


@dataclass
class Ladder:
    il: float
    weights: list          # weights[k]: bit k's bus current less its twin's, over il
    offset: float          # bus current that no code steers away (A)
    total: float           # bus and dump current together (A)
    weight_error_max: float    # LSB of the bus current's own end points
    superposition_error: float  # A, predicted less measured bus current at code 255
    conductance: float     # S, unit conductance of a linear ladder with the same input voltage


def fit_ladder(ladder, il):
    """Weights from the ladder's run at its own drive; il is the mirror's I_L for the model."""
    contributions = [ladder[f"contribution{bit}"] for bit in range(BITS)]
    if il <= 0 or ladder["il_drive"] <= 0:
        raise FitError("I_L is not a current into the ladder")
    if any(value <= 0 for value in contributions):
        raise FitError("a bit that moves no current off the bus")
    drop = ladder["node_ina"] - ladder["node_vg"]
    if drop <= 0:
        raise FitError("N0 does not sit above VG")
    lsb = sum(contributions) / (2 ** BITS - 1)
    weight_error_max = max(abs(value / lsb - 2 ** bit) for bit, value in enumerate(contributions))
    offset = ladder["bus_code0"] - sum(contributions)
    return Ladder(
        il=il,
        weights=[value / ladder["il_drive"] for value in contributions],
        offset=offset,
        total=ladder["bus_code0"] + ladder["dump_code0"],
        weight_error_max=weight_error_max,
        superposition_error=offset - ladder["bus_code255"],
        conductance=ladder["il_drive"] / drop,
    )


# VIRTUAL GROUND

@dataclass
class VirtualGround:
    level: float           # V at no dump current
    resistance: float      # Ohm, rise of VG with the dump current
    residual: float        # V


def fit_vgref(table):
    if len(table) < 3:
        raise FitError(f"{len(table)} dump currents, expected at least 3")
    currents = [row[0] for row in table]
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise FitError("dump currents do not rise")
    slope, intercept, residual = _line(currents, [row[1] for row in table])
    return VirtualGround(intercept, slope, residual)


# BUFFER

@dataclass
class Buffer:
    rf: float
    rg: float
    gain: float
    offset: float          # V at the non-inverting input
    out_min: float
    out_max: float
    bandwidth: float       # Hz
    fit_error: float       # V, worst of the model's transfer against the sweep
    rf_low: float = math.nan   # network of the low range, from its own sweep
    rg_low: float = math.nan

    def output(self, vg, current):
        noise_gain = 1 + self.rf / self.rg
        return (noise_gain * (vg + self.offset) - self.rf * current) / (1 + noise_gain / self.gain)


def fit_buffer(table, limits, vg):
    """Sweep rows: bus current, output, bus less VG."""
    if len(table) < 5:
        raise FitError(f"{len(table)} sweep points, expected at least 5")
    currents = [row[0] for row in table]
    outputs = [row[1] for row in table]
    errors = [row[2] for row in table]
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise FitError("bus currents do not rise")
    if any(later >= earlier for earlier, later in zip(outputs, outputs[1:])):
        raise FitError("the output does not fall as the bus current rises")

    # The bus node splits its current between R_f and R_g: V_bus = (R_f || R_g) I + beta V_out.
    parallel, beta = _plane(currents, outputs, [vg + error for error in errors])
    if parallel <= 0 or not 0 < beta < 1:
        raise FitError(f"feedback network of {parallel:.4g} Ohm and beta {beta:.4g} is not physical")
    rf = parallel / beta
    rg = parallel / (1 - beta)

    # V_bus - VG = offset - V_out/A
    slope, offset, _ = _line(outputs, errors)
    if slope >= 0:
        raise FitError("the bus error does not fall as the output rises, so the gain is not positive")
    buffer = Buffer(rf, rg, -1 / slope, offset, limits["out_min"], limits["out_max"],
                    limits["bandwidth"], 0.0)
    if not buffer.out_min < min(outputs) < max(outputs) < buffer.out_max:
        raise FitError("the output range does not hold the swept transfer")
    if buffer.bandwidth <= 0:
        raise FitError("bandwidth is not positive")
    buffer.fit_error = max(abs(buffer.output(vg, current) - output)
                           for current, output in zip(currents, outputs))
    return buffer


# COMPARATOR

@dataclass
class Comparator:
    offset: float          # V
    hysteresis: float      # V
    step: float            # V, ramp step between strobes


def _threshold(rows, before, after):
    """Midpoint of the first step where the decision goes from `before` to `after`, once."""
    decisions = [row[1] for row in rows]
    if decisions[0] != before:
        raise FitError(f"the ramp starts with decision {decisions[0]:g}, not {before:g}")
    flips = [index for index in range(1, len(rows)) if decisions[index] != decisions[index - 1]]
    if not flips:
        raise FitError(f"the decision never turns {after:g} on the ramp")
    if len(flips) > 1:
        raise FitError(f"the decision turns {len(flips)} times on one ramp")
    index = flips[0]
    return (rows[index - 1][0] + rows[index][0]) / 2


def fit_comparator(table):
    """Strobe rows: VIN - VTGT, decision (1 for VIN high). First half rising, second falling."""
    if len(table) < 8 or len(table) % 2:
        raise FitError(f"{len(table)} strobes, expected an even number of at least 8")
    if any(row[1] not in (0.0, 1.0) for row in table):
        raise FitError("a decision that is neither 0 nor 1")
    half = len(table) // 2
    rising, falling = table[:half], table[half:]
    steps = [later[0] - earlier[0] for earlier, later in zip(rising, rising[1:])]
    steps += [earlier[0] - later[0] for earlier, later in zip(falling, falling[1:])]
    if min(steps) <= 0:
        raise FitError("the input ramps are not monotonic")
    up = _threshold(rising, 0.0, 1.0)
    down = _threshold(falling, 1.0, 0.0)
    return Comparator((up + down) / 2, up - down, max(steps))


# PARAMETERS

def parameters(ladder, ground, buffer, comparator, mirror, trim):
    values = {"ladder_il": ladder.il, "ladder_total": ladder.total, "ladder_offset": ladder.offset,
              "ladder_conductance": ladder.conductance}
    values.update({f"ladder_weight{bit}": weight for bit, weight in enumerate(ladder.weights)})
    values.update({
        "vg_level": ground.level,
        "vg_resistance": ground.resistance,
        "mirror_dump": mirror["dump_current"],
        "mirror_trim_base": trim.base,
        **{f"mirror_trim_weight{bit}": weight for bit, weight in enumerate(trim.weights)},
        "buffer_rf": buffer.rf,
        "buffer_rg": buffer.rg,
        "buffer_rf_low": buffer.rf_low,
        "buffer_rg_low": buffer.rg_low,
        "buffer_gain": buffer.gain,
        "buffer_offset": buffer.offset,
        "buffer_bandwidth": buffer.bandwidth,
        "buffer_out_min": buffer.out_min,
        "buffer_out_max": buffer.out_max,
        "comparator_offset": comparator.offset,
        "comparator_hysteresis": max(comparator.hysteresis, 0.0),
    })
    return values


def write_parameters(path, values):
    lines = ["* generated by mistrim.model_fit from the block runs beside it"]
    lines += [f".param {name} = {value:.10g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def fit(runs):
    runs = Path(runs)
    mirror = read_values(runs / "mirror.txt", MIRROR)
    ladder = fit_ladder(read_values(runs / "ladder.txt", LADDER), mirror["il"])
    ground = fit_vgref(read_table(runs / "vgref.txt", 2))
    limits = read_values(runs / "buffer_range.txt", ("vg", "out_max", "out_min", "bandwidth"))
    buffer = fit_buffer(read_table(runs / "buffer.txt", 3), limits, limits["vg"])
    limits = read_values(runs / "buffer_low_range.txt", ("vg", "out_max", "out_min", "bandwidth"))
    low = fit_buffer(read_table(runs / "buffer_low.txt", 3), limits, limits["vg"])
    buffer.rf_low, buffer.rg_low = low.rf, low.rg
    comparator = fit_comparator(read_table(runs / "comparator.txt", 2))
    trim = fit_trim(read_table(runs / "mirror_trims.txt", 2, 1 << TRIM_BITS))
    return mirror, ladder, ground, buffer, comparator, trim


def figures(ladder, ground, buffer, comparator, trim):
    return {
        "il_ua": ladder.il * 1e6,
        "unit_conductance_us": ladder.conductance * 1e6,
        **{f"trim_weight{bit}": weight for bit, weight in enumerate(trim.weights)},
        "trim_fit_error_ppm": trim.residual * 1e6,
        "vg_v": ground.level,
        "vg_resistance_ohm": ground.resistance,
        "ladder_offset_na": ladder.offset * 1e9,
        "ladder_superposition_na": abs(ladder.superposition_error) * 1e9,
        "weight_error_max_lsb": ladder.weight_error_max,
        "buffer_rf_kohm": buffer.rf * 1e-3,
        "buffer_rg_kohm": buffer.rg * 1e-3,
        "buffer_rf_low_kohm": buffer.rf_low * 1e-3,
        "buffer_rg_low_kohm": buffer.rg_low * 1e-3,
        "buffer_gain_db": 20 * math.log10(buffer.gain),
        "buffer_offset_mv": buffer.offset * 1e3,
        "buffer_fit_error_mv": buffer.fit_error * 1e3,
        "buffer_bandwidth_mhz": buffer.bandwidth * 1e-6,
        "out_min_v": buffer.out_min,
        "out_max_v": buffer.out_max,
        "comp_offset_mv": comparator.offset * 1e3,
        "comp_hysteresis_mv": comparator.hysteresis * 1e3,
        "comp_step_mv": comparator.step * 1e3,
    }


# COMPARISON

@dataclass
class Agreement:
    error: float           # LSB of the transistor transfer
    code: int
    lsb: float


def agreement(model, transistor):
    if len(model) != len(transistor):
        raise FitError(f"{len(model)} model codes against {len(transistor)} transistor codes")
    lsb = linearity(transistor).lsb
    if lsb <= 0:
        raise FitError("the transistor transfer does not rise from code 0 to the top code")
    differences = [abs(m - t) / lsb for m, t in zip(model, transistor)]
    worst = max(range(len(differences)), key=lambda code: (differences[code], -code))
    return Agreement(differences[worst], worst, lsb)


def decision_errors(voltages, decisions, target, comparator, margin):
    """Codes whose model decision disagrees with their level outside the comparator's loop."""
    if len(decisions) != len(voltages):
        raise FitError(f"{len(decisions)} decisions for {len(voltages)} codes")
    band = abs(comparator.hysteresis) / 2 + margin
    wrong = 0
    for voltage, decision in zip(voltages, decisions):
        difference = voltage - target - comparator.offset
        if abs(difference) > band and (difference > 0) != (decision > 0.5):
            wrong += 1
    return wrong


# COMMAND LINE

def _print(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mistrim.model_fit")
    commands = parser.add_subparsers(dest="command", required=True)
    fitting = commands.add_parser("fit", help="fit the model to the block runs in a folder")
    fitting.add_argument("runs", help="folder with the block runs' result files")
    fitting.add_argument("--params", required=True, help=".param file for the model deck")
    comparing = commands.add_parser("compare", help="model against transistor transfer")
    comparing.add_argument("model", help="model's `code voltage` file")
    comparing.add_argument("transistor", help="transistor's `code voltage` file")
    comparing.add_argument("--runs", required=True, help="folder of the fit, for the comparator")
    comparing.add_argument("--decisions", required=True, help="model's `code decision` file")
    comparing.add_argument("--target", type=float, required=True, help="comparator target (V)")
    options = parser.parse_args(argv)

    try:
        if options.command == "fit":
            mirror, ladder, ground, buffer, comparator, trim = fit(options.runs)
            write_parameters(options.params, parameters(ladder, ground, buffer, comparator, mirror, trim))
            _print(figures(ladder, ground, buffer, comparator, trim))
        else:
            model = read_codes(options.model, BITS)
            transistor = read_codes(options.transistor, BITS)
            result = agreement(model, transistor)
            comparator = fit_comparator(read_table(Path(options.runs) / "comparator.txt", 2))
            decisions = [row[1] for row in read_table(options.decisions, 2, 1 << BITS)]
            wrong = decision_errors(model, decisions, options.target, comparator, 1e-3)
            _print({
                "error_lsb": result.error,
                "error_code": result.code,
                "transistor_lsb_mv": result.lsb * 1e3,
                "model_code0_v": model[0],
                "model_code255_v": model[-1],
                "transistor_code0_v": transistor[0],
                "transistor_code255_v": transistor[-1],
                "model_dnl_max_lsb": linearity(model).dnl_max,
                "transistor_dnl_max_lsb": linearity(transistor).dnl_max,
                "model_decision_errors": wrong,
            })
    except (FitError, LinearityError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
