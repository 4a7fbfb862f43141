"""Layout of waidrive_core, drawn with gdstk around the kit's KLayout PCells."""
import os
import subprocess
import sys
from itertools import accumulate
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"


# PCELL
# Run as `core.py pcell KIND OUT.gds NAME=VALUE ...` by the interpreter that has the klayout
# module; the kit's PCells are made one at a time, each in its own process.
def pcell(kind, out, settings):
    sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    layout = pya.Layout()
    declaration = pya.Library.library_by_name("SG13_dev").layout().pcell_declaration(kind)
    values = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
    values.update(settings)
    top = layout.create_cell("top")
    device = layout.create_cell(kind, "SG13_dev", values)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    layout.write(out)


if __name__ == "__main__" and len(sys.argv) > 1 and sys.argv[1] == "pcell":
    pcell(sys.argv[2], sys.argv[3], dict(item.split("=", 1) for item in sys.argv[4:]))
    sys.exit(0)

import gdstk  # noqa: E402

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}

OUT = Path("build/gds")
CACHE = OUT / "pcells"
library = gdstk.Library("waidrive_core")
top = library.new_cell("waidrive_core")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1, cell=None):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    (cell or top).add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def vias(x, y, low, high, columns=1, rows=1):
    """A via stack from metal low to metal high, centred on (x, y); a lone via gets a 0.4 um pad for the area rule."""
    for level in range(low, high):
        size, pitch = (0.42, 0.84) if level == 5 else (0.19, 0.41)
        width, height = (columns - 1) * pitch + size, (rows - 1) * pitch + size
        for column in range(columns):
            for row in range(rows):
                cx, cy = x - width / 2 + size / 2 + column * pitch, y - height / 2 + size / 2 + row * pitch
                box(VIA[level], cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        for metal, margin in ((level, 0.1 if level == 5 else 0.105), (level + 1, 0.42 if level == 5 else 0.105)):
            box(METAL[metal], x - width / 2 - margin, y - height / 2 - margin, x + width / 2 + margin, y + height / 2 + margin)


# DEVICES
class Device:
    """A PCell with its geometry: fingers of active along y from 0 to finger, strips of Metal1 on each diffusion."""

    def __init__(self, kind, **settings):
        name = "_".join([kind] + [f"{key}{value}" for key, value in sorted(settings.items())]).replace(".", "p")
        gds = CACHE / f"{name}.gds"
        if not gds.exists():
            CACHE.mkdir(parents=True, exist_ok=True)
            python = os.environ.get("PYTHON_EXE", "python3")
            subprocess.run([python, __file__, "pcell", kind, str(gds)] + [f"{k}={v}" for k, v in settings.items()], check=True)
        cell = next((cell for cell in library.cells if cell.name == name), None)
        if cell is None:
            cell = next(cell for cell in gdstk.read_gds(str(gds)).cells if cell.name == kind)
            cell.name = name
            cell.remove(*cell.labels)
            library.add(cell)
        self.cell, self.kind = cell, kind
        shapes = lambda layer: [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
        if not shapes(ACTIV):
            return
        (self.x0, self.y0), (self.x1, self.y1) = max(shapes(ACTIV), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        self.strips = sorted((b[0][0] + b[1][0]) / 2 for b in shapes(METAL[1]))
        self.gates = sorted((b[0][0], b[1][0]) for b in shapes(GATPOLY))
        self.width, self.finger = self.x1 - self.x0, self.y1 - self.y0


def mos(device, x, y, top_net, gate_net, bottom_net):
    """Place a MOS with active from (x, y); odd strips join a Metal1 bar above, even strips one below.

    The gates join a poly bar above the active, which contacts a Metal2 bar. Returns the places
    where each terminal can be reached: (x, y, metal) for the gate bar (2), top bar (1) and bottom bar (2).
    """
    top.add(gdstk.Reference(device.cell, (snap(x), snap(y))))
    strips = [x + s for s in device.strips]
    height = device.finger
    lower, upper = strips[0::2], strips[1::2]
    left = min(lower[0] - 0.15, x + device.gates[0][0])
    right = max(lower[-1] + 0.15, x + device.gates[-1][1])

    # GATE
    box(GATPOLY, left, y + height + 0.18, right, y + height + 0.48)
    for strip in lower:
        box(CONT, strip - 0.08, y + height + 0.25, strip + 0.08, y + height + 0.41)
        box(METAL[1], strip - 0.15, y + height + 0.19, strip + 0.15, y + height + 0.49)
        box(VIA[1], strip - 0.095, y + height + 0.245, strip + 0.095, y + height + 0.435)
    box(METAL[2], left, y + height + 0.19, right, y + height + 0.49)

    # TOP AND BOTTOM TERMINALS
    for strip in upper:
        box(METAL[1], strip - 0.08, y + height, strip + 0.08, y + height + 1.15)
    box(METAL[1], upper[0] - 0.2, y + height + 0.75, upper[-1] + 0.2, y + height + 1.15)
    for strip in lower:
        box(METAL[1], strip - 0.08, y - 0.5, strip + 0.08, y)
    box(METAL[1], lower[0] - 0.2, y - 0.9, lower[-1] + 0.2, y - 0.5)
    box(METAL[2], lower[0] - 0.2, y - 0.9, lower[-1] + 0.2, y - 0.5)
    for via in range(int((lower[-1] - lower[0]) / 0.5) + 1):
        cx = lower[0] + via * 0.5 if len(lower) > 1 else lower[0]
        box(VIA[1], cx - 0.095, y - 0.795, cx + 0.095, y - 0.605)
    nets = {"gate": gate_net, "top": top_net, "bottom": bottom_net}
    return Terminals(nets, (left, right, y + height + 0.34), (upper[0], upper[-1], y + height + 0.95), (lower[0], lower[-1], y - 0.7))


class Terminals:
    def __init__(self, nets, gate, upper, lower):
        self.nets, self.gate, self.upper, self.lower = nets, gate, upper, lower


# ROUTING
# Metal3 runs along the channels between rows, Metal2 drops from the device bars to it,
# and Metal4 climbs between channels. Each net has one track a channel.
class Channel:
    def __init__(self, top_y, nets, pitch=1.2, width=0.6):
        self.y = {net: top_y - (index + 0.5) * pitch for index, net in enumerate(nets)}
        self.bottom, self.width, self.span, self.pads = top_y - len(nets) * pitch, width, {}, {}

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def draw(self):
        for net, (low, high) in self.span.items():
            box(METAL[3], low - 0.4, self.y[net] - self.width / 2, high + 0.4, self.y[net] + self.width / 2)


def drop(channel, net, x, y, metal):
    """Metal2 from a bar at height y (on Metal1 or Metal2) to the net's track."""
    if metal == 1:
        vias(x, y, 1, 2)
    track = channel.y[net]
    if abs(y - track) > 0.01:
        box(METAL[2], x - 0.15, min(y, track), x + 0.15, max(y, track))
    near = [other for other in channel.pads.setdefault(net, []) if abs(other - x) < 1.0]
    for other in near:
        box(METAL[2], min(x, other), track - 0.2, max(x, other), track + 0.2)
    if not near:
        vias(x, track, 2, 3)
        channel.pads[net].append(x)
    channel.reach(net, x)


def gate_up(unit, channel, x=None):
    left, right, y = unit.gate
    drop(channel, unit.nets["gate"], x if x is not None else left + 0.15, y, 2)


def top_up(unit, channel, x=None):
    left, right, y = unit.upper
    drop(channel, unit.nets["top"], x if x is not None else right, y, 1)


def bottom_down(unit, channel, x=None):
    left, right, y = unit.lower
    drop(channel, unit.nets["bottom"], x if x is not None else (left + right) / 2, y, 2)


def shorted(unit):
    """A dummy: gate and bottom bar joined to the top bar."""
    left, right, y = unit.upper
    box(METAL[2], left - 0.15, unit.gate[2], left + 0.15, y)
    vias(left, y, 1, 2)
    x = right
    vias(x, y, 1, 3)
    vias(x, unit.lower[2], 2, 3)
    box(METAL[3], x - 0.15, unit.lower[2], x + 0.15, y)


def riser(net, x, *channels):
    """Metal4 at x through the net's track in each channel."""
    ys = [channel.y[net] for channel in channels]
    box(METAL[4], x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
    for channel in channels:
        vias(x, channel.y[net], 3, 4)
        channel.reach(net, x)


def rail(x0, x1, y0, y1, tap, taps=None):
    """A Metal1 rail with a row of substrate (p) or well (n) contacts along its middle, or along taps only."""
    box(METAL[1], x0, y0, x1, y1)
    x0, x1 = taps or (x0, x1)
    middle = (y0 + y1) / 2
    box(ACTIV, x0 + 0.2, middle - 0.3, x1 - 0.2, middle + 0.3)
    if tap == "p":
        box(PSD, x0 + 0.1, middle - 0.4, x1 - 0.1, middle + 0.4)
    count = int((x1 - x0 - 0.9) / 0.5)
    for index in range(count + 1):
        cx = x0 + 0.3 + 0.08 + index * 0.5
        box(CONT, cx - 0.08, middle - 0.08, cx + 0.08, middle + 0.08)


def ties(xs, y0, y1, low):
    """A column of substrate contacts at each x, its active from y0 to y1 and its Metal1 down to a rail that ends at low.

    Set in the gaps between NMOS units, so that no part of their long fingers lies more than 20 um
    from a substrate tie (LU.b), at least 0.7 um from the units' active and 0.43 um from their
    ThickGateOx.
    """
    for x in xs:
        box(ACTIV, x - 0.3, y0, x + 0.3, y1)
        box(PSD, x - 0.4, y0 - 0.1, x + 0.4, y1 + 0.1)
        box(METAL[1], x - 0.18, low, x + 0.18, y1 - 0.05)
        for index in range(int((y1 - y0 - 0.46) / 0.5) + 1):
            cy = y0 + 0.15 + index * 0.5
            box(CONT, x - 0.08, cy, x + 0.08, cy + 0.16)


def label(net, x, y, metal):
    top.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABEL[metal][0], texttype=LABEL[metal][1]))


# OUTPUT STAGE
# The K mirror is one row of 24 units in ABBA groups, the second half mirrored (BAAB), so each
# side's centroid is the row's centre, with M5 and M6 the two middle units. The cascodes of
# each unit sit below it in the same column.
MIRROR = Device("pmosHV", w="192u", l="1.2u", ng="6")
REPLICA = Device("pmosHV", w="48u", l="1.2u", ng="2")
CASCODE = Device("pmosHV", w="48u", l="0.5u", ng="2")
REPLICA_CASCODE = Device("pmosHV", w="12u", l="0.5u", ng="1")
NCASCODE = Device("nmosHV", w="200u", l="1u", ng="4")
NREPLICA = Device("nmosHV", w="36.4u", l="1u", ng="1")
SINK = Device("nmosHV", w="450u", l="3u", ng="4")
SINK_REPLICA = Device("nmosHV", w="217u", l="3u", ng="2")
CM_UNIT = Device("nmosHV", w="4u", l="2u", ng="1")

groups = ["ABBA"] * 3 + ["BAAB"] * 3
sides = "".join(groups)
pitch = MIRROR.width + 1.2
columns = ["Q", "D"] + list(sides) + ["D", "Q"]
x_of = [index * pitch for index in range(len(columns))]
mirror_y = 0.0
rows_x0, rows_x1 = -4.0, x_of[-1] + MIRROR.width + 4.0

# MIRROR ROW
vfp_vfn = Channel(mirror_y + MIRROR.finger + 4.6, ["vfp", "vfn"])
channel_a = Channel(mirror_y - 2.9, ["ep", "en", "vcp"])
mirror_units, cascode_units = [], []
for index, (kind, x) in enumerate(zip(columns, x_of)):
    side = "p" if (kind == "A" or (kind == "Q" and index == 0)) else "n"
    if kind == "Q":
        device, cascode = REPLICA, REPLICA_CASCODE
        drain = "q" + side
        cascode_nets = ("q" + side, "vcp", "vbr")
    elif kind == "D":
        device, cascode, drain, cascode_nets = MIRROR, CASCODE, "vdd", ("vdd", "vdd", "vdd")
    else:
        device, cascode = MIRROR, CASCODE
        middle = index in (13, 14)
        drain = ("d" if middle else "e") + side
        cascode_nets = (drain, "vcp", ("x" if middle else "out") + side)
    dx = x + (MIRROR.width - device.width) / 2
    unit = mos(device, dx, mirror_y, "vdd", "vf" + side, drain)
    if device.finger < MIRROR.finger:
        box(METAL[1], unit.upper[1] - 0.2, unit.upper[2], unit.upper[1] + 0.2, mirror_y + MIRROR.finger + 1.0)
    mirror_units.append((kind, unit))
    cascode_units.append((kind, cascode, dx + (device.width - cascode.width) / 2, cascode_nets))

mirror_top = mirror_y + MIRROR.finger
rail(rows_x0, rows_x1, mirror_top + 0.75, mirror_top + 2.6, "n")
rail(rows_x0, rows_x1, mirror_y - 2.7, mirror_y - 1.6, "n")

# CASCODE ROW
cascode_y = channel_a.bottom - 0.6 - 1.15 - CASCODE.finger
channel_b = Channel(cascode_y - 3.0, ["outp", "outn", "xp", "xn", "vbr", "vcn"])
for (kind, unit), (_, cascode, cx, nets) in zip(mirror_units, cascode_units):
    lower = cascode_y + CASCODE.finger - cascode.finger
    below = mos(cascode, cx, lower, *nets)
    link_x = below.upper[1]
    left, right, y = unit.lower
    box(METAL[2], link_x - 0.15, below.upper[2], link_x + 0.15, y)
    vias(link_x, below.upper[2], 1, 2)
    if below.nets["top"] in channel_a.y:
        drop(channel_a, below.nets["top"], link_x, channel_a.y[below.nets["top"]], 2)
    if kind == "D":
        shorted(unit)
        shorted(below)
    else:
        gate_up(unit, vfp_vfn)
        gate_up(below, channel_a)
        bottom_down(below, channel_b)
rail(rows_x0, rows_x1, cascode_y - 2.7, cascode_y - 1.6, "n")
box(NWELL, rows_x0 - 0.6, cascode_y - 3.4, rows_x1 + 0.6, mirror_top + 3.1)
box(TGO, rows_x0 + 2.0, cascode_y - 0.8, rows_x1 - 2.0, cascode_y + CASCODE.finger + 0.8)
box(TGO, rows_x0 + 2.0, mirror_y - 0.8, rows_x1 - 2.0, mirror_top + 0.8)
box(PSD, rows_x0 + 2.2, cascode_y - 0.4, rows_x1 - 2.2, cascode_y + CASCODE.finger + 0.4)
box(PSD, rows_x0 + 2.2, mirror_y - 0.4, rows_x1 - 2.2, mirror_top + 0.4)


# NMOS CASCODE ROW
# ABBA BAAB again, with the replica cascode between the halves
ncascode_y = channel_b.bottom - 1.6 - 1.15 - NCASCODE.finger
ncascode_order = list("ABBA") + ["R"] + list("BAAB")
ncascode_pitch = NCASCODE.width + 2.0
ncascode_x0 = (x_of[0] + x_of[-1] + MIRROR.width) / 2 - len(ncascode_order) * ncascode_pitch / 2
channel_c = Channel(ncascode_y - 2.9, ["sp", "sn", "rs", "vbr"])
for index, kind in enumerate(ncascode_order):
    x = ncascode_x0 + index * ncascode_pitch
    if kind == "R":
        unit = mos(NREPLICA, x + (NCASCODE.width - NREPLICA.width) / 2, ncascode_y, "vbr", "vcn", "rs")
    else:
        side = "p" if kind == "A" else "n"
        unit = mos(NCASCODE, x, ncascode_y, "out" + side, "vcn", "s" + side)
    gate_up(unit, channel_b)
    top_up(unit, channel_b)
    bottom_down(unit, channel_c)
rail(rows_x0, rows_x1, ncascode_y + NCASCODE.finger + 1.6, ncascode_y + NCASCODE.finger + 2.4, "p")
rail(rows_x0, rows_x1, ncascode_y - 2.5, ncascode_y - 1.6, "p")
# a substrate-tie column on each side of every unit, joined to the rail below
ncascode_gap = ncascode_pitch - NCASCODE.width
ties([ncascode_x0 - ncascode_gap / 2 + index * ncascode_pitch for index in range(len(ncascode_order) + 1)],
     ncascode_y, ncascode_y + NCASCODE.finger, ncascode_y - 1.6)

# SINK ARRAY
# Two rows of ten M11 and M12 units, alternating, the second row the mirror of the first, so both
# sides share one centroid. The replica MR11 sits at the centre of the first row and a shorted copy
# of it at the centre of the second, to keep the rows alike. The sources sit on a substrate-tap rail.
centre = (x_of[0] + x_of[-1] + MIRROR.width) / 2
sink_gap = 2.0


def sink_row(order, y, channel):
    widths = [SINK_REPLICA.width if kind in "RS" else SINK.width for kind in order]
    x = sink_span[0] + 1.5
    # a substrate-tie column on each side of every unit, joined to the source rail below
    edges = list(accumulate((width + sink_gap for width in widths), initial=x - sink_gap / 2))
    ties(edges, y, y + SINK.finger, y - 0.9)
    for kind, width in zip(order, widths):
        if kind == "R":
            unit = mos(SINK_REPLICA, x, y, "rs", "vbr", "vss")
        elif kind == "S":
            unit = mos(SINK_REPLICA, x, y, "vss", "vss", "vss")
            shorted(unit)
        else:
            unit = mos(SINK, x, y, "s" + ("p" if kind == "A" else "n"), "vbr", "vss")
        if kind != "S":
            gate_up(unit, channel)
            top_up(unit, channel)
        x += width + sink_gap
    rail(rows_x0, rows_x1, y - 2.7, y - 0.9, "p", taps=sink_span)


sink_width = 10 * SINK.width + SINK_REPLICA.width + 10 * sink_gap
sink_span = (centre - sink_width / 2 - 1.5, centre + sink_width / 2 + 1.5)
sink1_y = channel_c.bottom - 1.6 - max(SINK.finger, SINK_REPLICA.finger)
sink_row("ABABARBABAB", sink1_y, channel_c)
channel_d = Channel(sink1_y - 3.0, ["sp", "sn", "vbr"])
sink2_y = channel_d.bottom - 1.6 - max(SINK.finger, SINK_REPLICA.finger)
sink_row("BABABSABABA", sink2_y, channel_d)

# COMMON-MODE UNITS
# Sixteen 4 um units in ABBA groups under the sinks, half on each side
channel_e = Channel(sink2_y - 3.0, ["sp", "sn", "vcmc_sink"])
units_y = channel_e.bottom - 1.6 - CM_UNIT.finger
units_gap = 1.6
units_x = centre - (16 * CM_UNIT.width + 15 * units_gap) / 2
for index, kind in enumerate("ABBA" * 4):
    unit = mos(CM_UNIT, units_x + index * (CM_UNIT.width + units_gap), units_y,
               "s" + ("p" if kind == "A" else "n"), "vcmc_sink", "vss")
    gate_up(unit, channel_e)
    top_up(unit, channel_e)
rail(rows_x0, rows_x1, units_y - 2.7, units_y - 0.9, "p", taps=sink_span)
array_bottom = units_y - 2.7

# SINK RISERS
riser("vbr", centre, channel_b, channel_c, channel_d)
for x, net in ((centre - 90, "sn"), (centre - 30, "sp"), (centre + 30, "sn"), (centre + 90, "sp")):
    riser(net, x, channel_c, channel_d, channel_e)

# CAPACITORS OVER THE SINKS
# Bottom plates on Metal5 to vss through stacks on the upper sink rail; top plates leave on TopMetal1
CVCN = Device("cmim", w="58u", l="58u")
caps = [(CVCN, "vcn"), (CVCN, "vcn")]
caps_width = sum(float(cap.cell.bounding_box()[1][0] - cap.cell.bounding_box()[0][0]) for cap, _ in caps) + 3.0 * (len(caps) - 1)
x = centre - caps_width / 2 + 0.6
plates = {}
for cap, net in caps:
    size = cap.cell.bounding_box()[1][0] - 0.6
    y = sink1_y - 1.8 - size + 3.0
    top.add(gdstk.Reference(cap.cell, (snap(x), snap(y))))
    for offset in (0.25, 0.75):
        vias(x + size * offset, sink1_y - 1.8, 1, 5, columns=2)
    plates.setdefault(net, []).append((x, y, size))
    x += size + 1.2 + 3.0
for x0, y0, size in plates["vcn"]:
    strap_x = x0 + size / 2
    box(METAL[6], strap_x - 1.0, y0 + size - 1.0, strap_x + 1.0, channel_b.y["vcn"] + 1.0)
    vias(strap_x, channel_b.y["vcn"], 3, 6)
    channel_b.reach("vcn", strap_x)


# COMMON-MODE AMPLIFIER AND FOLLOWERS
# One row of PMOS: A1, the amplifier A3 and A2, with A1 and A2 mirror images about the row's centre.
# The input pairs of A1 and A2 sit in wells of their own, tied to their tails by the rail beneath.
# The NMOS mirrors and diodes follow in a row below, in the same order.
TAIL = Device("pmosHV", w="3u", l="3.5u", ng="1")
TAIL_F = Device("pmosHV", w="1.32u", l="3.5u", ng="1")
TAIL_M = Device("pmosHV", w="2.75u", l="3.5u", ng="1")
TAIL_S4 = Device("pmosHV", w="1.95u", l="3.5u", ng="1")
FAST = Device("pmosHV", w="12u", l="0.5u", ng="1")
MID = Device("pmosHV", w="30u", l="0.5u", ng="4")
SLOW = Device("pmosHV", w="120u", l="0.5u", ng="12")
FOLLOWER = Device("pmosHV", w="48u", l="0.5u", ng="6")
BUFFER_MIRROR = Device("nmosHV", w="4u", l="2u", ng="1")
AMP_DIODE = Device("nmosHV", w="2u", l="2u", ng="1")

channel_f = Channel(array_bottom - 0.6, ["vbuf", "outp", "a1_inn", "mirror1", "bp", "mid", "vcm", "lagm", "lags",
                                          "dump", "vcmc_amp", "mirror2", "bn", "outn", "a1_tail", "a2_tail"])
amp_y = channel_f.bottom - 2.4 - FAST.finger - 1.15
a1_tails = [(TAIL, ("vdd", "vbuf", "a1_tail"))] * 5
a2_tails = [(TAIL, ("vdd", "vbuf", "a2_tail"))] * 5
amp_row = [(TAIL, ("vdd", "vbuf", "tails")), (TAIL, ("vdd", "vbuf", "tails")), (TAIL_M, ("vdd", "vbuf", "tailm")),
           (SLOW, ("dump", "lags", "tails")), (MID, ("dump", "lagm", "tailm")), (FAST, ("dump", "mid", "tailf")),
           (FAST, ("vcmc_amp", "vcm", "tailf")), (MID, ("vcmc_amp", "vcm", "tailm")), (SLOW, ("vcmc_amp", "vcm", "tails")),
           (TAIL_F, ("vdd", "vbuf", "tailf")), (TAIL, ("vdd", "vbuf", "tails")), (TAIL_S4, ("vdd", "vbuf", "tails"))]
a1_pair = [(FOLLOWER, ("bp", "a1_inn", "a1_tail")), (FOLLOWER, ("mirror1", "outp", "a1_tail"))]
a2_pair = [(FOLLOWER, ("mirror2", "outn", "a2_tail")), (FOLLOWER, ("bn", "bn", "a2_tail"))]
groups_p = [a1_pair, a1_tails + amp_row + a2_tails, a2_pair]
p_gap, well_gap = 1.2, 4.4
p_width = sum(d.width for g in groups_p for d, _ in g) + p_gap * sum(len(g) - 1 for g in groups_p) + 2 * well_gap
x = centre - p_width / 2
channel_g = Channel(amp_y - 3.2, ["a1_tail", "tailf", "tailm", "tails", "a2_tail", "mirror1", "bp", "dump",
                                  "vcmc_amp", "mirror2", "bn"])
rail_y0, rail_y1 = amp_y + FAST.finger + 1.55, amp_y + FAST.finger + 2.75
box(METAL[1], rows_x0, rail_y0, rows_x1, rail_y1)
wells = []
for group in groups_p:
    x_start = x
    for device, nets in group:
        unit = mos(device, x, amp_y, *nets)
        gate_up(unit, channel_f)
        if nets[0] == "vdd":
            strip = unit.upper[1]
            box(METAL[1], strip - 0.2, unit.upper[2], strip + 0.2, rail_y0 + 0.1)
        else:
            top_up(unit, channel_f)
        bottom_down(unit, channel_g)
        x += device.width + p_gap
    wells.append((x_start, x - p_gap))
    x += well_gap - p_gap
for (x0, x1), tie in zip(wells, ("a1_tail", "vdd", "a2_tail")):
    if tie == "vdd":
        rail(x0, x1, rail_y0, rail_y1, "n")
        box(NWELL, x0 - 0.9, amp_y - 0.9, x1 + 0.9, rail_y1 + 0.9)
    else:
        rail(x0 - 0.3, x1 + 0.3, amp_y - 2.6, amp_y - 0.9, "n")
        box(NWELL, x0 - 0.9, amp_y - 3.5, x1 + 0.9, amp_y + FOLLOWER.finger + 0.9)
box(TGO, wells[0][0] - 0.9, amp_y - 3.5, wells[-1][1] + 0.9, rail_y1 + 0.9)

# NMOS ROW
n_y = channel_g.bottom - 1.6 - BUFFER_MIRROR.finger
n_gap = 1.6
a1_n = [(BUFFER_MIRROR, ("bp", "mirror1", "vss")), (BUFFER_MIRROR, ("mirror1", "mirror1", "vss"))]
a2_n = [(BUFFER_MIRROR, ("mirror2", "mirror2", "vss")), (BUFFER_MIRROR, ("bn", "mirror2", "vss"))]
amp_n = [(AMP_DIODE, ("vcmc_amp", "vcmc_amp", "vss")), (AMP_DIODE, ("dump", "dump", "vss")),
         (AMP_DIODE, ("dump", "dump", "vss")), (AMP_DIODE, ("vcmc_amp", "vcmc_amp", "vss"))]
amp_n_width = sum(d.width for d, _ in amp_n) + n_gap * (len(amp_n) - 1)
pair_n_width = 2 * BUFFER_MIRROR.width + n_gap
for group, x in ((a1_n, wells[0][0]), (amp_n, centre - amp_n_width / 2), (a2_n, wells[-1][1] - pair_n_width)):
    for device, nets in group:
        unit = mos(device, x, n_y, *nets)
        gate_up(unit, channel_g)
        top_up(unit, channel_g)
        x += device.width + n_gap
rail(rows_x0, rows_x1, n_y - 2.7, n_y - 0.9, "p")

# BAND RISERS
for net, x in (("a1_tail", wells[0][0] + 2.0), ("a2_tail", wells[-1][1] - 2.0)):
    riser(net, x, channel_f, channel_g)
for net, x in (("mirror1", wells[0][1] + 3.0), ("bp", wells[0][1] + 6.0), ("dump", centre - 12.0),
               ("vcmc_amp", centre + 12.0), ("mirror2", wells[-1][0] - 3.0), ("bn", wells[-1][0] - 6.0)):
    riser(net, x, channel_f, channel_g)
riser("outp", centre - 150.0, channel_b, channel_f)
riser("outn", centre + 150.0, channel_b, channel_f)


# RESISTORS
# Beside the sinks, under the rails that cross there without taps: the slow and medium filter
# resistors of A3 on the left, Rdm and the sense pair on the right. Every chain ends at the
# bottom, over channel F. The sense pair is interdigitated ABBAABBA with a shorted dummy at each
# end, tied to vss.
res_y = array_bottom + 2.6
left_x, right_x = rows_x0 + 7.0, sink_span[1] + 3.0
SLOW_CHAIN = Device("rhigh", w="0.5u", l="210u", b="0", NumberOfSegments="16")
MID_CHAIN = Device("rhigh", w="0.5u", l="210u", b="0", NumberOfSegments="4")
RDM_CHAIN = Device("rhigh", w="0.5u", l="84.5u", NumberOfSegments="4")
SENSE = Device("rhigh", w="1u", l="28.6u", b="0")
pad_y = res_y - 0.28
for chain, segments, nets, x in ((SLOW_CHAIN, 16, ("mid", "lags"), left_x), (MID_CHAIN, 4, ("mid", "lagm"), left_x + 34.0),
                                 (RDM_CHAIN, 4, ("outp", "outn"), right_x)):
    top.add(gdstk.Reference(chain.cell, (snap(x), snap(res_y))))
    drop(channel_f, nets[0], x + 0.25, pad_y, 1)
    drop(channel_f, nets[1], x + 0.25 + 2.0 * (segments - 1), pad_y, 1)
sense_x = [right_x + 10.2 + index * 2.4 for index in range(10)]
sense_top = res_y + 28.6 + 0.28
for index, kind in enumerate("DABBAABBAD"):
    top.add(gdstk.Reference(SENSE.cell, (snap(sense_x[index]), snap(res_y))))
middle = [position + 0.5 for position in sense_x]
for a, b in ((2, 3), (6, 7)):
    box(METAL[1], middle[a], sense_top - 0.13, middle[b], sense_top + 0.13)
box(METAL[1], middle[4], pad_y - 0.13, middle[5], pad_y + 0.13)
for a, b, y in ((1, 4, sense_top), (5, 8, sense_top), (3, 6, pad_y)):
    vias(middle[a], y, 1, 2)
    vias(middle[b], y, 1, 2)
    box(METAL[2], middle[a], y - 0.2, middle[b], y + 0.2)
for index, net in ((1, "bp"), (2, "bn"), (7, "mid"), (8, "mid")):
    drop(channel_f, net, middle[index], pad_y, 1)
for index in (0, 9):
    vias(middle[index], sense_top, 1, 2)
    vias(middle[index], pad_y, 1, 2)
    box(METAL[2], middle[index] - 0.2, pad_y, middle[index] + 0.2, sense_top)
    box(METAL[1], middle[index] - 0.2, array_bottom + 1.0, middle[index] + 0.2, pad_y)

# LAG CAPACITORS OVER THE RESISTORS
CM_CAP = Device("cmim", w="37u", l="37u")
CS_CAP = Device("cmim", w="55u", l="55u")
lag_y = array_bottom + 0.6
top.add(gdstk.Reference(CS_CAP.cell, (snap(left_x), snap(lag_y))))
top.add(gdstk.Reference(CM_CAP.cell, (snap(right_x), snap(lag_y))))
plates["lags"] = [(left_x, lag_y, 55.0)]
plates["lagm"] = [(right_x, lag_y, 37.0)]

# PLATES TO THEIR NETS
# The top plate (TopMetal1) reaches its lag node, and the bottom plate (Metal5) the vcm track
# beside it, so that each lag node starts at vcm when the supply comes up.
for net in ("lags", "lagm"):
    for x0, y0, size in plates[net]:
        strap_x = x0 + size / 2
        box(METAL[6], strap_x - 1.0, channel_f.y[net] - 1.0, strap_x + 1.0, y0 + 1.0)
        vias(strap_x, channel_f.y[net], 3, 6)
        channel_f.reach(net, strap_x)
        bottom_x = strap_x + 8.0
        box(METAL[5], bottom_x - 1.0, channel_f.y["vcm"] - 1.0, bottom_x + 1.0, y0 + 1.0)
        vias(bottom_x, channel_f.y["vcm"], 3, 5)
        channel_f.reach("vcm", bottom_x)

# COMPENSATION OF A1 AND A2
COMP = Device("cmim", w="7u", l="7u")
for net, x0 in (("bp", wells[0][0] - 14.0), ("bn", wells[-1][1] + 14.0 - 7.0)):
    top.add(gdstk.Reference(COMP.cell, (snap(x0), snap(n_y - 2.6))))
    vias(x0 + 1.5, n_y - 1.8, 1, 5)
    vias(x0 + 5.5, n_y - 1.8, 1, 5)
    box(METAL[6], x0 + 2.5, n_y - 1.0, x0 + 4.5, channel_g.y[net] + 1.0)
    vias(x0 + 3.5, channel_g.y[net], 3, 6)
    channel_g.reach(net, x0 + 3.5)


# SUPPLY STRAPS
# Metal2 at both ends of the rows joins the rails of each supply; the sinks' 1.3 mA in all enters here
vdd_rails = [(mirror_top + 0.75, mirror_top + 2.6), (mirror_y - 2.7, mirror_y - 1.6), (cascode_y - 2.7, cascode_y - 1.6)]
vss_rails = [(ncascode_y + NCASCODE.finger + 1.6, ncascode_y + NCASCODE.finger + 2.4), (ncascode_y - 2.5, ncascode_y - 1.6),
             (sink1_y - 2.7, sink1_y - 0.9), (sink2_y - 2.7, sink2_y - 0.9), (units_y - 2.7, units_y - 0.9), (n_y - 2.7, n_y - 0.9)]


def strap(x, rails):
    box(METAL[2], x - 1.0, min(r[0] for r in rails), x + 1.0, max(r[1] for r in rails))
    for low, high in rails:
        vias(x, (low + high) / 2, 1, 2, columns=3, rows=2 if high - low > 1.2 else 1)


for x in (rows_x0 + 1.4, rows_x1 - 1.4):
    strap(x, vdd_rails)
    strap(x, vss_rails)

# The amplifier's vdd rail is reached on Metal4, beside the vss strap
for x in (rows_x0 + 3.9, rows_x1 - 3.9):
    box(METAL[4], x - 1.0, (rail_y0 + rail_y1) / 2 - 0.6, x + 1.0, vdd_rails[0][1])
    for low, high in vdd_rails + [(rail_y0, rail_y1)]:
        vias(x, (low + high) / 2, 1, 4, columns=3)
label("vdd", rows_x0 + 1.4, mirror_y + 10.0, 2)
label("vss", rows_x0 + 1.4, sink1_y + 20.0, 2)

# FINISH
for channel in (vfp_vfn, channel_a, channel_b, channel_c, channel_d, channel_e, channel_f, channel_g):
    channel.draw()

# PORTS
for net, channel in (("xp", channel_b), ("xn", channel_b), ("vfp", vfp_vfn), ("vfn", vfp_vfn), ("outp", channel_b),
                     ("outn", channel_b), ("vcm", channel_f), ("vcmc_amp", channel_f), ("vcmc_sink", channel_e),
                     ("a1_inn", channel_f), ("bp", channel_f), ("bn", channel_f), ("vcp", channel_a),
                     ("vcn", channel_b), ("vbuf", channel_f)):
    label(net, channel.span[net][0], channel.y[net], 3)
OUT.mkdir(parents=True, exist_ok=True)
library.write_gds(str(OUT / "waidrive_core.gds"))
