# Elvaquad core layout

import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

# SKY130 layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# Pitches and clearances (um)
CONTACT = 0.17
CONTACTED_DIFF = 0.30
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
STRIP_WIDTH = 0.26
ISLAND_GAP = 0.6
BAND_GAP = 0.6
WELL_GAP = 1.5
COLUMN_PITCH = 0.8
COLUMN_WIDTH = 0.4
TAP_HEIGHT = 0.41
GRID = 0.005

# Columns nearest the devices, for the nets whose capacitance costs phase margin
NEAR_FIRST = ["folda", "foldb", "mirror", "first", "out", "srca", "srcb", "tail"]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(start, stop, size, space, margin):
    """Centres of square cuts spread evenly between start and stop."""
    span = stop - start - 2 * margin
    count = max(1, int((span - size) // (size + space) + 1e-9) + 1)
    used = count * size + (count - 1) * space
    first = (start + stop - used) / 2 + size / 2
    return [snap(first + index * (size + space)) for index in range(count)]


@dataclass
class Island:
    """One diffusion strip: its fingers' gate nets and the nets between them."""
    width: float
    length: float
    diffusion: list
    gates: list
    lvt: bool = False
    region: float = CONTACTED_DIFF

    def span(self):
        fingers = len(self.gates)
        return (fingers + 1) * self.region + fingers * self.length

    def positions(self, x):
        regions = [x + self.region / 2]
        gates = []
        cursor = x + self.region
        for _ in self.gates:
            gates.append(cursor)
            cursor += self.length
            regions.append(cursor + self.region / 2)
            cursor += self.region
        return regions, gates


@dataclass
class Row:
    kind: str
    islands: list
    gate_nets: list = field(default_factory=list)
    drain_nets: list = field(default_factory=list)
    lvt: bool = False

    def __post_init__(self):
        for island in self.islands:
            assert len(island.diffusion) == len(island.gates) + 1
            for net in island.gates:
                if net not in self.gate_nets:
                    self.gate_nets.append(net)
            for net in island.diffusion:
                if net not in self.drain_nets:
                    self.drain_nets.append(net)

    def span(self):
        return sum(island.span() for island in self.islands) + ISLAND_GAP * (len(self.islands) - 1)

    def gate_y(self):
        return len(self.gate_nets) * TRACK_PITCH + 0.2

    def diffusion_bottom(self):
        return self.gate_y() + 0.415

    def in_well(self):
        return self.kind == "p"

    def height(self):
        tallest = max(island.width for island in self.islands)
        top_track = self.diffusion_bottom() + 0.3 + (len(self.drain_nets) - 1) * TRACK_PITCH
        return max(self.diffusion_bottom() + tallest + 0.2, top_track + 0.3)


@dataclass
class TapRow:
    kind: str
    net: str

    def in_well(self):
        return self.kind == "n"

    def height(self):
        return TAP_HEIGHT + 0.5


# A dummy has its gate, source and drain on one net, even a signal net, because LVS
# drops only such devices.
def shared_source(source, drains, gate, width, length, lvt=False):
    """Two-finger units around each drain, sharing sources, with a dummy finger at each end."""
    diffusion = [source, source]
    gates = [source]
    for drain in drains:
        diffusion += [drain, source]
        gates += [gate[drain], gate[drain]]
    diffusion.append(source)
    gates.append(source)
    return Island(width, length, diffusion, gates, lvt)


def lone(source, drain, gate, width, length, fingers=1):
    """Fingers alternating source and drain, with a dummy finger at each end."""
    diffusion = [source, source]
    gates = [source]
    for index in range(fingers):
        diffusion.append(drain if index % 2 == 0 else source)
        gates.append(gate)
    diffusion.append(diffusion[-1])
    gates.append(diffusion[-1])
    return Island(width, length, diffusion, gates)


def draw_island(cell, island, x, bottom, gate_y, drain_track, gate_track, reach):
    top = bottom + island.width
    right = x + island.span()
    box(cell, DIFF, x, bottom, right, top)
    regions, gates = island.positions(x)

    # Contact sources and drains, each strip to its net's track
    licons = cuts(bottom, top, CONTACT, 0.17, 0.06)
    li_bottom = licons[0] - 0.085 - 0.09
    li_top = licons[-1] + 0.085 + 0.09
    mcons = cuts(li_bottom, li_top, CONTACT, 0.19, 0.0)
    for net, centre in zip(island.diffusion, regions):
        for y in licons:
            square(cell, LICON, centre, y, CONTACT)
        box(cell, LI, centre - 0.085, li_bottom, centre + 0.085, li_top)
        for y in mcons:
            square(cell, MCON, centre, y, CONTACT)
        strip_bottom = min(mcons[0] - 0.145, drain_track[net] - 0.16)
        strip_top = max(mcons[-1] + 0.145, drain_track[net] + 0.16)
        box(cell, MET1, centre - STRIP_WIDTH / 2, strip_bottom, centre + STRIP_WIDTH / 2, strip_top)
        square(cell, VIA1, centre, drain_track[net], 0.15)
        reach[drain_track[net]] = min(reach.get(drain_track[net], centre), centre)

    # Contact the gates below the diffusion
    for net, left in zip(island.gates, gates):
        centre = left + island.length / 2
        pad = max(island.length, 0.33)
        box(cell, POLY, left, gate_y, left + island.length, top + 0.13)
        box(cell, POLY, centre - pad / 2, gate_y - 0.165, centre + pad / 2, gate_y + 0.165)
        square(cell, LICON, centre, gate_y, CONTACT)
        box(cell, LI, centre - 0.165, gate_y - 0.085, centre + 0.165, gate_y + 0.085)
        square(cell, MCON, centre, gate_y, CONTACT)
        box(cell, MET1, centre - STRIP_WIDTH / 2, gate_track[net] - 0.16,
            centre + STRIP_WIDTH / 2, gate_y + 0.145)
        square(cell, VIA1, centre, gate_track[net], 0.15)
        reach[gate_track[net]] = min(reach.get(gate_track[net], centre), centre)

    # Bridge close gate pads of one net, which would otherwise sit too near each other
    for index in range(len(gates) - 1):
        pitch = gates[index + 1] - gates[index]
        if island.gates[index] == island.gates[index + 1] and pitch - max(island.length, 0.33) < 0.21:
            first = gates[index] + island.length / 2
            second = gates[index + 1] + island.length / 2
            box(cell, POLY, first, gate_y - 0.165, second, gate_y + 0.165)
            box(cell, LI, first, gate_y - 0.085, second, gate_y + 0.085)

    if island.lvt:
        box(cell, LVTN, x - 0.18, bottom - 0.18, right + 0.18, top + 0.18)
    return right


def draw_row(cell, row, base, tracks):
    gate_y = base + row.gate_y()
    bottom = base + row.diffusion_bottom()

    # Lay gate tracks below the contacts, source and drain tracks over the diffusion
    gate_track = {}
    for index, net in enumerate(row.gate_nets):
        gate_track[net] = base + TRACK_WIDTH / 2 + index * TRACK_PITCH
    drain_track = {}
    for index, net in enumerate(row.drain_nets):
        drain_track[net] = bottom + 0.3 + index * TRACK_PITCH

    # Draw the islands left to right
    x = 0.0
    reach = {}
    for island in row.islands:
        x = draw_island(cell, island, x, bottom, gate_y, drain_track, gate_track, reach) + ISLAND_GAP
    for net, y in [*gate_track.items(), *drain_track.items()]:
        tracks.append((net, y, reach[y]))

    # Cover the row with its implant and the gate contacts with npc
    tallest = max(island.width for island in row.islands)
    implant = NSDM if row.kind == "n" else PSDM
    box(cell, implant, -0.125, bottom - 0.125, row.span() + 0.125, bottom + tallest + 0.125)
    box(cell, NPC, -0.1, gate_y - 0.185, row.span() + 0.1, gate_y + 0.185)
    if row.lvt:
        box(cell, LVTN, -0.18, bottom - 0.18, row.span() + 0.18, bottom + tallest + 0.18)


def draw_tap(cell, tap, base, width, tracks):
    # Draw the tap strip and its contacts up to met2
    y = base + tap.height() / 2
    box(cell, TAP, 0, y - TAP_HEIGHT / 2, width, y + TAP_HEIGHT / 2)
    implant = NSDM if tap.kind == "n" else PSDM
    box(cell, implant, -0.125, y - TAP_HEIGHT / 2 - 0.125, width + 0.125, y + TAP_HEIGHT / 2 + 0.125)
    licons = cuts(0, width, CONTACT, 0.17, 0.12)
    for x in licons:
        square(cell, LICON, x, y, CONTACT)
    box(cell, LI, licons[0] - 0.165, y - 0.085, licons[-1] + 0.165, y + 0.085)
    mcons = cuts(licons[0] - 0.085, licons[-1] + 0.085, CONTACT, 0.19, 0.0)
    for x in mcons:
        square(cell, MCON, x, y, CONTACT)
    box(cell, MET1, mcons[0] - 0.145, y - 0.16, mcons[-1] + 0.145, y + 0.16)
    vias = cuts(mcons[0], mcons[-1], 0.15, 1.0, 0.0)
    for x in vias:
        square(cell, VIA1, x, y, 0.15)
    tracks.append((tap.net, y, vias[0]))


def draw_columns(cell, tracks, left, ports, near=NEAR_FIRST, extra=None):
    """Joins every track to a met3 column of its net, right of the devices."""
    extra = extra or {}
    nets = [net for net in near if any(name == net for name, _, _ in tracks)]
    for net, _, _ in tracks:
        if net not in nets:
            nets.append(net)
    columns = {net: left + index * COLUMN_PITCH for index, net in enumerate(nets)}
    for net, y, start in tracks:
        x = columns[net]
        box(cell, MET2, start - 0.16, y - TRACK_WIDTH / 2, x + 0.185, y + TRACK_WIDTH / 2)
        square(cell, VIA2, x, y, 0.2)
    for net, x in columns.items():
        heights = [y for name, y, _ in tracks if name == net] + extra.get(net, [])
        low, high = min(heights) - 0.165, max(heights) + 0.165
        if high - low < 1.0:
            high = low + 1.0
        box(cell, MET3, x - COLUMN_WIDTH / 2, low, x + COLUMN_WIDTH / 2, high)
        if net in ports:
            cell.add(gdstk.Label(net, (x, (low + high) / 2), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))
    return columns


def stack(cell, bands, tracks):
    """Places rows and taps from the top down and returns the well's extent."""
    width = max(band.span() for band in bands if isinstance(band, Row))
    top = 0.0
    well = [None, None]
    for band in bands:
        if band == "well gap":
            top -= WELL_GAP
            continue
        base = top - band.height()
        if isinstance(band, Row):
            draw_row(cell, band, base, tracks)
        else:
            draw_tap(cell, band, base, width, tracks)
        if band.in_well():
            well[0] = top if well[0] is None else well[0]
            well[1] = base
        top = base - BAND_GAP
    return width, well


def ota(library):
    cell = library.new_cell("ota")
    print("ota: placing devices")

    # Folding sources in two rows, the second the first turned about the centre
    order = ["folda", "foldb", "foldb", "folda"] * 3
    source_gates = {"folda": "ib", "foldb": "ib"}
    sources_upper = Row("p", [
        shared_source("vdd", order + ["folda", "foldb"], source_gates, 5, 0.5),
        lone("vdd", "vbn1", "ib", 4, 0.5),
        lone("vdd", "ib", "ib", 4, 0.5),
    ])
    sources_lower = Row("p", [
        shared_source("vdd", ["foldb", "folda"] + order, source_gates, 5, 0.5),
        lone("vdd", "vbn2", "ib", 4, 0.5),
    ])

    # PMOS cascodes, three fingers an island in ABBA order
    cascode_a = lone("folda", "mirror", "vbp2", 5, 0.25, fingers=3)
    cascode_b = lone("foldb", "first", "vbp2", 5, 0.25, fingers=3)
    cascode_top = Row("p", [
        cascode_a, cascode_b, cascode_b, cascode_a,
        lone("vdd", "vbp2", "vbp2", 1, 1),
    ])

    # NMOS cascodes, two fingers an island in ABBA order
    lower_a = lone("srca", "mirror", "vbn2", 5, 0.5, fingers=2)
    lower_b = lone("srcb", "first", "vbn2", 5, 0.5, fingers=2)
    cascode_bottom = Row("n", [
        lower_a, lower_b, lower_b, lower_a,
        lone("vss", "vbn2", "vbn2", 0.6, 2),
    ])

    # NMOS mirror
    mirror_bottom = Row("n", [
        shared_source("vss", ["srca", "srcb", "srcb", "srca"],
                      {"srca": "mirror", "srcb": "mirror"}, 5, 0.35),
    ])

    # Input pair, common centroid
    pair = Row("n", [
        shared_source("tail", ["folda", "foldb", "foldb", "folda"] * 2,
                      {"folda": "inn", "foldb": "inp"}, 5, 0.35, lvt=True),
    ])

    # Tail in four rows, the last with its bias diode and the cascode bias sink
    tail_rows = [Row("n", [shared_source("vss", ["tail"] * 12, {"tail": "vbn1"}, 5, 1)]) for _ in range(3)]
    tail_rows.append(Row("n", [
        shared_source("vss", ["tail"] * 12, {"tail": "vbn1"}, 5, 1),
        Island(4.5, 1, ["vbn1", "vbn1", "vss", "vbn1", "vss", "vss"], ["vbn1", "vbn1", "vbn1", "vbn1", "vss"]),
        Island(4.5, 1, ["vbp2", "vbp2", "vss", "vbp2", "vss", "vss"], ["vbp2", "vbn1", "vbn1", "vbn1", "vss"]),
    ]))

    # Output stage, the load in two rows
    load_rows = [Row("p", [lone("vdd", "out", "ib", 4, 0.5, fingers=28)]) for _ in range(2)]
    # Widen the driver's contacted regions, because its short gates bring the dummies' pads too close
    driver_island = lone("vss", "out", "first", 5, 0.18, fingers=12)
    driver_island.region = 0.4
    driver = Row("n", [driver_island])

    # Stack the PMOS rows in one well over the NMOS rows, a tap beside every row
    bands = [
        TapRow("n", "vdd"), sources_upper, sources_lower, TapRow("n", "vdd"), cascode_top, TapRow("n", "vdd"),
        load_rows[0], load_rows[1], TapRow("n", "vdd"),
        "well gap",
        TapRow("p", "vss"), cascode_bottom, mirror_bottom, TapRow("p", "vss"),
        pair, driver, TapRow("p", "vss"),
        tail_rows[0], tail_rows[1], TapRow("p", "vss"), tail_rows[2], tail_rows[3], TapRow("p", "vss"),
    ]
    tracks = []
    width, well = stack(cell, bands, tracks)
    box(cell, NWELL, -0.4, well[1], width + 0.4, well[0])

    # Place the Miller resistor and capacitor right of the columns
    nets = {net for net, _, _ in tracks}
    columns_right = width + 1.5 + (len(nets) - 1) * COLUMN_PITCH + COLUMN_WIDTH / 2
    bottom = min(y for _, y, _ in tracks)
    middle = snap(bottom / 2)
    resistor_x = snap(columns_right + 3.0)
    cap_x = on_grid(resistor_x + RESISTOR_HALF_WIDTH + 2.5 + MILLER_CAP / 2 + RIM, MILLER_CAP)
    cap_y = on_grid(middle, MILLER_CAP)
    first_y = snap(middle - 1.4)
    zc_y = snap(middle + 1.4)
    out_y = snap(cap_y - MILLER_CAP / 2 - RIM - 1.0)

    # Join the rows through met3 and label the ports there
    print("ota: routing", len(nets), "nets")
    columns = draw_columns(cell, tracks, width + 1.5, ["vdd", "vss", "inp", "inn", "out", "ib"],
                           extra={"out": [out_y], "first": [first_y]})

    # Resistor from Magic's generator (miller_resistor.tcl), its terminals stacked up to met4
    print("ota: placing the Miller network")
    resistor = gdstk.read_gds(str(Path(__file__).with_name("miller_resistor.gds"))).cells[0]
    for polygon in resistor.polygons:
        if polygon.layer != 235:
            cell.add(polygon.copy().translate(resistor_x, middle))
    for y in (first_y, zc_y):
        square(cell, VIA1, resistor_x, y, 0.15)
        box(cell, MET2, resistor_x - 0.2, y - 0.2, resistor_x + 0.2, y + 0.2)
        square(cell, VIA2, resistor_x, y, 0.2)
        box(cell, MET3, resistor_x - 0.3, y - 0.3, resistor_x + 0.3, y + 0.3)
        square(cell, VIA3, resistor_x, y, 0.2)

    # First-stage output from its column to the resistor in met4
    box(cell, MET4, columns["first"] - 0.2, first_y - 0.2, resistor_x + 0.2, first_y + 0.2)
    square(cell, VIA3, columns["first"], first_y, 0.2)

    # Capacitor, top plate to the resistor in met4, bottom plate down to the output in met3 and met4
    mim(cell, cap_x, cap_y, MILLER_CAP)
    box(cell, MET4, resistor_x - 0.2, zc_y - 0.2, cap_x, zc_y + 0.2)
    box(cell, MET3, cap_x - 0.3, out_y - 0.3, cap_x + 0.3, cap_y)
    square(cell, VIA3, cap_x, out_y, 0.2)
    box(cell, MET4, columns["out"] - 0.2, out_y - 0.2, cap_x + 0.2, out_y + 0.2)
    square(cell, VIA3, columns["out"], out_y, 0.2)
    return cell


# Miller network (um)
MILLER_CAP = 26
RESISTOR_HALF_WIDTH = 1.48

# Branch capacitor array (um)
UNIT_A = 11.005
UNIT_B = 10.875
UNIT_PITCH = 12.8
RIM = 0.14
CHANNEL = 8.4
DUMMY_LIP = 0.55
TRIM_SIZES = [1.07, 1.58, 2.3, 3.31]

# Plate nets first, so that their device tracks stay short
BRANCH_NEAR = ["a1", "a2", "b1", "b2", "vsum", "src", "vref"]
BRANCH_PORTS = ["vin", "vsum", "vref", "vcal", "ps", "pt", "psoc", "peoc", "bit", "pos", "neg",
                "cal", "vdd", "vss"]


def switch(outer, inner, gate, width, length, count):
    """Fingers of one gate net alternating outer and inner regions, outer at the left end."""
    diffusion = [outer if index % 2 == 0 else inner for index in range(count + 1)]
    return Island(snap(width / count), length, diffusion, [gate] * count)


def gates(width, length, diffusion, nets):
    """Fingers of different gate nets, spaced so that their contacts clear each other."""
    region = 0.4 if length < 0.3 else CONTACTED_DIFF
    return Island(width, length, diffusion, nets, region=region)


def via_array(cell, layer, x0, y0, x1, y1, size, space, margin):
    for x in cuts(x0, x1, size, space, margin):
        for y in cuts(y0, y1, size, space, margin):
            square(cell, layer, x, y, size)


def on_grid(centre, size):
    """Centre of a square whose edges fall on the grid."""
    return snap(centre - size / 2) + size / 2


def mim(cell, x, y, size):
    """One cap_mim_m3_1 unit: met3 bottom plate, capm, via3 array and met4 top plate."""
    half = size / 2
    x, y = on_grid(x, size), on_grid(y, size)
    box(cell, MET3, x - half - RIM, y - half - RIM, x + half + RIM, y + half + RIM)
    box(cell, CAPM, x - half, y - half, x + half, y + half)
    box(cell, MET4, x - half, y - half, x + half, y + half)
    via_array(cell, VIA3, x - half, y - half, x + half, y + half, 0.2, 0.8, 0.14)


def dummy(cell, x, y, outward):
    """A ring unit with its plates shorted by via3 on a lip that faces away from the array."""
    mim(cell, x, y, UNIT_A)
    half = UNIT_A / 2
    dx, dy = outward
    if dx:
        edge = x + dx * half
        lip = (edge, y - half, edge + dx * DUMMY_LIP, y + half)
        vias = [(edge + dx * 0.35, v) for v in cuts(y - half, y + half, 0.2, 0.8, 0.3)]
    else:
        edge = y + dy * half
        lip = (x - half, edge, x + half, edge + dy * DUMMY_LIP)
        vias = [(v, edge + dy * 0.35) for v in cuts(x - half, x + half, 0.2, 0.8, 0.3)]
    box(cell, MET3, *lip)
    box(cell, MET4, *lip)
    for vx, vy in vias:
        square(cell, VIA3, vx, vy, 0.2)


def draw_block(cell, bands, left_gap, ports, near, extra_of, dx, dy):
    """Draws rows and their columns in a cell of their own, then copies them in at an offset."""
    block = gdstk.Cell("block")
    tracks = []
    width, _ = stack(block, bands, tracks)
    extra = {net: [y - dy for y in heights] for net, heights in extra_of.items()}
    columns = draw_columns(block, tracks, width + left_gap, ports, near, extra)
    for polygon in block.polygons:
        cell.add(polygon.translate(dx, dy))
    for label in block.labels:
        label.origin = (label.origin[0] + dx, label.origin[1] + dy)
        cell.add(label)
    return {net: x + dx for net, x in columns.items()}


def branch(library):
    cell = library.new_cell("branch")
    print("branch: placing devices")

    # Gate logic, PMOS
    logic_p_small = Row("p", [
        gates(0.42, 0.15, ["vdd", "xr_n", "vdd"], ["ps", "bitb"]),
        gates(0.42, 0.15, ["vdd", "yr_n", "vdd"], ["pt", "neg"]),
        gates(0.42, 0.15, ["vdd", "zr_n", "vdd"], ["ps", "pos"]),
        gates(0.42, 0.15, ["vdd", "b2tie", "vdd", "b2tie", "vdd"], ["psoc_n", "ps_n", "pt_n", "eocneg_n"]),
        gates(0.84, 0.15, ["calb", "vdd", "psoc_n"], ["cal", "psoc"]),
        gates(0.84, 0.15, ["pt_n", "vdd", "bitb"], ["pt", "bit"]),
        gates(0.84, 0.15, ["tpos", "vdd", "ps_n"], ["tpos_n", "ps"]),
        gates(0.42, 1, ["vdd", "tpos_n"], ["pt"]),
        gates(0.42, 0.6, ["vdd", "sneg_n"], ["ps"]),
    ])
    logic_p_large = Row("p", [
        gates(1, 0.15, ["vdd", "samp_n", "vdd"], ["ps", "bit"]),
        gates(1, 0.15, ["vdd", "eocpos_n", "vdd"], ["peoc", "pos"]),
        gates(1, 0.15, ["vdd", "eocneg_n", "vdd"], ["peoc", "neg"]),
        gates(1, 0.15, ["vdd", "b1ref", "vdd"], ["psoc_n", "eocpos_n"]),
        gates(1, 0.15, ["vdd", "a1ref", "vdd", "a1ref"], ["psoc_n", "xr_n", "yr_n"]),
        gates(1, 0.15, ["vdd", "a2ref", "vdd", "a2ref"], ["psoc_n", "pt_n", "zr_n"]),
        gates(1, 0.15, ["tpos_n", "vdd", "sneg_n"], ["pos", "neg"]),
        gates(2, 0.15, ["samp", "vdd", "sneg"], ["samp_n", "sneg_n"]),
        gates(2, 0.15, ["eocpos", "vdd", "eocneg"], ["eocpos_n", "eocneg_n"]),
    ])

    # PMOS halves of the input select and the plate switches
    switches_p = Row("p", [
        switch("vin", "src", "cal", 26, 0.35, 6),
        switch("vcal", "src", "calb", 26, 0.35, 6),
        switch("src", "a1", "samp_n", 13, 0.35, 3),
        switch("b1", "a1", "tpos_n", 4.7, 0.35, 1),
        switch("b1", "a2", "sneg_n", 6.5, 0.35, 2),
        switch("vref", "a2", "vdd", 4.7, 0.35, 1),
    ], lvt=True)

    # Input select and the S switch
    switches_input = Row("n", [
        switch("vin", "src", "calb", 60, 0.15, 12),
        switch("vcal", "src", "cal", 60, 0.15, 12),
        switch("src", "a1", "samp", 30, 0.15, 6),
    ], lvt=True)

    # C1a ties and its plate balance
    switches_a = Row("n", [
        switch("vref", "a1", "a1ref", 8, 0.15, 2),
        switch("vref", "a1", "vss", 44, 0.15, 9),
        switch("a1", "a1", "vdd", 15, 0.15, 3),
        switch("vref", "a2", "a2ref", 20, 0.15, 4),
        switch("vref", "a2", "vss", 85, 0.15, 17),
        switch("a2", "a2", "vdd", 3, 0.15, 1),
    ], lvt=True)

    # C1b ties and the T and series switches
    switches_b = Row("n", [
        switch("b1", "a1", "tpos", 11, 0.15, 3),
        switch("b1", "a2", "sneg", 15, 0.15, 3),
        switch("vref", "b1", "b1ref", 32, 0.15, 7),
        switch("vref", "b2", "b2tie", 20, 0.15, 4),
    ], lvt=True)

    # EOC switches and their charge dummies
    switches_sum = Row("n", [
        switch("vsum", "b1", "eocneg", 32, 0.15, 7),
        switch("b1", "b1", "eocneg_n", 18, 0.15, 3),
        switch("vsum", "b2", "eocpos", 32, 0.15, 7),
        switch("b2", "b2", "eocpos_n", 6.3, 0.15, 1),
    ], lvt=True)

    # Gate logic, NMOS
    logic_n_small = Row("n", [
        gates(0.42, 0.15, ["calb", "vss", "psoc_n"], ["cal", "psoc"]),
        gates(0.42, 0.15, ["pt_n", "vss", "bitb"], ["pt", "bit"]),
        gates(0.42, 0.15, ["vss", "ps_n"], ["ps"]),
        gates(0.42, 0.15, ["xr_n", "ndx_1", "vss", "ndy_1", "yr_n"], ["ps", "bitb", "neg", "pt"]),
        gates(0.42, 0.15, ["zr_n", "ndz_1", "vss"], ["ps", "pos"]),
        gates(0.42, 1, ["vss", "tpos"], ["tpos_n"]),
        gates(0.42, 0.6, ["vss", "sneg"], ["sneg_n"]),
    ])
    logic_n_large = Row("n", [
        gates(1, 0.15, ["samp_n", "nds_1", "vss", "ndt_1", "tpos_n"], ["ps", "bit", "pos", "pt"]),
        gates(1, 0.15, ["sneg_n", "ndsg_1", "vss", "ndep_1", "eocpos_n"], ["ps", "neg", "pos", "peoc"]),
        gates(1, 0.15, ["eocneg_n", "nden_1", "vss", "ndb1_1", "b1ref"], ["peoc", "neg", "eocpos_n", "psoc_n"]),
        gates(1, 0.15, ["samp", "vss", "eocpos"], ["samp_n", "eocpos_n"]),
        gates(1, 0.15, ["vss", "eocneg"], ["eocneg_n"]),
        gates(1.5, 0.15, ["a1ref", "nda1_1", "nda1_2", "vss", "nda2_2", "nda2_1", "a2ref"],
              ["psoc_n", "xr_n", "yr_n", "zr_n", "pt_n", "psoc_n"]),
        gates(2, 0.15, ["b2tie", "ndb2_1", "ndb2_2", "ndb2_3", "vss"], ["psoc_n", "ps_n", "pt_n", "eocneg_n"]),
    ])

    # Stack the PMOS rows in one well over the NMOS rows, a tap beside every row
    bands = [
        TapRow("n", "vdd"), logic_p_small, logic_p_large, TapRow("n", "vdd"), switches_p, TapRow("n", "vdd"),
        "well gap",
        TapRow("p", "vss"), switches_input, switches_a, TapRow("p", "vss"),
        switches_b, switches_sum, TapRow("p", "vss"),
        logic_n_small, logic_n_large, TapRow("p", "vss"),
    ]
    tracks = []
    width, well = stack(cell, bands, tracks)
    box(cell, NWELL, -0.4, well[1], width + 0.4, well[0])
    bottom = min(y for _, y, _ in tracks) - 1.0
    columns_left = width + 1.5
    nets = {net for net, _, _ in tracks}
    columns_right = columns_left + (len(nets) - 1) * COLUMN_PITCH + COLUMN_WIDTH / 2

    # Place the array beside the columns, centred on the device rows
    print("branch: placing the capacitor array")
    half_a = UNIT_A / 2 + RIM
    row_y = {"ring_bottom": -UNIT_PITCH, "bottom": 0.0}
    row_y["top"] = 2 * half_a + CHANNEL
    row_y["ring_top"] = row_y["top"] + UNIT_PITCH
    shift = bottom / 2 - (row_y["ring_top"] + row_y["ring_bottom"]) / 2
    row_y = {name: snap(y + shift) for name, y in row_y.items()}
    transfer = snap(columns_right + 2.0)
    first_x = snap(transfer + 1.6 + DUMMY_LIP + UNIT_A / 2)
    column_x = [first_x + index * UNIT_PITCH for index in range(6)]
    channel_low = row_y["bottom"] + half_a
    bus = {"b2": snap(channel_low + 1.4)}
    bus["b1"] = bus["b2"] + 1.2
    bus["a1"] = bus["b1"] + 3.2
    bus["a2"] = bus["a1"] + 1.2

    # Join every track to its column, the plate columns down to the buses
    extra = {net: [bus[net]] for net in bus}
    extra["vss"] = [row_y["ring_top"], row_y["ring_bottom"]]
    print("branch: routing", len(nets), "nets")
    columns = draw_columns(cell, tracks, columns_left, BRANCH_PORTS, BRANCH_NEAR, extra)

    # Interleave C1a and C1b common-centroid, each row facing the bus channel
    placement = {"top": ["a", "b", "b", "a"], "bottom": ["b", "a", "a", "b"]}
    for row, plates in placement.items():
        for index, plate in enumerate(plates):
            size = UNIT_A if plate == "a" else UNIT_B
            x, y = on_grid(column_x[index + 1], size), on_grid(row_y[row], size)
            mim(cell, x, y, size)
            top_net, bottom_net = (plate + "1", plate + "2")
            if row == "top":
                edge, top_x, bottom_x = y - size / 2, x - 3, x + 1
            else:
                edge, top_x, bottom_x = y + size / 2, x - 1, x + 3

            # Run the top plate down in met4 to its met5 bus
            top_y = bus[top_net]
            box(cell, MET4, top_x - 0.59, min(edge, top_y - 0.59), top_x + 0.59, max(edge, top_y + 0.59))
            square(cell, VIA4, top_x, top_y, 0.8)

            # Run the bottom plate out in met3 to its met2 bus
            bottom_y = bus[bottom_net]
            box(cell, MET3, bottom_x - 0.2, min(edge, bottom_y - 0.2), bottom_x + 0.2, max(edge, bottom_y + 0.2))
            square(cell, VIA2, bottom_x, bottom_y, 0.2)

    # Ring of dummy units, plates shorted and tied to vss in an upper and a lower group
    ring = [(index, "ring_top", (0, 1)) for index in range(6)]
    ring += [(index, "ring_bottom", (0, -1)) for index in range(6)]
    ring += [(0, "top", (-1, 0)), (0, "bottom", (-1, 0)), (5, "top", (1, 0)), (5, "bottom", (1, 0))]
    for index, row, outward in ring:
        dummy(cell, column_x[index], row_y[row], outward)
    for ring_row, inner_row in (("ring_top", "top"), ("ring_bottom", "bottom")):
        y = row_y[ring_row]
        box(cell, MET4, column_x[0], y - 0.3, column_x[5], y + 0.3)
        for index in (0, 5):
            low, high = sorted((y, row_y[inner_row]))
            box(cell, MET4, column_x[index] - 0.3, low, column_x[index] + 0.3, high)
        vss_x = columns["vss"]
        box(cell, MET4, vss_x - 0.2, y - 0.2, column_x[0] - UNIT_A / 2, y + 0.2)
        square(cell, VIA3, vss_x, y, 0.2)

    # Trim switches beside the array, over the channel
    print("branch: placing the trim")
    trim_row = Row("n", [
        gates(1, 0.15, ["x0", "b2", "x1"], ["t0", "t1"]),
        gates(1, 0.15, ["x2", "b2", "x3"], ["t2", "t3"]),
    ], lvt=True)
    trim_left = snap(column_x[5] + UNIT_A / 2 + DUMMY_LIP + 3.0)
    trim_bands = [TapRow("p", "vss"), trim_row, TapRow("p", "vss")]
    trim_height = sum(band.height() for band in trim_bands) + BAND_GAP * (len(trim_bands) - 1)
    trim_top = snap(bus["b2"] + 1.0 + trim_height)
    cap_y = [snap(trim_top + 2.0 + sum(TRIM_SIZES[:index]) + 1.8 * index + size / 2)
             for index, size in enumerate(TRIM_SIZES)]
    trim_extra = {"b2": [bus["b2"]], "vss": [row_y["ring_bottom"]]}
    trim_extra.update({f"x{index}": [y] for index, y in enumerate(cap_y)})
    trim_near = ["b2", "vss", "t0", "t1", "t2", "t3", "x0", "x1", "x2", "x3"]
    trim_columns = draw_block(cell, trim_bands, 1.5, ["t0", "t1", "t2", "t3"], trim_near,
                                    trim_extra, trim_left, trim_top)

    # Trim units in a column, bottom plates to their switches, top plates to b1
    caps_left = snap(max(trim_columns.values()) + 2.5)
    spine = snap(caps_left + TRIM_SIZES[-1] + 1.5)
    for index, (size, y) in enumerate(zip(TRIM_SIZES, cap_y)):
        x = caps_left + size / 2
        mim(cell, x, y, size)
        box(cell, MET3, caps_left - 0.85, y - 0.2 - 0.09, caps_left, y + 0.2 + 0.09)
        square(cell, VIA3, caps_left - 0.65, y, 0.2)
        x_column = trim_columns[f"x{index}"]
        box(cell, MET4, x_column - 0.2, y - 0.2, caps_left - 0.45, y + 0.2)
        square(cell, VIA3, x_column, y, 0.2)
        box(cell, MET4, caps_left + size / 2, y - 0.2, spine, y + 0.2)
    box(cell, MET4, spine - 0.59, bus["b1"] - 0.59, spine + 0.59, cap_y[-1] + 0.2)
    square(cell, VIA4, spine, bus["b1"], 0.8)

    # Tie the lower dummy group to the trim taps
    y = row_y["ring_bottom"]
    box(cell, MET4, column_x[5] + UNIT_A / 2, y - 0.2, trim_columns["vss"] + 0.2, y + 0.2)
    square(cell, VIA3, trim_columns["vss"], y, 0.2)

    # Buses through the channel, moved up to met4 left of the array
    print("branch: routing the plates")
    array_right = column_x[5] + UNIT_A / 2
    for net in ("a1", "b1"):
        right = array_right if net == "a1" else spine + 0.8
        box(cell, MET5, transfer - 0.8, bus[net] - 0.8, right, bus[net] + 0.8)
        square(cell, VIA4, transfer, bus[net], 0.8)
        box(cell, MET4, transfer - 0.59, bus[net] - 0.59, transfer + 0.59, bus[net] + 0.59)
    for net in ("a2", "b2"):
        right = array_right if net == "a2" else trim_columns["b2"] + 0.2
        box(cell, MET2, transfer - 0.2, bus[net] - 0.2, right, bus[net] + 0.2)
        square(cell, VIA2, transfer, bus[net], 0.2)
        box(cell, MET3, transfer - 0.25, bus[net] - 0.25, transfer + 0.25, bus[net] + 0.25)
        square(cell, VIA3, transfer, bus[net], 0.2)
        if net == "b2":
            square(cell, VIA2, trim_columns["b2"], bus[net], 0.2)
    for net in ("a1", "a2", "b1", "b2"):
        box(cell, MET4, columns[net] - 0.2, bus[net] - 0.2, transfer + 0.2, bus[net] + 0.2)
        square(cell, VIA3, columns[net], bus[net], 0.2)
    return cell


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    output.mkdir(parents=True, exist_ok=True)
    # Write one library a cell
    for draw in (ota, branch):
        library = gdstk.Library()
        cell = draw(library)
        path = output / f"{cell.name}.gds"
        library.write_gds(path)
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um written to {path}")


if __name__ == "__main__":
    main()
