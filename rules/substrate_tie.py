#!/usr/bin/env python3
import argparse
import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    print("substrate_tie: ERROR klayout.db cannot be imported by %s" % sys.executable)
    sys.exit(2)

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_rule import CheckError, load as _load, verdict  # noqa: E402

ACTIV, GATPOLY, CONT, PSD, NWELL, TRANS = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (26, 0)
PWELL_BLOCK, DIODE, IND = (46, 21), (99, 31), (27, 0)
POLY_RESISTORS = ((128, 0), (24, 0))
MIM = (36, 0)
DEVICES = (("npn13G2", TRANS), ("rppd", (128, 0)), ("cap_cmim", MIM))
METALS = (8, 10, 30, 50, 67, 126, 134)
VIAS = (19, 29, 49, 66, 125, 133)
METAL_RESISTOR = 29
SLIT = 24
TOPMETALS = (126, 134)
TOPVIA1 = 125


class Result:
    def __init__(self, cell, net, limit, devices):
        self.cell = cell
        self.net = net
        self.limit = limit
        self.devices = devices
        self.worst = max(devices, key=lambda device: device[2]) if devices else None
        self.passed = all(device[2] <= limit for device in devices)

    @property
    def failures(self):
        return [device for device in self.devices if device[2] > self.limit]


def _labels(layout, top, net):
    labels = []
    for index in layout.layer_indexes():
        number = layout.get_info(index).layer
        if number not in METALS:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == net:
                text = shape.text
                labels.append((number, db.Point(text.x, text.y)))
    return labels


def _gnd_ties(layout, top, labels):
    # flatten first, because a net held inside a child cell comes back in that cell's
    # coordinates and only once, however often the cell is placed
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(spec):
        return l2n.make_polygon_layer(layout.layer(*spec))

    # pSD Activ in pwell, less diodes and gates, as the kit's ptap
    tie = layer(ACTIV) & layer(PSD)
    tie -= layer(NWELL)
    tie -= layer(PWELL_BLOCK)
    tie -= layer(DIODE)
    tie -= layer(GATPOLY)
    tie -= layer(TRANS)
    l2n.register(tie, "tie")
    cont = layer(CONT)

    # resistor markers and TopVia1 landing on a MIM plate are cut out,
    # because tracing through them would short a resistor or a capacitor
    poly = layer(GATPOLY)
    for spec in POLY_RESISTORS:
        poly -= layer(spec)
    metals = {}
    for number in METALS:
        metal = layer((number, 0)) - layer((number, METAL_RESISTOR))
        metal -= layer((number, SLIT))
        if number in TOPMETALS:
            metal -= layer(IND)
        l2n.register(metal, "metal%d" % number)
        metals[number] = metal
    vias = []
    for number in VIAS:
        via = layer((number, 0))
        if number == TOPVIA1:
            via -= layer(MIM)
            l2n.register(via, "topvia1")
        vias.append(via)

    # connectivity
    for region in [tie, poly, cont] + list(metals.values()) + vias:
        l2n.connect(region)
    l2n.connect(tie, cont)
    l2n.connect(poly, cont)
    l2n.connect(cont, metals[METALS[0]])
    for lower, via, upper in zip(METALS, vias, METALS[1:]):
        l2n.connect(metals[lower], via)
        l2n.connect(via, metals[upper])
    l2n.extract_netlist()

    # ties on the labelled nets
    ties = db.Region()
    seen = set()
    for number, point in labels:
        found = l2n.probe_net(metals[number], point)
        if found is None or found.cluster_id in seen:
            continue
        seen.add(found.cluster_id)
        ties += l2n.shapes_of_net(found, tie, True)
    return ties.merged()


def _substrate(layout, top):
    # the kit's pwell_sub: the cell's extent less PWell:block, joined under NWell
    region = db.Region(top.bbox())
    index = layout.find_layer(*PWELL_BLOCK)
    if index is not None:
        region -= db.Region(top.begin_shapes_rec(index))
    return region.merged()


def _segment_point(point, start, end):
    dx, dy = end.x - start.x, end.y - start.y
    length = dx * dx + dy * dy
    t = 0.0
    if length:
        t = min(1.0, max(0.0, ((point.x - start.x) * dx + (point.y - start.y) * dy) / length))
    return math.hypot(point.x - start.x - t * dx, point.y - start.y - t * dy)


def _edge_distance(first, second):
    return min(_segment_point(first.p1, second.p1, second.p2),
               _segment_point(first.p2, second.p1, second.p2),
               _segment_point(second.p1, first.p1, first.p2),
               _segment_point(second.p2, first.p1, first.p2))


def _box_gap(first, second):
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return math.hypot(dx, dy)


def _distance(device, ties):
    if not db.Region(device).interacting(ties).is_empty():
        return 0.0
    best = math.inf
    box = device.bbox()
    candidates = sorted(ties.each(), key=lambda tie: _box_gap(box, tie.bbox()))
    for tie in candidates:
        if _box_gap(box, tie.bbox()) >= best:
            break
        for first in device.each_edge():
            for second in tie.each_edge():
                best = min(best, _edge_distance(first, second))
    return best


def check(path, cell=None, net="gnd", distance=20.0):
    layout, top = _load(path, cell)
    name = top.name
    labels = _labels(layout, top, net)
    if not labels:
        raise CheckError("no text %s on a metal layer in cell %s" % (net, name))

    # device markers
    markers = []
    for kind, spec in DEVICES:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for polygon in db.Region(top.begin_shapes_rec(index)).each():
            markers.append((kind, polygon))

    ties = _gnd_ties(layout, top, labels)
    substrate = _substrate(layout, top)
    dbu = layout.dbu
    devices = []
    for kind, polygon in markers:
        # a tie holds down only the substrate it sits in, and PWell:block drawn round a device
        # leaves the device a piece of its own
        own = ties & substrate.interacting(db.Region(polygon))
        distance_um = round(_distance(polygon, own) * dbu, 6)
        devices.append((kind, polygon.bbox().to_dtype(dbu), distance_um))
    devices.sort(key=lambda device: (device[1].left, device[1].bottom, device[0]))
    return Result(name, net, float(distance), devices)


def _count(devices):
    return "1 device" if len(devices) == 1 else "%d devices" % len(devices)


def _describe(device):
    kind, box, distance = device
    if math.isinf(distance):
        return "%s at %s has no contacted tie" % (kind, box)
    return "%s at %s is %.3f um from a tie" % (kind, box, distance)


def report(result):
    lines = []
    for device in result.failures:
        lines.append("violation: %s on %s, limit %.3f um" % (_describe(device), result.net, result.limit))
    verdict = "PASS" if result.passed else "FAIL"
    if not result.devices:
        lines.append("substrate_tie: PASS cell %s, 0 devices, holds no npn13G2, rppd or cap_cmim"
                     % result.cell)
    else:
        worst = result.worst[2]
        worst = "no tie" if math.isinf(worst) else "%.3f um" % worst
        lines.append("substrate_tie: %s cell %s, %s, worst %s (%s at %s), limit %.3f um"
                     % (verdict, result.cell, _count(result.devices), worst, result.worst[0],
                        result.worst[1], result.limit))
    return lines


def main(argv=None, settings=None):
    if settings is None:
        parser = argparse.ArgumentParser(prog="substrate_tie")
        parser.add_argument("gds")
        parser.add_argument("--cell")
        parser.add_argument("--net", default="gnd")
        parser.add_argument("--distance", type=float, default=20.0)
        settings = vars(parser.parse_args(argv))
    try:
        limit = settings.get("distance")
        limit = 20.0 if limit is None else float(limit)
        if limit < 0:
            raise ValueError("negative distance %s" % limit)
    except ValueError as error:
        print("substrate_tie: ERROR %s" % error)
        return 2
    return verdict("substrate_tie",
                   lambda: check(settings["gds"], settings.get("cell") or None, settings.get("net") or "gnd", limit),
                   report)


if __name__ == "__main__":
    # klayout -zz -r passes its -rd values as globals and leaves no arguments
    if len(sys.argv) <= 1 and "gds" in globals():
        sys.exit(main(settings={"gds": gds, "cell": globals().get("cell"),
                                "net": globals().get("net"), "distance": globals().get("distance")}))
    sys.exit(main())
