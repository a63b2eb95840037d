"""Draws the M-2M ladder core as build/gds/ladder.gds, top cell ladder."""

import os
import re
import sys

import gdstk

GRID = 0.005

# KIT LAYERS
ACTIV, GATPOLY, CONT, NSD, METAL1, PSD = (1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (14, 0)
SALBLOCK, SUBSTRATE, EXTBLOCK, POLYRES, HEATRES = (28, 0), (40, 0), (111, 0), (128, 0), (52, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
METAL1_TEXT, METAL3_TEXT = (8, 25), (30, 25)

# DEVICE SIZES
WU, LU = 9.6, 6.5            # unit
WSW, LSW = 16.0, 0.13        # leg switch, two fingers
WSD = 32.0                   # series dummy and split, four fingers
WTW = 1.0                    # twin switch
LTR = 16.9                   # twin rhigh, 0.5 um wide
TWIN_UNIT = {7: (20.36, 3), 6: (16.37, 3), 5: (22.2, 3), 4: (29.26, 3),
             3: (29.65, 3), 2: (28.42, 3), 1: (27.4, 3), 0: (26.03, 3)}
TWIN_SWITCH = {6: (111.29, 12), 5: (93.7, 10), 4: (64.61, 7), 3: (36.03, 4),
               2: (35.18, 4), 1: (29.21, 3), 0: (9.45, 1)}

PORTS = ("INA INB OUTA OUTB VG G7O G7V G6O G6V G5O G5V G4O G4V G3A G3B G3V G2A G2B G2V "
         "G1A G1B G1V G0A G0B G0V GSPLIT GTERM VGL VSW VSS").split()

# NETLIST
# name: (kind, nets, total width, length, fingers); MOS nets are drain, gate, source
devices = {"XREP": ("n", ("VGL", "VGL", "VG"), WU / 12, LU, 1)}
node = ["INA", "N1", "N2", "N3", "INB", "N5", "N6", "N7"]
for bit in range(8):
    top = node[7 - bit]
    devices[f"XU{bit}A"] = ("n", (top, "VGL", f"G{bit}M"), WU, LU, 1)
    devices[f"XU{bit}B"] = ("n", (f"G{bit}M", "VGL", f"N{bit}L"), WU, LU, 1)
    buses = [("O", "OUTA"), ("V", "VG")] if bit > 3 else [("A", "OUTA"), ("B", "OUTB"), ("V", "VG")]
    for gate, bus in buses:
        devices[f"XS{bit}{gate}"] = ("n", (f"N{bit}L", f"G{bit}{gate}", bus), WSW, LSW, 2)
for index in range(7):
    devices[f"XR{index}{index + 1}"] = ("n", (node[index], "VGL", f"N{index}D"), WU, LU, 1)
    dummy = "XSPL" if index == 3 else f"XD{index}{index + 1}"
    gate = "GSPLIT" if index == 3 else "VSW"
    devices[dummy] = ("n", (f"N{index}D", gate, node[index + 1]), WSD, LSW, 4)
for prefix, top, gate in (("XTU", "N3", "GTERM"), ("XEU", "N7", "VSW")):
    devices[prefix + "A"] = ("n", (top, "VGL", prefix[1:] + "M"), WU, LU, 1)
    devices[prefix + "B"] = ("n", (prefix[1:] + "M", "VGL", prefix[1:] + "L"), WU, LU, 1)
    devices[prefix + "S"] = ("n", (prefix[1:] + "L", gate, "VG"), WSW, LSW, 2)
for bit in range(8):
    common, resistor, middle = f"T{bit}C", f"T{bit}R", f"T{bit}M"
    devices[f"XT{bit}U"] = ("n", (common, "VGL", common), *TWIN_UNIT[bit][:1], LU, TWIN_UNIT[bit][1])
    if bit in TWIN_SWITCH:
        width, fingers = TWIN_SWITCH[bit]
        devices[f"XT{bit}S"] = ("n", (common, "VSW", common), width, LSW, fingers)
    devices[f"XT{bit}R"] = ("r", (common, resistor), 0.5, LTR, 1)
    if bit > 3:
        devices[f"XT{bit}O"] = ("n", (resistor, f"G{bit}V", "OUTA"), WTW, LSW, 1)
        devices[f"XT{bit}V"] = ("n", (resistor, f"G{bit}O", "VG"), WTW, LSW, 1)
    else:
        devices[f"XT{bit}Q"] = ("n", (resistor, f"G{bit}V", middle), WTW, LSW, 1)
        devices[f"XT{bit}A"] = ("n", (middle, "GSPLIT", "OUTA"), WTW, LSW, 1)
        devices[f"XT{bit}B"] = ("n", (middle, "GTERM", "OUTB"), WTW, LSW, 1)
        devices[f"XT{bit}V"] = ("n", (resistor, f"G{bit}A", "VG"), WTW, LSW, 1)
        devices[f"XT{bit}W"] = ("n", (resistor, f"G{bit}B", "VG"), WTW, LSW, 1)
DUMMY = ("n", ("VSS", "VSS", "VSS"), WU, LU, 1)

# UNIT ARRAY
# Inner 7 by 5 grid with the replica at the centre. The two units of every leg, and of each
# termination, sit point-symmetric about the centre; the series units pair off in the middle row.
inner = [
    ["D", "XTUA", "XU6A", "XR34", "D", "XEUA", "D"],
    ["XU0A", "XU2A", "XU4A", "XU7A", "XU5A", "XU3A", "XU1A"],
    ["XR01", "XR12", "XR23", "XREP", "XR45", "XR56", "XR67"],
    ["XU1B", "XU3B", "XU5B", "XU7B", "XU4B", "XU2B", "XU0B"],
    ["D", "XEUB", "D", "D", "XU6B", "XTUB", "D"],
]
ring = ["D"] * 9
array_rows = [ring] + [["D"] + row + ["D"] for row in inner] + [ring]

# SWITCH AND TWIN GROUPS
switch_groups = []
for bit in range(7, -1, -1):
    group = [name for name in devices if name.startswith(f"XS{bit}")]
    series = 7 - bit
    if series == 3:
        group.append("XSPL")
    elif series < 7:
        group.append(f"XD{series}{series + 1}")
    switch_groups.append(group)
    if bit == 4:
        switch_groups.append(["XTUS"])
switch_groups.append(["XEUS"])
twin_groups = [[name for name in devices if name.startswith(f"XT{bit}")] for bit in range(7, -1, -1)]

# GEOMETRY RULES
SD_END, SD_INNER = 0.34, 0.38        # diffusion beyond the last gate, between two gates
ENDCAP = 0.18                        # gate beyond diffusion
SLOT = 8.2                           # unit pitch in the array
GAP = 1.0                            # between devices in a row
TRACK_WIDTH, TRACK_SPACE = 0.3, 0.32
WIDE_TRACK, WIDE_SPACE = 1.3, 0.4  # nets in series with the legs
WIDE_TRUNK = 2.4                   # Metal3 with a Metal4 strap
UNIT_STUB = 1.2                    # drain and source drops of a unit
VIA, VIA_SPACE = 0.19, 0.29        # one cut, and the spacing that any array may use
FIRST_TRACK = 0.95                   # below the diffusion
ROW_WIDTH = 75.0
ROW_NETS = 30


def snap(value):
    return round(value / GRID) * GRID


def carries_leg_current(net):
    return re.fullmatch(r"INA|INB|OUTA|OUTB|VG|VGL|N\d[DL]?|G\dM|TU[ML]|EU[ML]", net) is not None


cell = gdstk.Cell("ladder")


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer[0], datatype=layer[1]))


def contacts_along(x, y0, y1, vertical=True):
    """Square contacts at x (left edge) from y0 to y1, or along x when not vertical."""
    count = max(1, int((y1 - y0 - 0.16) / 0.36) + 1)
    start = (y0 + y1) / 2 - ((count - 1) * 0.36 + 0.16) / 2
    for index in range(count):
        position = snap(start + index * 0.36)
        x = snap(x)
        if vertical:
            rect(CONT, x, position, x + 0.16, position + 0.16)
        else:
            rect(CONT, position, x, position + 0.16, x + 0.16)


def via_array(layer, x0, y0, x1, y1, margin_x, margin_y):
    """As many cuts as fit in the box, centred, at least one."""
    pitch = VIA + VIA_SPACE
    columns = max(1, int((x1 - x0 - 2 * margin_x + VIA_SPACE) / pitch + 1e-6))
    rows = max(1, int((y1 - y0 - 2 * margin_y + VIA_SPACE) / pitch + 1e-6))
    left = snap((x0 + x1) / 2 - (columns * pitch - VIA_SPACE) / 2)
    low = snap((y0 + y1) / 2 - (rows * pitch - VIA_SPACE) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, low + row * pitch
            cell.add(gdstk.rectangle((x, y), (x + VIA, y + VIA), layer=layer[0], datatype=layer[1]))


def mos_width(length, fingers):
    return 2 * SD_END + fingers * length + (fingers - 1) * SD_INNER


def draw_mos(x, y, nets, width, length, fingers):
    """One nMOS with its gates joined below the diffusion; returns its terminals."""
    finger = snap(width / fingers)
    drain, gate, source = nets
    total = mos_width(length, fingers)
    rect(ACTIV, x, y, x + total, y + finger)
    terminals = []
    sd_left = x
    for index in range(fingers + 1):
        contact = sd_left + 0.07 if index == 0 else sd_left + 0.11
        contacts_along(contact, y + 0.07, y + finger - 0.07)
        rect(METAL1, contact, y, contact + 0.16, y + finger)
        net = source if index % 2 == 0 else drain
        if fingers == 1 and length > 2 * UNIT_STUB:
            # The drop widens under the gate, away from the gate contact.
            left, right = (contact, contact + UNIT_STUB) if index == 0 else (contact + 0.16 - UNIT_STUB, contact + 0.16)
            terminals.append(((left + right) / 2, y, net, UNIT_STUB))
        else:
            terminals.append((contact + 0.08, y, net, 0.16))
        gate_left = contact + 0.16 + 0.11
        if index < fingers:
            rect(GATPOLY, gate_left, y - 0.48, gate_left + length, y + finger + ENDCAP)
            sd_left = gate_left + length
    rect(GATPOLY, x - 0.55, y - 0.48, sd_left, y - 0.18)
    rect(CONT, x - 0.48, y - 0.41, x - 0.32, y - 0.25)
    rect(METAL1, x - 0.53, y - 0.46, x - 0.27, y - 0.20)
    terminals.append((x - 0.40, y - 0.20, gate, 0.26))
    return terminals, total, finger


def draw_rhigh(x, y, nets, length):
    """Horizontal rhigh, 0.5 um wide, with the kit's implant and block layers."""
    body = x + 0.61
    rect(GATPOLY, body - 0.43, y, body, y + 0.5)
    rect(GATPOLY, body + length, y, body + length + 0.43, y + 0.5)
    rect(POLYRES, body, y, body + length, y + 0.5)
    rect(HEATRES, body, y, body + length, y + 0.5)
    rect(SALBLOCK, body, y - 0.2, body + length, y + 0.7)
    for layer in (PSD, NSD):
        rect(layer, body - 0.61, y - 0.18, body + length + 0.61, y + 0.68)
    rect(EXTBLOCK, body - 0.61, y - 0.18, body + 0.18, y + 0.68)
    rect(EXTBLOCK, body, y - 0.2, body + length, y + 0.7)
    rect(EXTBLOCK, body + length - 0.18, y - 0.18, body + length + 0.61, y + 0.68)
    terminals = []
    for left, net in ((body - 0.36, nets[0]), (body + length + 0.20, nets[1])):
        rect(CONT, left, y + 0.17, left + 0.16, y + 0.33)
        rect(METAL1, left - 0.05, y + 0.12, left + 0.21, y + 0.38)
        terminals.append((left + 0.08, y + 0.12, net, 0.26))
    return terminals, length + 1.22, 0.5


def draw(name, x, y):
    kind, nets, width, length, fingers = DUMMY if name == "D" else devices[name]
    if kind == "r":
        return draw_rhigh(x + 0.4, y, nets, length)
    return draw_mos(x, y, nets, width, length, fingers)


def pack(groups):
    rows, current, nets = [], [], set()
    for group in groups:
        group_nets = {net for name in group for net in devices[name][1]}
        width = sum(mos_width(devices[n][3], devices[n][4]) + GAP + 0.55 for n in group)
        used = sum(mos_width(devices[n][3], devices[n][4]) + GAP + 0.55 for n in current)
        if current and (used + width > ROW_WIDTH or len(nets | group_nets) > ROW_NETS):
            rows.append(current)
            current, nets = [], set()
        current += group
        nets |= group_nets
    rows.append(current)
    return rows


# PLACEMENT
# Rows run from the top down. Every row has its own channel below it: one Metal2 track per net,
# then a substrate tie. Metal1 stubs drop from each terminal to its net's track.
# Only the array and switch rows carry leg current; a twin row's tracks carry tens of nA and stay
# narrow, so that the buses there keep their coupling to the gate lines small.
rows = ([(row, True, True) for row in array_rows] + [(row, False, True) for row in pack(switch_groups)]
        + [(row, False, False) for row in pack(twin_groups)])
limit = WU + ENDCAP
channels = []
right_edge = 0.0
for row, slotted, leg_rows in rows:
    height = WU if slotted else max(devices[name][2] / devices[name][4] for name in row)
    y = snap(limit - ENDCAP - height)
    x, placed = 0.0, []
    for name in row:
        terminals, width, height = draw(name, x + 0.55, y)
        placed += terminals
        x = x + SLOT if slotted else x + width + GAP + 0.55 + (0.8 if devices.get(name, DUMMY)[0] == "r" else 0)
        right_edge = max(right_edge, x)
    nets = []
    for _, _, net, _ in placed:
        if net != "VSS" and net not in nets:
            nets.append(net)
    track_y, edge = {}, y - FIRST_TRACK + TRACK_WIDTH / 2
    for net in nets:
        wide = leg_rows and carries_leg_current(net)
        width = WIDE_TRACK if wide else TRACK_WIDTH
        track_y[net] = (edge - width / 2, width)
        edge -= width + (WIDE_SPACE if wide else TRACK_SPACE)
    tie_y = edge - 0.3
    channels.append((placed, track_y, tie_y))
    limit = tie_y - 1.05

# TRUNKS
rows_of = {}
for placed, track_y, _ in channels:
    for net, track in track_y.items():
        rows_of.setdefault(net, []).append(track)
# Grounded trunks keep the switch gate lines off the output buses.
trunk_nets = [net for net in rows_of if net in PORTS or len(rows_of[net]) > 1]
gates = [net for net in trunk_nets if net.startswith("G") and net in PORTS]
others = [net for net in trunk_nets if net not in gates and net not in ("VG", "OUTA", "OUTB")]
# The buses and gate lines take the trunks nearest the rows, so that the twin rows' tracks, where
# they run side by side, stay short.
order = ["shield0", "VG", "shield1", "OUTA", "shield2", "OUTB", "shield3"] + gates + ["shield4"] + others
trunk_x, trunk_width, edge = {}, {}, right_edge + 1.0
for net in order:
    wide = carries_leg_current(net)
    trunk_width[net] = WIDE_TRUNK if wide else TRACK_WIDTH
    trunk_x[net] = edge + trunk_width[net] / 2
    edge += trunk_width[net] + (WIDE_SPACE if wide else TRACK_SPACE)
width_all = edge + 0.5
bottom = channels[-1][2] - 1.0

# ROUTING
# Every drop lands on its track through a column of Via1 cuts, and every track meets its trunk
# through an array of Via2 and, on a strapped trunk, Via3 cuts.
for placed, track_y, tie_y in channels:
    for x, top, net, stub in placed:
        if net == "VSS":
            rect(METAL1, x - stub / 2, top, x + stub / 2, tie_y + 0.2)
            continue
        track, width = track_y[net]
        pad = max(stub, 0.21)
        rect(METAL1, x - stub / 2, top, x + stub / 2, track - width / 2)
        rect(METAL1, x - pad / 2, track - width / 2, x + pad / 2, track + width / 2)
        via_array(VIA1, x - pad / 2, track - width / 2, x + pad / 2, track + width / 2, 0.01, 0.06)
    for net, (track, width) in track_y.items():
        ends = [x - max(stub, 0.21) / 2 - 0.2 for x, _, n, stub in placed if n == net]
        ends += [x + max(stub, 0.21) / 2 + 0.2 for x, _, n, stub in placed if n == net]
        if net in trunk_x:
            ends += [trunk_x[net] - trunk_width[net] / 2, trunk_x[net] + trunk_width[net] / 2]
        rect(METAL2, min(ends), track - width / 2, max(ends), track + width / 2)
        if net in trunk_x:
            half = trunk_width[net] / 2 if width == WIDE_TRACK or not carries_leg_current(net) else TRACK_WIDTH / 2
            box = (trunk_x[net] - half, track - width / 2, trunk_x[net] + half, track + width / 2)
            via_array(VIA2, *box, 0.06, 0.06)
            if width == WIDE_TRACK:
                via_array(VIA3, *box, 0.06, 0.06)
    rect(ACTIV, -1.2, tie_y, width_all + 0.2, tie_y + 0.4)
    rect(SUBSTRATE, -1.2, tie_y, width_all + 0.2, tie_y + 0.4)
    rect(PSD, -1.1, tie_y - 0.1, width_all + 0.1, tie_y + 0.5)
    rect(METAL1, -1.2, tie_y + 0.05, width_all + 0.2, tie_y + 0.35)
    contacts_along(tie_y + 0.12, 0.0, width_all - 0.5, vertical=False)
for net, x in trunk_x.items():
    if net.startswith("shield"):
        rect(METAL3, x - TRACK_WIDTH / 2, bottom + 0.05, x + TRACK_WIDTH / 2, channels[0][2] + 0.35)
        for _, _, tie_y in channels:
            rect(METAL2, x - 0.3, tie_y + 0.05, x + 0.3, tie_y + 0.35)
            rect(VIA1, x - 0.095, tie_y + 0.105, x + 0.095, tie_y + 0.295)
            rect(VIA2, x - 0.095, tie_y + 0.105, x + 0.095, tie_y + 0.295)
        continue
    # A strapped trunk narrows below its last wide track.
    half = trunk_width[net] / 2
    low = min(track - width / 2 for track, width in rows_of[net])
    high = max(track + width / 2 for track, width in rows_of[net])
    wide = [track - width / 2 for track, width in rows_of[net] if width == WIDE_TRACK]
    if wide:
        rect(METAL3, x - half, min(wide), x + half, high)
        rect(METAL4, x - half, min(wide), x + half, high)
        rect(METAL3, x - TRACK_WIDTH / 2, low, x + TRACK_WIDTH / 2, high)
    else:
        rect(METAL3, x - half, low, x + half, high)
    if net in PORTS:
        top = max(track for track, _ in rows_of[net])
        cell.add(gdstk.Label(net, (snap(x), snap(top)), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

# SUBSTRATE RING
ring_top = 0.0 + WU + ENDCAP + 1.2
for x0, y0, x1, y1 in ((-1.4, ring_top, width_all + 0.4, ring_top + 0.4),
                       (-1.4, bottom, -1.0, ring_top + 0.4),
                       (width_all, bottom, width_all + 0.4, ring_top + 0.4),
                       (-1.4, bottom, width_all + 0.4, bottom + 0.4)):
    rect(ACTIV, x0, y0, x1, y1)
    rect(SUBSTRATE, x0, y0, x1, y1)
    rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    rect(METAL1, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
contacts_along(ring_top + 0.12, 0.0, width_all - 0.5, vertical=False)
contacts_along(bottom + 0.12, 0.0, width_all - 0.5, vertical=False)
contacts_along(-1.28, bottom + 0.5, ring_top - 0.1)
contacts_along(width_all + 0.12, bottom + 0.5, ring_top - 0.1)
cell.add(gdstk.Label("VSS", (snap(width_all / 2), snap(ring_top + 0.2)), layer=METAL1_TEXT[0],
                     texttype=METAL1_TEXT[1]))

output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ladder.gds"
os.makedirs(os.path.dirname(output), exist_ok=True)
library = gdstk.Library("ladder")
library.add(cell)
library.write_gds(output)
print(f"{output}: {width_all + 1.8:.1f} um by {ring_top + 0.4 - bottom:.1f} um, {len(devices)} devices")
