# Ladder core layout

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import gm_cell  # noqa: E402  loads pya and the SG13_dev library
from gm_cell import LABEL_DATATYPE, LAYERS, ROOT, SIGNAL_TRACK, STRAP, VIA, Builder, um  # noqa: E402

pya = gm_cell.pya

# Floorplan
# The gm cells stack from the bottom up. Each capacitor pair is a left half and its mirror image,
# listed from the axis outward.
STACK = ["xgina", "xginb", "xgr1", "xgy1", "xgy2", "xgy3", "xgy4", "xgr3"]
LOWER_ROW = [("xc1a", "xc1b"), ("xc3a", "xc3b")]
UPPER_ROW = [("xcla", "xclb"), ("xc2pa", "xc2na"), ("xc2pb", "xc2nb"), ("xcm1p", "xcm1n"), ("xcmlp", "xcmln")]

# Left buses from the stack outward, which also orders the channel tracks from the bottom up
BUS_ORDER = ["inp", "n1p", "n1n", "nlp", "nln", "outp", "outn", "vc", "vcm", "vbn", "vbp", "vbc", "vdd", "vss"]
BUS_WIDTH = {"vdd": 2.0, "vss": 2.0}
BUS_SPACE = 1.2
BUS_MARGIN = 2.0

# Ports of the gm cell that reach one side of the stack
SIDE_PORTS = {"inp": -1, "outp": -1, "inn": 1, "outn": 1}

CELL_GAP = 3.0
CAP_GAP = 3.0
CAP_SPACE = 2.5
CHANNEL_SPACE = 1.0
GRID = 0.005


def mirror_pairs(units):
    pairs = {}
    for nodes in units.values():
        for positive, negative in (("inp", "inn"), ("outp", "outn")):
            a, b = nodes[positive], nodes[negative]
            if pairs.get(a, b) != b or pairs.get(b, a) != a:
                raise SystemExit("error: the units disagree on the polarities of %s and %s" % (a, b))
            pairs[a], pairs[b] = b, a
    return pairs


def port_tracks(builder, unit, ports):
    labels = builder.layout.layer(LAYERS["Metal3"][0], LABEL_DATATYPE)
    metal = [shape.dbox for shape in unit.shapes(builder.index["Metal3"]).each() if shape.is_box()]
    tracks = {}
    for shape in unit.shapes(labels).each():
        text = shape.dtext
        found = [box for box in metal if box.contains(pya.DPoint(text.x, text.y))]
        if len(found) != 1:
            raise SystemExit("error: the gm cell's label %s is not on one Metal3 track" % text.string)
        tracks[text.string] = found[0]
    missing = [port for port in ports if port not in tracks]
    if missing:
        raise SystemExit("error: the gm cell has no labelled track for %s" % " ".join(missing))
    return tracks


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=os.path.join(ROOT, "ip/ladder.sp"))
    parser.add_argument("--unit-netlist", default=os.path.join(ROOT, "ip/gm_cell.sp"))
    parser.add_argument("--unit-gds", default=os.path.join(ROOT, "build/layout/gm_cell.gds"))
    parser.add_argument("--gds", default=os.path.join(ROOT, "build/layout/ladder.gds"))
    parser.add_argument("--png")
    args = parser.parse_args()

    # Read the ladder and the gm cell's ports
    ports, devices = gm_cell.read_netlist(args.netlist, "ladder")
    unit_ports, _ = gm_cell.read_netlist(args.unit_netlist)
    if not ports or not unit_ports:
        raise SystemExit("error: no .subckt ladder in %s or no .subckt gm_cell in %s" % (args.netlist, args.unit_netlist))
    units = {name: dict(zip(unit_ports, device["nodes"])) for name, device in devices.items() if device["model"] == "gm_cell"}
    capacitors = {name: device for name, device in devices.items() if device["model"] == "cap_cmim"}
    others = {name for name, device in devices.items() if device["model"] not in ("gm_cell", "cap_cmim", "cparasitic")}
    placed = {name for pair in LOWER_ROW + UPPER_ROW for name in pair}
    if set(STACK) != set(units) or placed != set(capacitors) or others:
        differ = (set(STACK) ^ set(units)) | (placed ^ set(capacitors)) | others
        raise SystemExit("error: floorplan and netlist differ: %s" % " ".join(sorted(differ)))
    print("ladder: %d gm cells, %d capacitors" % (len(units), len(capacitors)))
    pairs = mirror_pairs(units)

    def flip(net):
        return pairs.get(net, net)

    # Load the drawn gm cell
    if not os.path.isfile(args.unit_gds):
        raise SystemExit("error: %s is missing; run make gds" % args.unit_gds)
    builder = Builder()
    builder.layout.read(args.unit_gds)
    unit = builder.layout.cell("gm_cell")
    if unit is None:
        raise SystemExit("error: %s holds no cell gm_cell" % args.unit_gds)
    top = builder.layout.create_cell("ladder")
    tracks = port_tracks(builder, unit, unit_ports)
    box = unit.dbbox()

    # Stack the gm cells
    rows = {}
    for k, name in enumerate(STACK):
        rows[name] = k * (box.height() + CELL_GAP)
        top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(pya.DVector(0, rows[name]))))
    stack_top = rows[STACK[-1]] + box.top

    # Check that the two sides are mirror images
    side_ports = {side: [port for port in unit_ports if SIDE_PORTS.get(port, side) == side] for side in (-1, 1)}
    side_nets = {side: {units[name][port] for name in STACK for port in side_ports[side]} for side in (-1, 1)}
    if side_nets[1] != {flip(net) for net in side_nets[-1]}:
        raise SystemExit("error: the nets of the right side are not the mirror images of the left side's")
    unknown = side_nets[-1] - set(BUS_ORDER)
    if unknown:
        raise SystemExit("error: no bus is planned for %s" % " ".join(sorted(unknown)))

    # Place the buses
    bus_x, reach = {}, {}
    edge = box.left - BUS_MARGIN
    for net in BUS_ORDER:
        if net not in side_nets[-1]:
            continue
        width = BUS_WIDTH.get(net, SIGNAL_TRACK)
        bus_x[-1, net], bus_x[1, flip(net)] = edge - width / 2, width / 2 - edge
        edge -= width + BUS_SPACE

    # Extend the gm cells' port tracks to the buses
    # Every port track of the gm cell lies at a height of its own, so its extension meets no other Metal3.
    for name in STACK:
        for side in (-1, 1):
            for port in side_ports[side]:
                net, track = units[name][port], tracks[port]
                y = rows[name] + track.center().y
                end = track.left + 0.1 if side < 0 else track.right - 0.1
                x = bus_x[side, net]
                builder.box(top, "Metal3", min(end, x - 0.25), y - track.height() / 2, max(end, x + 0.25), y + track.height() / 2)
                builder.rect(top, "Via2", x, y, VIA, VIA)
                reach.setdefault((side, net), []).append(y)

    # Draw one capacitor half, checked against its mirror image
    def capacitor(name, partner):
        device = capacitors[name]
        if [flip(net) for net in capacitors[partner]["nodes"]] != device["nodes"]:
            raise SystemExit("error: %s is not the mirror image of %s" % (name, partner))
        width, length = um(device["params"]["w"]), um(device["params"]["l"])
        if abs(width - length) > 1e-9:
            raise SystemExit("error: %s is not square" % name)

        # Round the side to the 5 nm drawing grid, which moves a capacitor by 0.03% at most
        return builder.capacitor(name, round(width / GRID) * GRID, device["nodes"])

    # Place a row of pairs from the axis outward
    # A row facing up stands on edge, and a row facing down hangs from it with its terminals there.
    turns = {(-1, True): pya.DTrans.R0, (1, True): pya.DTrans.M90, (-1, False): pya.DTrans.M0, (1, False): pya.DTrans.R180}

    def place_row(row, edge, up):
        terminals, extent, far = [], CAP_SPACE / 2, edge
        for pair in row:
            outer = extent
            if capacitors[pair[0]]["params"]["w"] != capacitors[pair[1]]["params"]["w"]:
                print("ladder: %s and %s differ in size, so their row is not symmetric" % pair)
            for side, name, partner in ((-1, pair[0], pair[1]), (1, pair[1], pair[0])):
                cell, terms, _ = capacitor(name, partner)
                cap = cell.dbbox()
                shift = extent + cap.right
                base = edge - cap.bottom if up else edge + cap.top
                top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(turns[side, up], pya.DVector(side * shift, base))))
                terminals += [(side * (shift - x), base + y if up else base - y, net) for x, y, net in terms]
                outer = max(outer, shift - cap.left + CAP_SPACE)
                far = max(far, base + cap.top) if up else far
            extent = outer
        return terminals, far

    # Place the lower row, facing up
    lower, lower_top = place_row(LOWER_ROW, stack_top + CAP_GAP, True)

    # Size the channel
    crossing = {net for net in side_nets[-1] & side_nets[1] if net in pairs}
    cap_nets = {net for device in capacitors.values() for net in device["nodes"]}
    channel = [net for net in BUS_ORDER if net in crossing | cap_nets]
    missing = (crossing | cap_nets) - set(channel)
    if missing:
        raise SystemExit("error: no channel track is planned for %s" % " ".join(sorted(missing)))
    track_y, y = {}, lower_top + CHANNEL_SPACE
    for net in channel:
        track_y[net] = y + SIGNAL_TRACK / 2
        y += SIGNAL_TRACK + CHANNEL_SPACE
    channel_top = y

    # Place the upper row, facing down
    upper, _ = place_row(UPPER_ROW, channel_top + CHANNEL_SPACE, False)

    # Route the capacitors to the channel
    # Lower straps run on Metal4 and upper straps on Metal2, so they never meet; the tracks are Metal3.
    ends = {}
    for x, y, net in lower:
        builder.strap(top, "Metal4", x, y, track_y[net])
        ends.setdefault(net, []).append(x)
    for x, y, net in upper:
        builder.stack(top, x, y, "Metal2", "Metal4")
        builder.strap(top, "Metal2", x, y, track_y[net])
        ends.setdefault(net, []).append(x)

    # Check strap spacing
    for group in (lower, upper):
        xs = sorted(x for x, _, _ in group)
        for a, b in zip(xs, xs[1:]):
            if b - a < STRAP + 0.25:
                raise SystemExit("error: straps at x = %.3f and %.3f are too close" % (a, b))

    # Draw the channel tracks and join them to the buses
    for net in channel:
        for side in (-1, 1):
            if (side, net) in bus_x:
                builder.rect(top, "Via2", bus_x[side, net], track_y[net], VIA, VIA)
                reach.setdefault((side, net), []).append(track_y[net])
                ends.setdefault(net, []).append(bus_x[side, net])
        xs = ends[net]
        builder.box(top, "Metal3", min(xs) - 0.25, track_y[net] - SIGNAL_TRACK / 2, max(xs) + 0.25, track_y[net] + SIGNAL_TRACK / 2)

    # Draw the buses and label the ports
    for (side, net), x in bus_x.items():
        ys, width = reach[side, net], BUS_WIDTH.get(net, SIGNAL_TRACK)
        builder.box(top, "Metal2", x - width / 2, min(ys) - 0.25, x + width / 2, max(ys) + 0.25)
    label_layer = builder.layout.layer(LAYERS["Metal2"][0], LABEL_DATATYPE)
    for port in ports:
        side = -1 if (-1, port) in bus_x else 1
        if (side, port) not in bus_x:
            raise SystemExit("error: port %s reaches no bus" % port)
        at = pya.DVector(bus_x[side, port], min(reach[side, port]))
        top.shapes(label_layer).insert(pya.DText(port, pya.DTrans(at)))

    # Write the GDS
    names = [cell.name for cell in builder.layout.each_cell()]
    if len(names) != len(set(names)):
        raise SystemExit("error: two cells share a name")
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_timestamp = False
    builder.layout.write(args.gds, options)
    whole = top.dbbox()
    print("ladder: %.1f x %.1f um, %d buses, %d channel tracks, written to %s"
          % (whole.width(), whole.height(), len(bus_x), len(channel), args.gds))
    if args.png:
        gm_cell.write_png(args.gds, args.png, "ladder", (640, 1000))


if __name__ == "__main__":
    main()
