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
NEAR_FIRST = ["folda", "foldb", "mirror", "out", "srca", "srcb", "tail"]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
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

    def span(self):
        fingers = len(self.gates)
        return (fingers + 1) * CONTACTED_DIFF + fingers * self.length

    def positions(self, x):
        regions = [x + CONTACTED_DIFF / 2]
        gates = []
        cursor = x + CONTACTED_DIFF
        for _ in self.gates:
            gates.append(cursor)
            cursor += self.length
            regions.append(cursor + CONTACTED_DIFF / 2)
            cursor += CONTACTED_DIFF
        return regions, gates


@dataclass
class Row:
    kind: str
    islands: list
    gate_nets: list = field(default_factory=list)
    drain_nets: list = field(default_factory=list)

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


def draw_columns(cell, tracks, left, ports):
    """Joins every track to a met3 column of its net, right of the devices."""
    nets = [net for net in NEAR_FIRST if any(name == net for name, _, _ in tracks)]
    for net, _, _ in tracks:
        if net not in nets:
            nets.append(net)
    columns = {net: left + index * COLUMN_PITCH for index, net in enumerate(nets)}
    for net, y, start in tracks:
        x = columns[net]
        box(cell, MET2, start - 0.16, y - TRACK_WIDTH / 2, x + 0.185, y + TRACK_WIDTH / 2)
        square(cell, VIA2, x, y, 0.2)
    for net, x in columns.items():
        heights = [y for name, y, _ in tracks if name == net]
        low, high = min(heights) - 0.165, max(heights) + 0.165
        if high - low < 1.0:
            high = low + 1.0
        box(cell, MET3, x - COLUMN_WIDTH / 2, low, x + COLUMN_WIDTH / 2, high)
        if net in ports:
            cell.add(gdstk.Label(net, (x, (low + high) / 2), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))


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
    cascode_b = lone("foldb", "out", "vbp2", 5, 0.25, fingers=3)
    cascode_top = Row("p", [
        cascode_a, cascode_b, cascode_b, cascode_a,
        lone("vdd", "vbp2", "vbp2", 1, 1),
    ])

    # NMOS cascodes, two fingers an island in ABBA order
    lower_a = lone("srca", "mirror", "vbn2", 5, 0.5, fingers=2)
    lower_b = lone("srcb", "out", "vbn2", 5, 0.5, fingers=2)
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
                      {"folda": "inp", "foldb": "inn"}, 5, 0.35, lvt=True),
    ])

    # Tail and its bias diode
    tail = Row("n", [
        shared_source("vss", ["tail"] * 6, {"tail": "vbn1"}, 5, 0.5),
        Island(2, 0.5, ["vbn1", "vbn1", "vss", "vbp2", "vbp2"], ["vbn1", "vbn1", "vbn1", "vbp2"]),
    ])

    # Stack the PMOS rows in one well over the NMOS rows, a tap beside every row
    bands = [
        TapRow("n", "vdd"), sources_upper, sources_lower, TapRow("n", "vdd"), cascode_top, TapRow("n", "vdd"),
        "well gap",
        TapRow("p", "vss"), cascode_bottom, mirror_bottom, TapRow("p", "vss"),
        pair, tail, TapRow("p", "vss"),
    ]
    tracks = []
    width, well = stack(cell, bands, tracks)
    box(cell, NWELL, -0.4, well[1], width + 0.4, well[0])

    # Join the rows through met3 and label the ports there
    print("ota: routing", len({net for net, _, _ in tracks}), "nets")
    draw_columns(cell, tracks, width + 1.5, ["vdd", "vss", "inp", "inn", "out", "ib"])
    return cell


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    output.mkdir(parents=True, exist_ok=True)
    # Write one library a cell
    for draw in (ota,):
        library = gdstk.Library()
        cell = draw(library)
        path = output / f"{cell.name}.gds"
        library.write_gds(path)
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um written to {path}")


if __name__ == "__main__":
    main()
