import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mistrim.model_fit import FitError  # noqa: E402
from mistrim.model_runs import BlockRuns, RunError  # noqa: E402

OSDI = ROOT / "build" / "model"
MODULES = ("ladder", "buffer", "comparator", "mirror")
NEEDED = ("ladder_il", "ladder_total", "ladder_offset", "ladder_conductance",
          *(f"ladder_weight{bit}" for bit in range(8)),
          "vg_level", "vg_resistance", "mirror_dump", "mirror_trim_base",
          *(f"mirror_trim_weight{bit}" for bit in range(5)), "buffer_rf", "buffer_rg", "buffer_rf_low", "buffer_rg_low", "buffer_gain",
          "buffer_offset", "buffer_bandwidth", "buffer_out_min", "buffer_out_max",
          "comparator_offset", "comparator_hysteresis")

# TIMING
CLOCK = 250e-9
OUTPUT_DELAY = 60e-9       # d_cosim's delay from a clock edge or reset to the controller's outputs
EDGE = 5e-9                # host and source edges
SETTLE = 1.5e-6            # from a trim or code change to the strobe
RESOLUTION = 20e-6         # the comparator model's decision span, as in the model deck
NOMINAL = {"high": 48, "low": 64}

# The specification's calibration targets and the error allowed after the search
PRODUCT_TARGETS = {"high": 0.30, "low": 0.45}
CALIBRATION_LIMIT = 8e-3

FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such (vector|file)|could not find|unknown (model|subckt)|"
                    r"source stepping failed|singular matrix|cannot open", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# INPUTS

def run_folder():
    value = os.environ.get("SIGNOFF_DIR", "")
    if not value:
        raise BenchError("SIGNOFF_DIR is not set; the bench runs under signoff")
    folder = Path(value)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def read_params(path):
    values = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"{path.name}:{number}: cannot read {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"{path.name}:{number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path.name}:{number}: {match[2]} is not finite")
        values[match[1]] = value
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise BenchError(f"{path.name} lacks {', '.join(missing)}")
    return values


def spice_init(folder):
    """signoff's ngspice set-up, with the model's own modules added."""
    missing = [name for name in MODULES if not (OSDI / f"{name}.osdi").is_file()]
    if missing:
        raise BenchError(f"build/model lacks {', '.join(missing)}.osdi; run make model")
    given = Path(environment("SPICE_USERINIT_DIR")) / ".spiceinit"
    if not given.is_file():
        raise BenchError(f"{given} is missing")
    lines = given.read_text().split("\n")
    loaded = " ".join(line for line in lines if line.startswith("osdi"))
    lines += [f"osdi '{OSDI / name}.osdi'" for name in MODULES if f"{name}.osdi" not in loaded]
    (folder / ".spiceinit").write_text("\n".join(line for line in lines if line.strip()) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def controller(wait):
    model = "controller_model.inc" if wait == "full" else "controller_model_short_wait.inc"
    vvp = "controller_cosim.vvp" if wait == "full" else "controller_cosim_short_wait.vvp"
    if not (ROOT / "build" / "rtl" / vvp).is_file():
        raise BenchError(f"build/rtl/{vvp} is missing; run make rtl")
    text = ""
    for name in ("controller_cosim.inc", model):
        text += re.sub(r"\$ROOT\b", str(ROOT), (ROOT / "benches" / name).read_text())
    return text


# SIMULATION

def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    settings = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with log.open("w") as stream:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, env=settings).returncode
    found = [line.strip() for line in log.read_text(errors="replace").split("\n") if FAILED.search(line)]
    if code != 0 or found:
        shown = "; ".join(found[:3]) or "no message"
        raise BenchError(f"{name}: ngspice exited with {code} ({shown}), see {log}")


def read_results(path, names):
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    values = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{path.name}:{number}: cannot read {line!r}")
        try:
            values[fields[0].lower()] = float(fields[1])
        except ValueError:
            raise BenchError(f"{path.name}:{number}: cannot read {line!r}") from None
    for name in names:
        value = values.get(name.lower())
        if value is None:
            raise BenchError(f"{path.name}: measure {name} is missing")
        if not math.isfinite(value) or abs(value) > 1e29:
            raise BenchError(f"{path.name}: measure {name} did not run")
    return values


# MODEL NETLIST

def model_netlist(params_path, vdd):
    return f"""
.param vdd = {vdd}
.include {params_path}
vsupply vdd 0 {{vdd}}

* MIRROR AND VIRTUAL GROUND
nmirror iref trim4 trim3 trim2 trim1 trim0 bus_sense busa dump_sense vg vg_level vdd 0 mirror_model
.model mirror_model mistrim_mirror offset={{ladder_offset}} vg_level={{vg_level}}
+ b_source={{mirror_dump}} threshold={{vdd/2}} trim_base={{mirror_trim_base}}
+ trim_weight4={{mirror_trim_weight4}} trim_weight3={{mirror_trim_weight3}}
+ trim_weight2={{mirror_trim_weight2}} trim_weight1={{mirror_trim_weight1}}
+ trim_weight0={{mirror_trim_weight0}}
rvg vg_level vg {{vg_resistance}}

* CHANNEL A
nladder bus_sense dump_sense code7 code6 code5 code4 code3 code2 code1 code0 0 ladder_model
.model ladder_model mistrim_ladder il={{ladder_il}} total={{ladder_total}} offset={{ladder_offset}}
+ weight7={{ladder_weight7}} weight6={{ladder_weight6}} weight5={{ladder_weight5}}
+ weight4={{ladder_weight4}} weight3={{ladder_weight3}} weight2={{ladder_weight2}}
+ weight1={{ladder_weight1}} weight0={{ladder_weight0}} conductance={{ladder_conductance}}
+ threshold={{vdd/2}} width=0.02
nbuffer vg busa outa range_a_q 0 buffer_model
.model buffer_model mistrim_buffer rf={{buffer_rf}} rg={{buffer_rg}} rf_low={{buffer_rf_low}}
+ rg_low={{buffer_rg_low}} gain={{buffer_gain}} offset={{buffer_offset}} bandwidth={{buffer_bandwidth}}
+ out_min={{buffer_out_min}} out_max={{buffer_out_max}} threshold={{vdd/2}}
cload_a outa 0 10p
"""


# DC TABLE

def table_deck(params_path, vdd, range_name, result):
    low = vdd if range_name == "low" else 0
    sources = "\n".join(f"vcode{bit} code{bit} 0 0" for bit in range(8))
    sources += "\n" + "\n".join(f"vtrim{bit} trim{bit} 0 0" for bit in range(5))
    return f"""MISTRIM search bench: settled OUTA of the model over every trim and code, {range_name} range
.option reltol=1e-6
{model_netlist(params_path, vdd)}
.csparam vddc = {{vdd}}
iref iref 0 10u
vrange range_a_q 0 {low}
{sources}

.control
set num_threads=1
let trim = 0
while trim lt 32
  let bit = 0
  while bit lt 5
    let level = vddc*(floor(trim/2^bit) % 2)
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end
  let code = 0
  while code lt 256
    let bit = 0
    while bit lt 8
      let level = vddc*(floor(code/2^bit) % 2)
      alter vcode$&bit dc = $&level
      let bit = bit + 1
    end
    set plot_count = $#plots
    op
    if $#plots eq $plot_count
      echo "error: no operating point at trim $&trim code $&code"
      quit 1
    end
    echo "$&trim $&code $&v(outa)" >> {result}
    destroy all
    let code = code + 1
  end
  let trim = trim + 1
end
.endc
.end
"""


def read_table(path):
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    table = [[None] * 256 for _ in range(32)]
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        try:
            trim, code, volts = line.split()
            table[int(trim)][int(code)] = float(volts)
        except (ValueError, IndexError):
            raise BenchError(f"{path.name}:{number}: cannot read {line!r}") from None
    if any(value is None or not math.isfinite(value) for row in table for value in row):
        raise BenchError(f"{path.name}: the table is not complete")
    return table


# EXPECTED SEARCH

@dataclass
class Model:
    corner: str
    vdd: float
    params_path: Path
    values: dict
    tables: dict = field(default_factory=dict)

    def band(self, range_name):
        """Input span around the comparator's threshold where either decision is allowed."""
        table = self.tables[range_name]
        span = max(max(row) - min(row) for row in table)
        residual = span * math.exp(-2 * math.pi * self.values["buffer_bandwidth"] * SETTLE)
        return self.values["comparator_hysteresis"] / 2 + 3 * RESOLUTION + residual


def decisions(level, target, offset, band):
    difference = level - target - offset
    if difference > band:
        return (1,)
    if difference < -band:
        return (0,)
    return (0, 1)


def expected_results(model, range_name, target):
    """Every (trim, code) that the two searches can reach on the model's settled transfer."""
    table = model.tables[range_name]
    offset = model.values["comparator_offset"]
    band = model.band(range_name)
    nominal = NOMINAL[range_name]
    trims = {0}
    for bit in (4, 3, 2, 1, 0):
        trims = {trim | (1 << bit) if comp == 0 else trim
                 for trim in trims for comp in decisions(table[trim | (1 << bit)][nominal], target, offset, band)}
    results = set()
    for trim in trims:
        codes = {0}
        for bit in range(7, -1, -1):
            codes = {code | (1 << bit) if comp == 0 else code
                     for code in codes for comp in decisions(table[trim][code | (1 << bit)], target, offset, band)}
        results |= {(trim, code) for code in codes}
    return results


# DECKS

def pwl(events, vdd):
    """Host pin source from (time, level) events; every edge takes EDGE."""
    points = [(0.0, events[0][1] * vdd)] if events and events[0][0] == 0 else [(0.0, 0.0)]
    for time, level in events:
        if time == 0:
            continue
        points += [(time, points[-1][1]), (time + EDGE, level * vdd)]
    return "pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


@dataclass
class Case:
    name: str
    corner: str
    range_name: str
    target: float
    wait: str = "short"
    searches: bool = True
    pins: dict = field(default_factory=dict)     # pin: [(time, level)]
    iref: str = "10u"
    samples: dict = field(default_factory=dict)  # measure: (node, time)
    windows: dict = field(default_factory=dict)  # measure: (node, from, to), largest value
    checks: list = field(default_factory=list)   # functions of (case, results, model) -> [misses]


PINS = ("rst_n", "mode", "range_a", "range_b", "update", "cal_start", *(f"din{bit}" for bit in range(7, -1, -1)))
STATUS = ("busy", "cal_done", "cal_err", "mode_q", "range_a_q", "strobe")
WORDS = {"code": 8, "cal_code": 8, "trim": 5}


def case_deck(case, model, result):
    vdd = model.vdd
    hosts = []
    for pin in PINS:
        events = case.pins.get(pin, [])
        if events:
            hosts.append(f"v{pin} {pin}_source 0 {pwl(events, vdd)}")
            hosts.append(f"r{pin} {pin}_source {pin} 1k")
            hosts.append(f"c{pin} {pin} 0 50f")
        else:
            hosts.append(f"r{pin} {pin} 0 1k")
    names = list(case.samples) + list(case.windows)
    measures = []
    for name, (node, time) in case.samples.items():
        measures.append(f"meas tran {name} find v({node}) at={time:.6g}")
    for name, (node, start, stop) in case.windows.items():
        measures.append(f"meas tran {name} max v({node}) from={start:.6g} to={stop:.6g}")
    marks = "\n".join(f"let {name} = 1e30" for name in names)
    writes = "\n".join(f"echo \"{name} $&{name}\" >> {result}" for name in names)
    saved = sorted({node for node, _ in case.samples.values()} | {node for node, _, _ in case.windows.values()})
    stop = max([time for _, time in case.samples.values()] + [end for _, _, end in case.windows.values()]) + 0.2e-6
    hold = "\n".join(hosts)
    return f"""MISTRIM search bench: {case.name}
.option method=gear reltol=1e-5 vntol=1e-7
{model_netlist(model.params_path, vdd)}
* CONTROLLER, BRIDGES AND CLOCK
{controller(case.wait)}
* REFERENCE AND TARGET
* VTGT comes through the 1 kOhm that the IP allows, onto its 10 pF input capacitor.
iref iref 0 {case.iref}
vtarget target_source 0 {case.target}
rtarget target_source vtgt 1k
ctarget vtgt 0 10p
ncomparator outa vtgt strobe dec vdd 0 comparator_model
.model comparator_model mistrim_comparator offset={{comparator_offset}}
+ hysteresis={{comparator_hysteresis}} resolution={RESOLUTION}
cload_dec dec 0 5f

* HOST PINS
{hold}

.control
set num_threads=1
save {" ".join(f"v({node})" for node in saved)}
tran 1n {stop:.6g} 0 20n
{marks}
{chr(10).join(measures)}
{writes}
.endc
.end
"""


# CASE BUILDING

def sample_outputs(case, time, prefix="end"):
    for name in STATUS:
        case.samples[f"{prefix}_{name}"] = (name, time)
    for word, width in WORDS.items():
        for bit in range(width):
            case.samples[f"{prefix}_{word}{bit}"] = (f"{word}{bit}", time)
    case.samples[f"{prefix}_outa"] = ("outa", time)
    case.samples[f"{prefix}_vtgt"] = ("vtgt", time)


def level(value, vdd):
    if value < 0.1 * vdd:
        return 0
    if value > 0.9 * vdd:
        return 1
    return None


def outputs(results, vdd, prefix="end"):
    """Logic outputs at a sample time; None marks a level between the rails."""
    found = {name: level(results[f"{prefix}_{name}"], vdd) for name in STATUS}
    for word, width in WORDS.items():
        bits = [level(results[f"{prefix}_{word}{bit}"], vdd) for bit in range(width)]
        found[word] = None if None in bits else sum(bit << index for index, bit in enumerate(bits))
    return found


def expect(**wanted):
    prefix = wanted.pop("prefix", "end")

    def check(case, results, model):
        found = outputs(results, model.vdd, prefix)
        misses = []
        for name, value in wanted.items():
            if found[name] is None:
                misses.append(f"{name} undefined at {prefix}")
            elif found[name] != value:
                misses.append(f"{name} {found[name]} at {prefix}, expected {value}")
        return misses
    return check


def never(*names):
    def check(case, results, model):
        return [f"{name} rose in its window" for name in names if results[f"never_{name}"] > model.vdd / 2]
    return check


def searched(prefix="end", code_override=None, settled=True):
    """The search's outcome against the model's settled transfer."""
    def check(case, results, model):
        found = outputs(results, model.vdd, prefix)
        misses = []
        for name in ("trim", "cal_code", "code", "cal_done", "cal_err", "busy"):
            if found[name] is None:
                misses.append(f"{name} undefined at {prefix}")
        if misses:
            return misses
        allowed = expected_results(model, case.range_name, case.target)
        reached = (found["trim"], found["cal_code"])
        if reached not in allowed:
            shown = ", ".join(f"trim {trim} code {code}" for trim, code in sorted(allowed))
            misses.append(f"trim {reached[0]} code {reached[1]}, expected {shown}")
        saturated = found["cal_code"] in (0, 255)
        if found["cal_done"] != 1 or found["busy"] != 0:
            misses.append(f"cal_done {found['cal_done']} busy {found['busy']} after the search")
        if found["cal_err"] != int(saturated):
            misses.append(f"cal_err {found['cal_err']} with code {found['cal_code']}")
        final = found["cal_code"] if code_override is None else code_override
        if found["code"] != final:
            misses.append(f"code {found['code']} after the search, expected {final}")
        if misses or not settled:
            return misses

        # OUTA against the settled table, and against VTGT within one step of the final trim
        table = model.tables[case.range_name][found["trim"]]
        band = model.band(case.range_name)
        outa = results[f"{prefix}_outa"]
        if abs(outa - table[final]) > band:
            misses.append(f"OUTA {outa:.6f} V, settled model {table[final]:.6f} V")
        if code_override is None and not saturated:
            code = found["cal_code"]
            step = max(table[code + 1] - table[code], table[code] - table[code - 1])
            error = abs(outa - results[f"{prefix}_vtgt"])
            allowance = step + abs(model.values["comparator_offset"]) + band
            if error > allowance:
                misses.append(f"|OUTA - VTGT| {error * 1e3:.3f} mV over {allowance * 1e3:.3f} mV")
            if math.isclose(case.target, PRODUCT_TARGETS[case.range_name]) and error > CALIBRATION_LIMIT:
                misses.append(f"|OUTA - VTGT| {error * 1e3:.3f} mV over {CALIBRATION_LIMIT * 1e3:g} mV "
                              "at a calibration target")
        return misses
    return check


def host_edge(clocks):
    """A host edge 60 ns after a rising clock edge."""
    return clocks * CLOCK + 60e-9


RELEASE = host_edge(2)        # 0.56 us; the controller leaves reset at 1.0 us
START = host_edge(8)          # 2.06 us, after the 4-clock bias wait
BEGIN = 12 * CLOCK            # 3.0 us, busy rises on the fourth rising edge after START
SEARCH = 91 * CLOCK           # 22.75 us, 13 steps of 7 clocks
LONG_BEGIN = 84 * CLOCK       # 21.0 us, end of the 20 us bias wait after reset leaves at 1.0 us


def pulse(time, width=2 * CLOCK):
    return [(time, 1), (time + width, 0)]


def search_case(name, corner, range_name, target):
    case = Case(name, corner, range_name, target)
    case.pins["rst_n"] = [(RELEASE, 1)]
    case.pins["cal_start"] = pulse(START)
    if range_name == "low":
        case.pins["range_a"] = [(0, 1)]
    sample_outputs(case, BEGIN + SEARCH + 1.8e-6)
    case.checks.append(searched())
    return case


def word_events(value, time):
    return {f"din{bit}": [(time, 1)] for bit in range(8) if value >> bit & 1}


def sequence_cases(corner):
    # Sequences of findings R5, R12 and R13 of the design review. Icarus has no setup window and
    # no metastability, so R13's split capture, where one flop of a synchroniser takes a CAL_START
    # edge and the other misses it, cannot happen here; the controller's Icarus testbench forces
    # the flops for it. Host edges on the clock edge are run instead.
    cases = []

    def refused_start(name, code, start, mode):
        """A start refused in dual mode after the host code is set: code and trim left alone."""
        case = Case(name, corner, "high", 0.30, searches=False)
        case.pins.update(word_events(code, host_edge(6)))
        case.pins["rst_n"] = [(RELEASE, 1)]
        case.pins["update"] = pulse(host_edge(8))
        case.pins["mode"] = [(mode, 1)]
        case.pins["cal_start"] = pulse(start)
        case.windows = {"never_busy": ("busy", start, 9e-6), "never_strobe": ("strobe", start, 9e-6)}
        sample_outputs(case, 8.9e-6)
        case.checks += [expect(cal_err=1, cal_done=0, code=code, trim=10, mode_q=1),
                        never("busy", "strobe")]
        return case

    # start refused in dual mode
    cases.append(refused_start("dual_mode_start_refused", 0xA5, host_edge(16), host_edge(5)))

    # MODE and CAL_START raised on one edge from idle
    cases.append(refused_start("mode_with_start", 0x3C, host_edge(16), host_edge(16)))

    # MODE 10 ns after a rising clock edge and CAL_START 10 ns before it, so that the MODE
    # synchroniser resolves one clock after the CAL_START one and mode_q is still 0 when the
    # start is judged. Only the MODE pin can refuse this start.
    cases.append(refused_start("mode_after_start_across_clock_edge", 0x3C, 16 * CLOCK - 10e-9,
                               16 * CLOCK + 10e-9))

    # CAL_START already high with MODE = 1 when reset is released, with the full bias wait
    case = Case("dual_mode_start_at_reset_release", corner, "high", 0.30, wait="full", searches=False)
    case.pins["rst_n"] = [(RELEASE, 1)]
    case.pins["mode"] = [(0, 1)]
    case.pins["cal_start"] = [(0, 1)]
    case.windows = {"never_busy": ("busy", RELEASE, LONG_BEGIN + 3e-6),
                    "never_strobe": ("strobe", RELEASE, LONG_BEGIN + 3e-6)}
    sample_outputs(case, LONG_BEGIN + 2.9e-6)
    case.checks += [expect(cal_err=1, cal_done=0, code=0, trim=10, mode_q=1), never("busy", "strobe")]
    cases.append(case)

    # UPDATE during step 3 of the code search (bit 5 under test) is held and applied after
    update = BEGIN + 5 * 7 * CLOCK + 2 * 7 * CLOCK + 2 * CLOCK + 60e-9
    case = search_case("update_during_search", corner, "high", 0.30)
    case.pins.update(word_events(0x96, update - 2 * CLOCK))
    case.pins["update"] = pulse(update)
    case.checks = [searched(code_override=0x96)]
    cases.append(case)

    # MODE and RANGE_A raised during the code search are held until busy falls
    case = search_case("mode_and_range_during_search", corner, "high", 0.30)
    case.pins["mode"] = [(update, 1)]
    case.pins["range_a"] = [(update, 1)]
    case.windows = {"never_mode_q": ("mode_q", update, BEGIN + SEARCH - 2 * CLOCK),
                    "never_range_a_q": ("range_a_q", update, BEGIN + SEARCH - 2 * CLOCK)}
    case.checks = [searched(settled=False), never("mode_q", "range_a_q"), expect(mode_q=1, range_a_q=1)]
    cases.append(case)

    # reset during the code search aborts it, and the next start runs a whole search
    abort = host_edge(48)
    restart = host_edge(64)
    case = Case("reset_during_search", corner, "high", 0.30)
    case.pins["rst_n"] = [(RELEASE, 1), (abort, 0), (abort + 2 * CLOCK, 1)]
    case.pins["cal_start"] = pulse(START) + pulse(restart)
    case.windows = {"never_busy": ("busy", abort + OUTPUT_DELAY + 50e-9, restart),
                    "never_strobe": ("strobe", abort + OUTPUT_DELAY + 50e-9, restart)}
    sample_outputs(case, restart - 0.1e-6, "aborted")
    sample_outputs(case, restart + 4 * CLOCK + SEARCH + 1.8e-6)
    case.checks += [expect(prefix="aborted", busy=0, cal_done=0, cal_err=0, code=0, trim=10, cal_code=0),
                    never("busy", "strobe"), searched()]
    cases.append(case)

    # a start during the bias wait is remembered, while IREF arrives late
    case = Case("start_in_bias_wait", corner, "high", 0.30, wait="full")
    case.iref = "pwl(0 0 8u 0 9u 10u)"
    case.pins["rst_n"] = [(RELEASE, 1)]
    case.pins["cal_start"] = pulse(host_edge(12))
    case.windows = {"never_strobe": ("strobe", RELEASE, LONG_BEGIN + 0.2e-6)}
    sample_outputs(case, 5e-6, "waiting")
    sample_outputs(case, LONG_BEGIN + SEARCH + 1.8e-6)
    case.checks += [expect(prefix="waiting", busy=1, cal_done=0), never("strobe"), searched()]
    cases.append(case)

    # host edges on the rising clock edge: reset release and a CAL_START held high to the end
    case = Case("edges_on_clock_edge", corner, "high", 0.30)
    case.pins["rst_n"] = [(2 * CLOCK, 1)]
    case.pins["cal_start"] = [(8 * CLOCK, 1)]
    case.windows = {"never_strobe": ("strobe", BEGIN + SEARCH + 2 * CLOCK, BEGIN + SEARCH + 6e-6)}
    sample_outputs(case, BEGIN + SEARCH + 5.8e-6)
    case.checks += [searched(), never("strobe")]
    cases.append(case)

    return cases


def search_cases(model):
    cases = []
    corner = model.corner
    targets = {"high": (0.20, 0.30, 0.50, 0.80), "low": (0.42, 0.45, 0.55)}
    for range_name, levels in targets.items():
        for target in levels:
            cases.append(search_case(f"{corner}_{range_name}_{target * 1e3:.0f}mv", corner, range_name, target))

        # 10 mV outside what the two searches can reach
        table = model.tables[range_name]
        below = min(table[0]) - 10e-3
        above = max(table[31]) + 10e-3
        cases.append(search_case(f"{corner}_{range_name}_below_range", corner, range_name, round(below, 4)))
        cases.append(search_case(f"{corner}_{range_name}_above_range", corner, range_name, round(above, 4)))
    return cases


# RUN

def run():
    folder = run_folder()
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    settings = spice_init(folder)

    # MODEL FITTED AT THIS CORNER
    runs = BlockRuns(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), settings)
    params, figures = runs.fit(PRODUCT_TARGETS["high"], vdd)
    for name in ("trim_weight0", "trim_weight1", "trim_weight2", "trim_weight3", "trim_weight4",
                 "comp_offset_mv", "comp_hysteresis_mv"):
        print(f"{name} = {figures[name]:.6g}")
    model = Model(corner, vdd, params, read_params(params))
    for range_name in ("high", "low"):
        result = folder / f"table_{range_name}.txt"
        result.unlink(missing_ok=True)
        simulate(folder, f"table_{range_name}", table_deck(params, vdd, range_name, result.name))
        model.tables[range_name] = read_table(result)

    cases = search_cases(model) + sequence_cases(corner)
    misses = {}
    summary = []
    for case in cases:
        result = folder / f"{case.name}.txt"
        result.unlink(missing_ok=True)
        simulate(folder, case.name, case_deck(case, model, result.name))
        names = list(case.samples) + list(case.windows)
        results = read_results(result, names)
        found = [miss for check in case.checks for miss in check(case, results, model)]
        if found:
            misses[case.name] = found
        end = outputs(results, model.vdd) if "end_busy" in results else {}
        allowed = "-"
        if case.searches:
            allowed = " ".join(f"{trim}/{code}" for trim, code in sorted(expected_results(model, case.range_name, case.target)))
        summary.append(f"{case.name} {case.corner} {case.range_name} {case.target:.4f} "
                       f"{end.get('trim')}/{end.get('cal_code')} {allowed} {results.get('end_outa', math.nan):.6f} "
                       f"{'miss' if found else 'pass'}")
    (folder / "cases.txt").write_text("case corner range target trim/cal_code expected outa verdict\n"
                                      + "\n".join(summary) + "\n")

    print(f"cases = {len(cases)}")
    for name, found in misses.items():
        print(f"failed case {name}: {'; '.join(found)}")
    print(f"failures = {len(misses)}")


if __name__ == "__main__":
    try:
        run()
    except (BenchError, RunError, FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
