import argparse
import csv
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = "ihp-sg13g2"
NGSPICE = os.environ.get("NGSPICE", "ngspice")

WIDTH_UM = 1.0
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0, 2.0, 4.0)
VDS_VALUES = (0.1, 0.3, 0.6, 1.0)
VSB_VALUES = (0.0, 0.12)
VGS_STEP = 0.01
TRIODE_VDS = 0.005
TRIODE_SOURCE = 0.12

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
QUANTITIES = ("ids", "gm", "gds", "fug")
COLUMNS = ("corner", "device", "l_um", "vds", "vsb", "vgs", "id_a", "id_w_a_um",
           "gm_s", "gds_s", "gm_id", "gm_gds", "ft_hz")


@dataclass(frozen=True)
class Corner:
    name: str
    library: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.2, 27.0),
    "ss": Corner("ss", "mos_ss", 1.08, -20.0),
    "ff": Corner("ff", "mos_ff", 1.32, 85.0),
}


class SweepError(RuntimeError):
    pass


# DECK WRITING

def _models_dir():
    return PDK_ROOT / KIT / "libs.tech" / "ngspice"


def _spiceinit():
    osdi = _models_dir() / "osdi"
    return "".join(f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi"))


def _instance(device, length, vsb_index):
    tag = f"{length:g}".replace(".", "p")
    return f"x{device[0]}_{tag}_{vsb_index}"


def _vector(device, instance, quantity):
    return f"@n.{instance}.n{DEVICES[device]}[{quantity}]"



def sweep_deck(corner, lengths, vds_values, vsb_values, output_prefix):
    """Both polarities share one deck. The pMOS sits at negative gate and drain voltages
    with its source at ground, so every bias is a magnitude after a sign flip."""
    lines = [f"gm/ID sweep {corner.name}",
             f".lib {_models_dir() / 'models' / 'cornerMOSlv.lib'} {corner.library}",
             f".temp {corner.temp:g}",
             "vgn gn 0 0", "vdn dn 0 0.1", "vgp gp 0 0", "vdp dp 0 -0.1"]
    for index, vsb in enumerate(vsb_values):
        lines.append(f"vbn{index} bn{index} 0 {-vsb:g}")
        lines.append(f"vbp{index} bp{index} 0 {vsb:g}")
    for length in lengths:
        for index in range(len(vsb_values)):
            lines.append(f"{_instance('nmos', length, index)} dn gn 0 bn{index} "
                         f"sg13_lv_nmos w={WIDTH_UM:g}u l={length:g}u ng=1")
            lines.append(f"{_instance('pmos', length, index)} dp gp 0 bp{index} "
                         f"sg13_lv_pmos w={WIDTH_UM:g}u l={length:g}u ng=1")

    vectors = {device: [_vector(device, _instance(device, length, index), quantity)
                        for length in lengths for index in range(len(vsb_values))
                        for quantity in QUANTITIES]
               for device in DEVICES}
    stop = round(corner.vdd / VGS_STEP) * VGS_STEP
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors["nmos"] + vectors["pmos"])]
    for vds_index, vds in enumerate(vds_values):
        lines += [f"alter vdn dc = {vds:g}", f"alter vdp dc = {-vds:g}",
                  f"dc vgn 0 {stop:g} {VGS_STEP:g}",
                  f"wrdata {output_prefix}_nmos_{vds_index}.txt " + " ".join(vectors["nmos"]),
                  f"dc vgp 0 {-stop:g} {-VGS_STEP:g}",
                  f"wrdata {output_prefix}_pmos_{vds_index}.txt " + " ".join(vectors["pmos"])]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def triode_deck(corner, lengths, output):
    """Ladder unit: gate at VDD, source at VG, bulk at ground, a few millivolts across."""
    lines = [f"triode conductance {corner.name}",
             f".lib {_models_dir() / 'models' / 'cornerMOSlv.lib'} {corner.library}",
             f".temp {corner.temp:g}",
             f"vg g 0 {corner.vdd:g}", f"vs s 0 {TRIODE_SOURCE:g}",
             f"vd d 0 {TRIODE_SOURCE + TRIODE_VDS:g}"]
    for length in lengths:
        lines.append(f"{_instance('nmos', length, 0)} d g s 0 sg13_lv_nmos "
                     f"w={WIDTH_UM:g}u l={length:g}u ng=1")
    vectors = [_vector("nmos", _instance("nmos", length, 0), quantity)
               for length in lengths for quantity in ("ids", "gds")]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors), "op",
              f"wrdata {output} " + " ".join(vectors), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNNING

def run_ngspice(deck_text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(_spiceinit())
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK=KIT)
    result = subprocess.run([NGSPICE, "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or "error" in (result.stdout + result.stderr).lower()
    if failed:
        raise SweepError(f"ngspice failed on {deck}, see {folder / (name + '.log')}")
    return folder


def read_wrdata(path):
    path = Path(path)
    if not path.exists():
        raise SweepError(f"{path} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise SweepError(f"{path} is empty or ragged")
    return {name: [row[column] for row in rows] for column, name in enumerate(names)}


# TABLES

def sweep_corner(corner, folder, lengths=LENGTHS_UM, vds_values=VDS_VALUES, vsb_values=VSB_VALUES):
    run_ngspice(sweep_deck(corner, lengths, vds_values, vsb_values, "sweep"), folder, "sweep")
    records = []
    for device in DEVICES:
        for vds_index, vds in enumerate(vds_values):
            data = read_wrdata(Path(folder) / f"sweep_{device}_{vds_index}.txt")
            vgs_values = [abs(value) for value in data[next(iter(data))]]
            for length in lengths:
                for vsb_index, vsb in enumerate(vsb_values):
                    instance = _instance(device, length, vsb_index)
                    column = {quantity: data[_vector(device, instance, quantity)]
                              for quantity in QUANTITIES}
                    for point, vgs in enumerate(vgs_values):
                        current = abs(column["ids"][point])
                        gm = abs(column["gm"][point])
                        gds = abs(column["gds"][point])
                        if current <= 0 or gds <= 0:
                            continue
                        records.append({
                            "corner": corner.name, "device": device, "l_um": length,
                            "vds": vds, "vsb": vsb, "vgs": round(vgs, 6),
                            "id_a": current, "id_w_a_um": current / WIDTH_UM,
                            "gm_s": gm, "gds_s": gds, "gm_id": gm / current,
                            "gm_gds": gm / gds, "ft_hz": abs(column["fug"][point])})
    return records


def write_csv(records, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        for record in records:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in record.items()})


def read_csv(path):
    with Path(path).open() as stream:
        rows = list(csv.DictReader(stream))
    for row in rows:
        for key in COLUMNS:
            if key not in ("corner", "device"):
                row[key] = float(row[key])
    return rows


def build(out_dir="build/gmid", corners=tuple(CORNERS), **sweep):
    out_dir = Path(out_dir)
    written = []
    for name in corners:
        records = sweep_corner(CORNERS[name], out_dir / "run" / name, **sweep)
        path = out_dir / f"gmid_{name}.csv"
        write_csv(records, path)
        written.append(path)
    return written


def triode_table(out_dir="build/gmid", corners=tuple(CORNERS), lengths=LENGTHS_UM):
    rows = []
    for name in corners:
        corner = CORNERS[name]
        folder = Path(out_dir) / "run" / f"triode_{name}"
        run_ngspice(triode_deck(corner, lengths, "triode.txt"), folder, "triode")
        data = read_wrdata(folder / "triode.txt")
        for length in lengths:
            instance = _instance("nmos", length, 0)
            current = abs(data[_vector("nmos", instance, "ids")][0])
            rows.append({"corner": name, "l_um": length, "vdd": corner.vdd,
                         "g_s": current / TRIODE_VDS,
                         "gds_s": abs(data[_vector("nmos", instance, "gds")][0])})
    return rows


# QUERIES

def select(rows, device, corner="tt", l_um=1.0, vds=0.6, vsb=0.0):
    chosen = [row for row in rows if row["device"] == device and row["corner"] == corner
              and math.isclose(row["l_um"], l_um) and math.isclose(row["vds"], vds)
              and math.isclose(row["vsb"], vsb)]
    if not chosen:
        raise KeyError(f"no {device} points at {corner}, L = {l_um} um, VDS = {vds} V, VSB = {vsb} V")
    return sorted(chosen, key=lambda row: row["vgs"])


def at_gm_id(rows, gm_id, **where):
    """Interpolate the strong-inversion side of the curve, where gm/ID falls with VGS."""
    curve = select(rows, **where)
    peak = max(range(len(curve)), key=lambda index: curve[index]["gm_id"])
    branch = curve[peak:]
    if not branch[-1]["gm_id"] <= gm_id <= branch[0]["gm_id"]:
        raise ValueError(f"gm/ID {gm_id} is outside {branch[-1]['gm_id']:.3g} to {branch[0]['gm_id']:.3g}")
    for upper, lower in zip(branch, branch[1:]):
        if lower["gm_id"] <= gm_id <= upper["gm_id"]:
            span = upper["gm_id"] - lower["gm_id"]
            weight = 0.0 if span == 0 else (upper["gm_id"] - gm_id) / span
            return {key: upper[key] + weight * (lower[key] - upper[key])
                    for key in ("vgs", "id_w_a_um", "gm_gds", "ft_hz", "gm_id")}
    raise ValueError("gm/ID not bracketed")


def width_for(rows, current, gm_id, **where):
    """Width in um that carries the current at the given gm/ID."""
    point = at_gm_id(rows, gm_id, **where)
    return current / point["id_w_a_um"], point


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mistrim.gmid")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build")
    build_command.add_argument("--out", default="build/gmid")
    build_command.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    triode_command = commands.add_parser("triode")
    triode_command.add_argument("--out", default="build/gmid")
    query = commands.add_parser("query")
    query.add_argument("--out", default="build/gmid")
    query.add_argument("--device", choices=list(DEVICES), default="nmos")
    query.add_argument("--corner", choices=list(CORNERS), default="tt")
    query.add_argument("--l", type=float, default=1.0, help="um")
    query.add_argument("--vds", type=float, default=0.6)
    query.add_argument("--vsb", type=float, default=0.0)
    query.add_argument("--gmid", type=float, required=True, help="1/V")
    query.add_argument("--id", type=float, required=True, help="A")
    options = parser.parse_args(argv)

    try:
        if options.command == "build":
            for path in build(options.out, options.corners):
                print(f"wrote {path}")
        elif options.command == "triode":
            rows = triode_table(options.out)
            write_csv_rows(rows, Path(options.out) / "triode.csv")
            print(f"nMOS W = {WIDTH_UM:g} um, gate at VDD, source at {TRIODE_SOURCE:g} V, "
                  f"VDS = {TRIODE_VDS * 1e3:g} mV")
            print(f"{'corner':6} {'L_um':>6} {'g_uS':>9} {'R_kOhm':>9}")
            for row in rows:
                print(f"{row['corner']:6} {row['l_um']:6g} {row['g_s'] * 1e6:9.3f} {1e-3 / row['g_s']:9.3f}")
        else:
            rows = read_csv(Path(options.out) / f"gmid_{options.corner}.csv")
            width, point = width_for(rows, options.id, options.gmid, device=options.device,
                                     corner=options.corner, l_um=options.l, vds=options.vds,
                                     vsb=options.vsb)
            print(f"w_um = {width:.4g}")
            print(f"vgs = {point['vgs']:.4g}")
            print(f"gm_gds = {point['gm_gds']:.4g}")
            print(f"ft_hz = {point['ft_hz']:.4g}")
    except (SweepError, KeyError, ValueError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def write_csv_rows(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    sys.exit(main())
