import re
import subprocess
from pathlib import Path

from mistrim.model_fit import (MIRROR, LADDER, FitError, figures, fit, fit_vgref, parameters,
                               read_table, read_values, write_parameters)

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such (vector|file)|could not find|unknown (model|subckt)|"
                    r"source stepping failed",
                    re.IGNORECASE)


class RunError(RuntimeError):
    pass


def simulate(folder, name, text, environment=None):
    """Run one deck in the folder; any ngspice error or a non-zero exit fails it."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    # stdout line-buffered, so that ngspice's notes on stderr fall between printed lines
    with log.open("w") as stream:
        code = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder,
                              stdout=stream, stderr=subprocess.STDOUT,
                              env=environment).returncode
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines()
                if FAILED.search(line)]
    if code != 0 or failures:
        shown = "; ".join(failures[:5]) or "no message"
        raise RunError(f"{name}: ngspice exited with {code} ({shown}), see {log}")


class BlockRuns:
    """The model's block runs in one run folder, on the corner's header and cell netlist."""

    def __init__(self, folder, header, netlist, environment=None):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.environment = environment

    def inputs(self, name, values):
        path = self.folder / f"{name}_inputs.spice"
        lines = [f".param {key} = {value:.10g}" for key, value in values.items()]
        lines += [f".csparam {key} = {value:.10g}" for key, value in values.items()]
        path.write_text("\n".join(lines) + "\n")
        return path

    def block(self, name, inputs, run=None, **results):
        run = run or name
        text = (DECKS / f"{name}.sp").read_text()
        paths = {"HEADER": self.header, "NETLIST": self.netlist, "INPUTS": self.inputs(run, inputs)}
        paths.update({key.upper(): self.folder / value for key, value in results.items()})
        for key, path in paths.items():
            text = text.replace(f"@{key}@", str(path))
        if "@" in text.replace("$#plots", ""):
            raise RunError(f"{run}: a placeholder was left in the deck")
        for path in results.values():
            (self.folder / path).unlink(missing_ok=True)
        simulate(self.folder, run, text, self.environment)
        for path in results.values():
            if not (self.folder / path).is_file():
                raise RunError(f"{name}: {path} was not written")

    def fit(self, target, vdd):
        """Run every block, fit the model and write its parameter file; returns the file and
        the fit's figures."""
        # The mirror runs first with typical node voltages, and again at the ladder's own.
        guess = {"node_ina": 0.22, "node_vgl": 0.82, "node_vg": 0.12}
        self.block("mirror", guess, result="mirror.txt", trims="mirror_trims.txt")
        mirror = read_values(self.folder / "mirror.txt", MIRROR)

        self.block("vgref", {"vg_current": mirror["vg_current"], "bias_vg": mirror["bias_vg"]},
                   result="vgref.txt")
        ground = fit_vgref(read_table(self.folder / "vgref.txt", 2))

        # VG at the dump current of mid-scale, about half of I_L plus the fixed feeds
        dump = mirror["dump_current"] + mirror["vgl_current"] + mirror["il"] / 2
        node_vg = ground.level + ground.resistance * dump
        self.block("ladder", {"il": mirror["il"], "vgl_current": mirror["vgl_current"],
                              "node_vg": node_vg}, result="ladder.txt")
        ladder = read_values(self.folder / "ladder.txt", LADDER)

        self.block("mirror", {"node_ina": ladder["node_ina"], "node_vgl": ladder["node_vgl"],
                              "node_vg": node_vg}, result="mirror.txt", trims="mirror_trims.txt")
        mirror = read_values(self.folder / "mirror.txt", MIRROR)

        sweep = {"node_vg": node_vg, "bias_a": mirror["bias_a"],
                 "bus_low": ladder["bus_code255"], "bus_high": ladder["bus_code0"]}
        self.block("buffer", {**sweep, "range_level": 0.0}, result="buffer.txt", range="buffer_range.txt")
        self.block("buffer", {**sweep, "range_level": vdd}, run="buffer_low", result="buffer_low.txt",
                   range="buffer_low_range.txt")

        # The comparator sits behind buffer A, with the bus current that puts OUTA at the target.
        self.block("comparator", {"target": target, "vddc": vdd, "node_vg": node_vg,
                                  "bias_a": mirror["bias_a"],
                                  "bus_current": bus_current(self.folder / "buffer.txt", target)},
                   result="comparator.txt", level="comparator_level.txt")

        params = self.folder / "model_params.spice"
        params.unlink(missing_ok=True)
        mirror, ladder, ground, buffer, comparator, trim = fit(self.folder)
        write_parameters(params, parameters(ladder, ground, buffer, comparator, mirror, trim))
        return params, figures(ladder, ground, buffer, comparator, trim)


def bus_current(sweep, target):
    """Bus current at which the buffer's swept output crosses the target."""
    rows = read_table(sweep, 3)
    for (current, output, _), (later, later_output, _) in zip(rows, rows[1:]):
        if later_output <= target <= output and later_output < output:
            return current + (later - current) * (output - target) / (output - later_output)
    raise FitError(f"{sweep.name}: the output does not cross {target} V")

