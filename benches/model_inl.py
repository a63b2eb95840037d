import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mistrim.linearity import LinearityError  # noqa: E402
from mistrim.model_draws import (DrawError, draw_models, mismatch_header, relative_spread,  # noqa: E402
                                 spread, thresholds, worst_linearity)
from mistrim.model_fit import LADDER, MIRROR, FitError, read_values  # noqa: E402
from mistrim.model_runs import BlockRuns, RunError, simulate  # noqa: E402

TARGET = 0.30              # V, the high range's calibration target
DRAWS = 200
SEED = 1                   # mismatch seed of the block runs and of the model draws
UNITS = 100                # ladder units in the unit run
BUFFERS = 20               # buffers with their networks in the buffer run
COMPARATORS = 10           # comparators in the comparator run
STROBES = 16               # comparator ramp from -4 to +4 mV in 0.5 mV steps
SPAN = 4e-3


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def unit_size():
    """Width and length of the ladder's unit, from the schematic."""
    text = (ROOT / "cells" / "ladder.spice").read_text()
    match = re.search(r"^\.param\s+wu\s*=\s*(\S+)\s+lu\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise BenchError("cells/ladder.spice has no '.param wu=... lu=...' line")
    return match[1], match[2]


def read_columns(path, count, rows):
    """Rows of `index value value ...`, count values each, indices 0 to rows - 1 in order."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    table = []
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            index, values = int(float(fields[0])), [float(field) for field in fields[1:]]
        except (ValueError, IndexError):
            raise BenchError(f"{path.name}:{number}: cannot read {line[:60]!r}") from None
        if index != len(table) or len(values) != count:
            raise BenchError(f"{path.name}:{number}: expected row {len(table)} with {count} values")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path.name}:{number}: a value is not finite")
        table.append(values)
    if len(table) != rows:
        raise BenchError(f"{path.name}: {len(table)} rows, expected {rows}")
    return table


def echo_row(result, index, nodes):
    values = " ".join(f"$&{node}" for node in nodes)
    return f'echo "{index} {values}" >> {result}'


# MISMATCH BLOCK RUNS

def units_deck(header, ladder, result):
    width, length = unit_size()
    drop = (ladder["node_ina"] - ladder["node_vg"]) / 2
    lines = [f"MISTRIM model INL: {UNITS} ladder units with mismatch, at half of V(N0) - VG",
             f".include {header}", ".option reltol=1e-6",
             f"vgate gate 0 {ladder['node_vgl']:.6g}", f"vsource source 0 {ladder['node_vg']:.6g}"]
    for unit in range(UNITS):
        lines.append(f"vdrain{unit} drain{unit} 0 {ladder['node_vg'] + drop:.6g}")
        lines.append(f"xunit{unit} drain{unit} gate source 0 sg13_lv_nmos w={width} l={length}")
    lets = [f"let current{unit} = -i(vdrain{unit})" for unit in range(UNITS)]
    lines += [".control", "set num_threads=1", "set plot_count = $#plots", "op",
              "if $#plots eq $plot_count", '  echo "error: no operating point"', "  quit 1", "end",
              *lets, f"echo \"\" > {result}",
              echo_row(result, 0, [f"current{unit}" for unit in range(UNITS)]), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def buffers_deck(header, netlist, ladder, mirror, result):
    middle = (ladder["bus_code0"] + ladder["bus_code255"]) / 2
    lines = [f"MISTRIM model INL: {BUFFERS} buffers A with their networks and mismatch, at mid-scale",
             f".include {header}", f".include {netlist}", ".option reltol=1e-6 vntol=1e-9",
             "vsupply vdd 0 {vdd}", f"vvg vg 0 {ladder['node_vg']:.6g}", "vrange range 0 0"]
    for index in range(BUFFERS):
        lines += [f"ibias{index} 0 ibias{index} {mirror['bias_a']:.6g}",
                  f"ibus{index} 0 bus{index} {middle:.6g}",
                  f"xbuffer{index} vg bus{index} out{index} ibias{index} range vdd 0 buffer",
                  f"xfbnet{index} out{index} bus{index} range vdd 0 fbnet"]
    lets = [f"let error{index} = v(bus{index}) - v(vg)" for index in range(BUFFERS)]
    lines += [".control", "set num_threads=1", "set plot_count = $#plots", "op",
              "if $#plots eq $plot_count", '  echo "error: no operating point"', "  quit 1", "end",
              *lets, f"echo \"\" > {result}",
              echo_row(result, 0, [f"error{index}" for index in range(BUFFERS)]), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparators_deck(header, netlist, result):
    lines = [f"MISTRIM model INL: {COMPARATORS} comparators with mismatch on one VIN ramp",
             f".include {header}", f".include {netlist}", ".option method=gear reltol=1e-4",
             "vsupply vdd 0 {vdd}",
             "* 250 ns high every 500 ns from 500 ns; the first strobe is a warm-up and is not used",
             "vclock clock_source 0 pulse(0 {vdd} 500n 5n 5n 245n 500n)",
             "rclock clock_source clk 200",
             f"vtarget target 0 {TARGET}",
             f"vin vin 0 pwl(0 {TARGET - SPAN} 1u {TARGET - SPAN} "
             f"{1e-6 + STROBES * 0.5e-6:.6g} {TARGET + SPAN})"]
    for index in range(COMPARATORS):
        lines += [f"rtarget{index} target vtgt{index} 1k",
                  f"xdut{index} vin vtgt{index} clk dec{index} vdd 0 comparator",
                  f"xload{index} dec{index} 0 cparasitic c=5f"]
    saves = " ".join(f"v(dec{index})" for index in range(COMPARATORS))
    lines += [".control", "set num_threads=1", f"save v(vin) {saves}",
              f"tran 1n {1e-6 + STROBES * 0.5e-6 + 0.5e-6:.6g} 0 50n", f"echo \"\" > {result}",
              "let k = 0", f"while k lt {STROBES}", "  let edge = 1u + k*0.5u",
              "  let read = edge + 400n", "  let level = 1e30", "  meas tran level find v(vin) at=$&edge"]
    for index in range(COMPARATORS):
        lines += [f"  let decision{index} = 1e30", f"  meas tran decision{index} find v(dec{index}) at=$&read"]
    checks = " or ".join(["level gt 1e29"] + [f"decision{index} gt 1e29" for index in range(COMPARATORS)])
    values = " ".join(f"$&decision{index}" for index in range(COMPARATORS))
    lines += [f"  if {checks}", '    echo "error: strobe $&k was not measured"', "    quit 1", "  end",
              f'  echo "$&k $&level {values}" >> {result}', "  let k = k + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MODEL DRAWS

def draws_deck(header, params, vdd, draws, result):
    lines = [f"MISTRIM model INL: {len(draws)} draws of the model, 8-bit mode, high range, trim at reset",
             f".include {header}", f".include {params}", ".csparam vddc = {vdd}",
             "vsupply vdd 0 {vdd}", "vlevel vg_level 0 {vg_level}"]
    lines += [f"vcode{bit} code{bit} 0 0" for bit in range(8)]
    codes = " ".join(f"code{bit}" for bit in range(7, -1, -1))
    for index, draw in enumerate(draws):
        errors = " ".join([f"series{k}={value:.6g}" for k, value in enumerate(draw.series)]
                          + [f"leg{k}={value:.6g}" for k, value in enumerate(draw.legs)]
                          + [f"termination={draw.termination:.6g}"])
        lines += [
            f"rvg{index} vg_level vg{index} {{vg_resistance}}",
            f"idump{index} 0 vg{index} {{mirror_dump}}",
            f"nladder{index} bus{index} vg{index} {codes} 0 ladder{index}",
            f".model ladder{index} mistrim_ladder il={{ladder_il}} total={{ladder_total}}"
            f" offset={{ladder_offset}} conductance={{ladder_conductance}} {errors}"
            " " + " ".join(f"weight{bit}={{ladder_weight{bit}}}" for bit in range(8))
            + " threshold={vdd/2} width=0.02",
            f"nbuffer{index} vg{index} bus{index} out{index} 0 0 buffer{index}",
            f".model buffer{index} mistrim_buffer rf={{buffer_rf}} rg={{buffer_rg}} gain={{buffer_gain}}"
            f" offset={{buffer_offset + {draw.buffer_offset:.6g}}} bandwidth={{buffer_bandwidth}}"
            " out_min={buffer_out_min} out_max={buffer_out_max}"]
    alters = [f"  alter vcode{bit} dc = $&level{bit}" for bit in range(8)]
    levels = [f"  let level{bit} = vddc*(floor(code/{1 << bit}) % 2)" for bit in range(8)]
    lines += [".control", "set num_threads=1", f"echo \"\" > {result}", "let code = 0",
              "while code lt 256", *levels, *alters, "  set plot_count = $#plots", "  op",
              "  if $#plots eq $plot_count", '    echo "error: no operating point at code $&code"',
              "    quit 1", "  end", "  " + echo_row(result, "$&code", [f"v(out{index})" for index in range(len(draws))]),
              "  destroy all", "  let code = code + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_inl(folder, header, params, vdd, draws, name):
    result = folder / f"{name}.txt"
    result.unlink(missing_ok=True)
    simulate(folder, name, draws_deck(header, params, vdd, draws, result))
    table = read_columns(result, len(draws), 256)
    transfers = [[row[index] for row in table] for index in range(len(draws))]
    return worst_linearity(transfers)


# RUN

def run():
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    vdd = float(environment("SIGNOFF_VDD"))

    # NOMINAL MODEL
    params, _ = BlockRuns(folder, header, netlist).fit(TARGET, vdd)
    ladder = read_values(folder / "ladder.txt", LADDER)
    mirror = read_values(folder / "mirror.txt", MIRROR)

    # MISMATCH OF UNITS, BUFFER AND COMPARATOR
    drawn = folder / "header_mismatch.spice"
    drawn.write_text(mismatch_header(header.read_text(), SEED) + "\n")
    result = folder / "units.txt"
    simulate(folder, "units", units_deck(drawn, ladder, result))
    unit_sigma = relative_spread(read_columns(result, UNITS, 1)[0])
    result = folder / "buffers.txt"
    simulate(folder, "buffers", buffers_deck(drawn, netlist, ladder, mirror, result))
    buffer_sigma = spread(read_columns(result, BUFFERS, 1)[0])
    result = folder / "comparators.txt"
    simulate(folder, "comparators", comparators_deck(drawn, netlist, result))
    table = read_columns(result, COMPARATORS + 1, STROBES)
    comparator_offsets = thresholds([row[0] - TARGET for row in table],
                                    [[value > vdd / 2 for value in row[1:]] for row in table])
    print(f"unit_sigma_pct = {unit_sigma * 100:.6g}")
    print(f"buffer_offset_sigma_mv = {buffer_sigma * 1e3:.6g}")
    print(f"comparator_offset_sigma_mv = {spread(comparator_offsets) * 1e3:.6g}")
    print(f"comparator_offset_mean_mv = {sum(comparator_offsets) / COMPARATORS * 1e3:.6g}")

    # DRAWS
    # The same seed gives the same unit draws in all three sets.
    both = model_inl(folder, header, params, vdd, draw_models(DRAWS, SEED, unit_sigma, buffer_sigma), "draws")
    units = model_inl(folder, header, params, vdd, draw_models(DRAWS, SEED, unit_sigma, 0.0), "draws_units")
    offsets = model_inl(folder, header, params, vdd, draw_models(DRAWS, SEED, 0.0, buffer_sigma), "draws_buffer")
    print(f"inl_units_lsb = {units.inl:.6g}")
    print(f"inl_buffer_lsb = {offsets.inl:.6g}")
    print(f"dnl_max_lsb = {both.dnl:.6g}")
    print(f"worst_draw = {both.inl_draw}")
    print(f"inl_max_lsb = {both.inl:.6g}")


if __name__ == "__main__":
    try:
        run()
    except (BenchError, RunError, FitError, DrawError, LinearityError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
