# gm cell layout

import argparse
import math
import os
import re
import struct
import sys
import zlib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
LABEL_DATATYPE = 25
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]

VIA = 0.19
PAD = (0.30, 0.50)
STRAP = 0.30
DEVICE_GAP = 1.6
GATE_OFFSET = 0.75
FINGER_MAX = 10.0
TRACK_WIDTH = {"vdd": 0.8, "vss": 0.8}
SIGNAL_TRACK = 0.30
TRACK_SPACE = 0.80
# Nets of one half that share a track with their mirror image
SHARED_TRACKS = {"outn": "outp", "cn": "cp", "senseb": "sensea"}
TIE_LENGTH = 2.0
RPPD_LEG_SPACE = 0.18
RPPD_BENDS = 6
RPPD_KAPPA = 1.85

# Floorplan, from the axis outward on the left half
# Each entry pairs a left device with its mirror image on the right.
BOTTOM_ROW = [
    ("xinn:1", "xinn:0"), ("xinp:1", "xinp:0"), ("dummy:0", "dummy:1"),
    ("xcasp", "xcasn"), ("xtailp", "xtailn"),
    ("xsensep", "xsensen"), ("xrefp", "xrefn"), ("xsenseta", "xsensetb"),
]
TOP_ROW = [("xleada", "xleadb"), ("xcmdiode", "xcmdummy"), ("xinjp", "xinjn"), ("xcpp", "xcpn"), ("xloadp", "xloadn")]
INPUT_UNITS = {"xinp": 2, "xinn": 2}


def um(value):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    text = value.strip().lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def text_um(value):
    return "%gu" % round(value, 4)


def read_netlist(path, name="gm_cell"):
    ports, devices, inside = [], {}, False
    for raw in open(path):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            plain = [word for word in words if "=" not in word]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            devices[plain[0]] = {"nodes": plain[1:-1], "model": plain[-1], "params": params}
    return ports, devices


def triode_chain(devices):
    members = {name: device for name, device in devices.items()
               if device["model"] == "sg13_lv_nmos" and device["nodes"][1] == "vc"}
    chain, node = [], "sp"
    for _ in range(len(members)):
        step = [name for name, device in members.items() if name not in chain
                and node in (device["nodes"][0], device["nodes"][2])]
        if len(step) != 1:
            raise SystemExit("error: the triode stack is not one chain from sp to sn")
        device = members[step[0]]
        node = device["nodes"][2] if device["nodes"][0] == node else device["nodes"][0]
        chain.append(step[0])
    if node != "sn":
        raise SystemExit("error: the triode stack does not end at sn")
    sizes = {(members[name]["params"]["w"], members[name]["params"]["l"], members[name]["params"].get("m", "1"))
             for name in chain}
    if len(sizes) != 1 or next(iter(sizes))[2] != "1":
        raise SystemExit("error: the triode stack is drawn as one row of equal single devices, not %s" % sorted(sizes))
    return chain


class Builder:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.index[layer]).insert(pya.DBox(left, bottom, right, top))

    def rect(self, cell, layer, x, y, width, height):
        self.box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def shapes_of(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.index[layer]))
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()),
                      key=lambda box: (box.left, box.bottom))

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit("error: PCell %s not found in SG13_dev" % name)
        return cell

    def stack(self, cell, x, y, bottom, top, pad=PAD):
        for name in STACK[STACK.index(bottom):STACK.index(top) + 1]:
            if name.startswith("Via"):
                self.rect(cell, name, x, y, VIA, VIA)
            else:
                self.rect(cell, name, x, y, *pad)

    # Draw a strap from a terminal to its Metal3 track, with the via onto the track
    def strap(self, cell, layer, x, y, track):
        bottom, top = (y, track + 0.25) if track > y else (track - 0.25, y)
        self.box(cell, layer, x - STRAP / 2, bottom, x + STRAP / 2, top)
        self.rect(cell, "Via2" if layer == "Metal2" else "Via3", x, track, VIA, VIA)

    # Draw a transistor with its gate bar, gate pads and terminal pads
    # Fingers run along y with the gate bar below the active area and the pads at the top,
    # so that every strap leaves the device on the channel side.
    def mos(self, name, model, width, length, fingers, series, nets, strap, gate_ends=1):
        cell = self.layout.create_cell(name)
        kind = "nmos" if "nmos" in model else "pmos"
        device = self.pcell(kind, {"w": text_um(width), "l": text_um(length), "ng": fingers})
        strips = self.shapes_of(device, "Metal1")
        pitch = strips[-1].left - strips[0].left
        for k in range(series):
            cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(k * pitch, 0))))
        strips = self.shapes_of(cell, "Metal1")
        active = self.shapes_of(cell, "Activ")
        left, right = active[0].left, active[-1].right
        top = max(box.top for box in active)

        # Join the gates
        gates = self.shapes_of(cell, "GatPoly")
        pads = [left - GATE_OFFSET] + ([right + GATE_OFFSET] if gate_ends == 2 else [])
        bar_left = min(pads[0], gates[0].left)
        bar_right = max(pads[-1], gates[-1].right)
        self.box(cell, "GatPoly", bar_left - 0.18, -0.48, bar_right + (0.18 if gate_ends == 2 else 0), -0.14)
        terminals = []
        for x in pads:
            self.rect(cell, "GatPoly", x, -0.31, 0.36, 0.36)
            self.rect(cell, "Cont", x, -0.31, 0.16, 0.16)
            self.stack(cell, x, -0.31, "Metal1", strap)
            terminals.append((x, -0.31, nets["gate"]))

        # Pad the source and drain strips
        if series > 1:
            chosen = [(strips[0], nets["source"]), (strips[-1], nets["drain"])]
        else:
            chosen = [(strip, nets["source"] if k % 2 == 0 else nets["drain"]) for k, strip in enumerate(strips)]
        for strip, net in chosen:
            x, y = strip.center().x, strip.top - PAD[1] / 2
            self.stack(cell, x, y, "Metal1", strap)
            terminals.append((x, y, net))
        return cell, terminals, top

    # Draw the degeneration resistor with its legs along x
    # The legs are sized from the kit model's length, (b + 1) l + (2 weff / kappa + ps) b, so the
    # extracted resistor simulates at the schematic's value. The LVS match counts about 1.25 um for
    # each bend, which is 0.5 um more than the model, so b stays at 6 to keep the match within 1%.
    def resistor(self, name, width, length, bends, nets, strap):
        cell = self.layout.create_cell(name)
        per_bend = 2 * (width + 0.006) / RPPD_KAPPA + RPPD_LEG_SPACE
        leg = round((length - per_bend * bends) / (bends + 1), 2)
        device = self.pcell("rppd", {"w": text_um(width), "l": text_um(leg), "b": str(bends),
                                     "ps": text_um(RPPD_LEG_SPACE)})
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DTrans.R90)))
        heads = [box for box in self.shapes_of(cell, "Metal1")]
        terminals = []
        for head, net in zip(sorted(heads, key=lambda box: box.left), nets):
            x, y = head.center().x, head.center().y
            self.stack(cell, x, y, "Metal1", strap, pad=(0.46, 0.32))
            terminals.append((x, y, net))
        return cell, terminals, cell.dbbox().top

    # Draw a MIM capacitor with both plates brought down to the strap layer
    def capacitor(self, name, side, nets):
        cell = self.layout.create_cell(name)
        device = self.pcell("cmim", {"w": text_um(side), "l": text_um(side)})
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        plate = self.shapes_of(device, "Metal5")[0]
        self.box(cell, "Metal5", 0.2, plate.top - 0.1, 1.2, plate.top + 1.2)
        self.stack(cell, 0.7, plate.top + 0.7, "Metal4", "Metal5")
        upper = self.pcell("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1})
        x, y = side - 0.945, plate.top + 0.82
        cell.insert(pya.DCellInstArray(upper.cell_index(), pya.DTrans(pya.DVector(x, y))))
        self.rect(cell, "Metal4", x, y, *PAD)
        self.box(cell, "TopMetal1", x - 0.82, side - 1.8, x + 0.82, y)
        terminals = [(0.7, plate.top + 0.7, nets[1]), (x, y, nets[0])]
        return cell, terminals, cell.dbbox().top

    # Draw a tap strip with pads at its ends
    def tap(self, name, kind, width, length, net, strap, ends):
        cell = self.layout.create_cell(name)
        device = self.pcell(kind, {"w": text_um(width), "l": text_um(length)})
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        metal = self.shapes_of(device, "Metal1")[0]
        terminals = []
        for x, y in ends(metal):
            self.stack(cell, x, y, "Metal1", strap)
            terminals.append((x, y, net))
        return cell, terminals, cell.dbbox().top


def mos_shape(device, units=1):
    params = device["params"]
    width, length = um(params["w"]), um(params["l"])
    copies = int(params.get("m", "1"))
    per_copy = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    fingers = max(1, copies * per_copy // units)
    total = width * copies / units
    if abs(total / fingers * 100 - round(total / fingers * 100)) > 1e-6:
        raise SystemExit("error: finger width of %.4f um is not on the 10 nm grid" % (total / fingers))
    return total, length, fingers


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=os.path.join(ROOT, "ip/gm_cell.sp"))
    parser.add_argument("--gds", default=os.path.join(ROOT, "build/layout/gm_cell.gds"))
    parser.add_argument("--png")
    args = parser.parse_args()

    ports, devices = read_netlist(args.netlist)
    chain = triode_chain(devices)
    print("gm_cell: %d devices, triode stack of %d" % (len(devices), len(chain)))
    builder = Builder()
    top = builder.layout.create_cell("gm_cell")

    # Check that the floorplan holds every device
    placed = {entry.split(":")[0] for pair in BOTTOM_ROW + TOP_ROW for entry in pair} | set(chain) | {"xdeg", "dummy"}
    drawn = {name for name, device in devices.items() if device["model"] != "cparasitic"}
    if drawn - placed or placed - drawn - {"dummy"}:
        raise SystemExit("error: floorplan and netlist differ: %s" % sorted((drawn - placed) | (placed - drawn - {"dummy"})))

    def mos_cell(entry, strap):
        name, _, unit = entry.partition(":")
        if name == "dummy":
            model = devices["xinp"]
            total, length, fingers = mos_shape(model, INPUT_UNITS["xinp"])
            nets = {"source": "vss", "drain": "vss", "gate": "vss"}
        else:
            model = devices[name]
            total, length, fingers = mos_shape(model, INPUT_UNITS.get(name, 1))
            drain, gate, source, _ = model["nodes"]
            nets = {"source": source, "drain": drain, "gate": gate}
        return builder.mos(entry.replace(":", "_"), model["model"], total, length, fingers, 1, nets, strap)

    # Place the NMOS row, mirrored about x = 0
    terminals_bottom, bottom_top = [], 0.0
    extent = DEVICE_GAP / 2
    for left_entry, right_entry in BOTTOM_ROW:
        cell_left, terms_left, height = mos_cell(left_entry, "Metal2")
        cell_right, terms_right, _ = mos_cell(right_entry, "Metal2")
        box = cell_left.dbbox()
        shift = extent + box.right
        top.insert(pya.DCellInstArray(cell_left.cell_index(), pya.DTrans(pya.DVector(-shift, 0))))
        top.insert(pya.DCellInstArray(cell_right.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(shift, 0))))
        terminals_bottom += [(x - shift, y, net) for x, y, net in terms_left]
        terminals_bottom += [(shift - x, y, net) for x, y, net in terms_right]
        extent = shift - box.left + DEVICE_GAP
        bottom_top = max(bottom_top, height)
    bottom_half = extent

    # Place the substrate tie rail below the NMOS row
    rail_width = 2 * bottom_half + 2.0
    rail, terms, _ = builder.tap("tap_bottom", "ptap1", rail_width, 0.78, "vss", "Metal2",
                                 lambda metal: [(metal.left + 0.3, metal.center().y), (metal.right - 0.3, metal.center().y)])
    rail_y = -1.6
    top.insert(pya.DCellInstArray(rail.cell_index(), pya.DTrans(pya.DVector(-rail_width / 2, rail_y))))
    terminals_bottom += [(x - rail_width / 2, y + rail_y, net) for x, y, net in terms]

    # Size the channel
    channel_bottom = bottom_top + 1.0
    inner = {node for name in chain for node in devices[name]["nodes"]} - {"sp", "sn", "vc", "vss"}
    used = {node for device in devices.values() if device["model"] != "cparasitic" for node in device["nodes"]}
    nets = sorted((used | set(ports)) - inner,
                  key=lambda net: (net not in ("vss",), net not in ports, ports.index(net) if net in ports else 0, net))
    nets.remove("vdd")
    nets.append("vdd")
    track_y, y = {}, channel_bottom
    for net in nets:
        if net in SHARED_TRACKS:
            continue
        width = TRACK_WIDTH.get(net, SIGNAL_TRACK)
        track_y[net] = y + width / 2
        y += width + TRACK_SPACE
    for net, partner in SHARED_TRACKS.items():
        track_y[net] = track_y[partner]
    channel_top = y + 0.5

    # Place the triode stack and its ties on the axis
    terminals_top = []
    length = um(devices[chain[0]]["params"]["l"])
    width = um(devices[chain[0]]["params"]["w"])
    stack, terms, stack_height = builder.mos("triode_stack", "sg13_lv_nmos", width, length, 1, len(chain),
                                             {"source": "sp", "drain": "sn", "gate": "vc"}, "Metal4", gate_ends=2)
    box = stack.dbbox()
    base = channel_top + stack_height
    top.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(pya.DTrans.M0, pya.DVector(-box.center().x, base))))
    terminals_top += [(x - box.center().x, base - y, net) for x, y, net in terms]
    column_half = box.width() / 2 + 1.0
    for side in (-1, 1):
        tie, terms, _ = builder.tap("tap_triode_%s" % ("left" if side < 0 else "right"), "ptap1", 0.78, TIE_LENGTH, "vss", "Metal4",
                                    lambda metal: [(metal.center().x, metal.bottom + 0.3)])
        x0 = side * (column_half + 0.39) - 0.39
        top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(pya.DVector(x0, channel_top))))
        terminals_top += [(x + x0, y + channel_top, net) for x, y, net in terms]
    column_half += 0.78 + 1.0

    # Place the degeneration resistor above the stack
    degeneration = devices["xdeg"]
    resistor, terms, _ = builder.resistor("degeneration", um(degeneration["params"]["w"]), um(degeneration["params"]["l"]),
                                          RPPD_BENDS, degeneration["nodes"][:2], "Metal4")
    box = resistor.dbbox()
    base = channel_top + max(stack_height, TIE_LENGTH) + 1.5 - box.bottom
    top.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(pya.DVector(-box.center().x, base))))
    terminals_top += [(x - box.center().x, y + base, net) for x, y, net in terms]
    column_half = max(column_half, box.width() / 2) + DEVICE_GAP

    # Place the phase-lead capacitors, then the PMOS groups with their wells and ties
    extent = column_half
    for index, (left_entry, right_entry) in enumerate(TOP_ROW):
        pair = []
        for entry in (left_entry, right_entry):
            device = devices[entry]
            if device["model"] == "cap_cmim":
                side = um(device["params"]["w"])
                pair.append(builder.capacitor(entry, side, device["nodes"]))
            else:
                pair.append(mos_cell(entry, "Metal4"))
        (cell_left, terms_left, height), (cell_right, terms_right, _) = pair
        box = cell_left.dbbox()
        base = channel_top + box.top
        if index == 1:
            well_start = extent
            extent += 1.0 + DEVICE_GAP
        shift = extent + box.right
        top.insert(pya.DCellInstArray(cell_left.cell_index(), pya.DTrans(pya.DTrans.M0, pya.DVector(-shift, base))))
        top.insert(pya.DCellInstArray(cell_right.cell_index(), pya.DTrans(pya.DTrans.R180, pya.DVector(shift, base))))
        terminals_top += [(x - shift, base - y, net) for x, y, net in terms_left]
        terminals_top += [(shift - x, base - y, net) for x, y, net in terms_right]
        extent = shift - box.left + DEVICE_GAP
    group_height = max(cell.dbbox().height() for cell in builder.layout.each_cell()
                       if cell.name in {entry for pair in TOP_ROW[1:] for entry in pair})
    tie, terms, _ = builder.tap("tap_well", "ntap1", 1.0, group_height, "vdd", "Metal4",
                                lambda metal: [(metal.center().x, metal.bottom + 0.3)])
    for side in (-1, 1):
        for inner in (well_start, extent):
            x0 = side * (inner + 0.5) - 0.5
            top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(pya.DVector(x0, channel_top))))
            terminals_top += [(x + x0, y + channel_top, net) for x, y, net in terms]
        builder.box(top, "NWell", min(side * (well_start - 0.6), side * (extent + 1.6)), channel_top - 0.8,
                    max(side * (well_start - 0.6), side * (extent + 1.6)), channel_top + group_height + 0.8)

    # Route the straps and tracks
    # Bottom straps run on Metal2 and top straps on Metal4, so they never meet; the tracks are Metal3.
    reach = {}
    for x, y, net in terminals_bottom:
        builder.strap(top, "Metal2", x, y, track_y[net])
        reach.setdefault(net, []).append(x)
    for x, y, net in terminals_top:
        builder.strap(top, "Metal4", x, y, track_y[net])
        builder.rect(top, "Metal4", x, track_y[net], *PAD)
        reach.setdefault(net, []).append(x)
    for net in nets:
        xs = reach.get(net, [])
        if len(xs) < 2 and net not in ports:
            raise SystemExit("error: net %s reaches fewer than two terminals" % net)
        left, right = min(xs) - 0.4, max(xs) + 0.4
        if net in ports and right - left < 2.0:
            right = left + 2.0
        width = TRACK_WIDTH.get(net, SIGNAL_TRACK)
        builder.box(top, "Metal3", left, track_y[net] - width / 2, right, track_y[net] + width / 2)
        if net in ports:
            layer = builder.layout.layer(LAYERS["Metal3"][0], LABEL_DATATYPE)
            top.shapes(layer).insert(pya.DText(net, pya.DTrans(pya.DVector(left + 0.2, track_y[net]))))

    # Check that shared tracks stay apart
    for net, partner in SHARED_TRACKS.items():
        if max(reach[partner]) + 1.8 > min(reach[net]):
            raise SystemExit("error: nets %s and %s overlap on their shared track" % (partner, net))

    # Check strap spacing
    for group in (terminals_bottom, terminals_top):
        xs = sorted(x for x, _, _ in group)
        for a, b in zip(xs, xs[1:]):
            if b - a < STRAP + 0.25:
                raise SystemExit("error: straps at x = %.3f and %.3f are too close" % (a, b))

    # Write the GDS
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_timestamp = False
    builder.layout.write(args.gds, options)
    box = top.dbbox()
    print("gm_cell: %.1f x %.1f um, %d tracks, written to %s" % (box.width(), box.height(), len(set(track_y.values())), args.gds))
    if args.png:
        write_png(args.gds, args.png)


# Render the PNG
# The PNG gets a text chunk that names its script, because the image itself is generated.
def write_png(gds, path, cell="gm_cell", size=(1000, 520)):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, *size)
    data = open(path, "rb").read()
    note = ("Comment\0Generated by layout/%s.py from ip/%s.sp" % (cell, cell)).encode()
    chunk = struct.pack(">I", len(note)) + b"tEXt" + note + struct.pack(">I", zlib.crc32(b"tEXt" + note) & 0xffffffff)
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    open(path, "wb").write(data[:end] + chunk + data[end:])
    print("%s: picture written to %s" % (cell, path))


if __name__ == "__main__":
    main()
