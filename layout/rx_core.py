import os
import re
import sys

import klayout.db as db

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

NETLIST = "build/netlist/rx_core.spice"
GDS = "build/layout/rx_core.gds"
PORTS = ["INP", "INN", "OUT", "OUTB", "IREF", "PD_H", "PDB_H", "VDD", "VSS"]

# Bands of rows from the bottom up. The signal path is one N row and one P row whose routing
# channels face each other, with the P row drawn mirrored. Devices that share a signal net sit in
# the same columns of both rows. A list is a matched group, placed alone with a dummy at either
# end. A name after ">" pads the row so that the next device starts under or over that device
# of the other signal row. Bias devices are cut into chunks of at most CHUNK fingers.
BANDS = [
    ("N", False, ["MNT", "MNTS", "MFT", "MB3", "MBN"]),
    ("N", False, [["MLN1", "MLN2"], "MDN1", "MDN2", ["MN1", "MN2"], ["MXAN", "MXBN"], "MYP",
                  "MDC1", ["MD1", "MD2", "MF1", "MF2"], "MDC2", "MYN", "MSNA", "MSNB", "MDX",
                  ">MI1P", "MI1N", "MI2N", "MI3N", "MI4N"]),
    ("P", True, [["MP1", "MP2"], ["MLP1", "MLP2"], "MUP1", "MUP2",
                 ["MXA1", "MXA2", "MXA3", "MXA4"], "MUA", ["MC1", "MC2"],
                 ["MXB1", "MXB2", "MXB3", "MXB4"], "MUB", "MSSA", "MSSB", "MUX",
                 "MI1P", "MI2P", "MI3P", "MI4P"]),
    ("P", False, ["MPTS", "MPT", "MCTS", "MCT", "MSTA", "MSTB", "MB1", "MB2", "MB2S", "MBP"]),
]
SIGNAL_BANDS = (1, 2)
SIGNAL_ROWS = (1, 2)  # the N bias band fits in one row
CHUNK = 10

# LAYERS
L = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0),
    "tgo": (44, 0), "via3": (49, 0), "m4": (50, 0), "m4pin": (50, 2), "m4text": (50, 25),
}

# Spacings in um. UNIT_GAP leaves room for the gate's Metal2 between neighbouring devices.
UNIT_GAP = 0.8
GATE_X = 0.4
TAP_H = 1.0
TAP_GAP = {"N": 0.6, "P": 0.8}
TRACK_W, RAIL_W, TRACK_GAP, TRACK_END = 0.3, 0.6, 0.8, 0.8
M2_W, VIA = 0.26, 0.19
SPINE_W, SPINE_PITCH, RAIL_SPINE_W = 0.3, 0.8, 1.0


def value(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unmp]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_devices(path):
    text = open(path).read().replace("\n+", " ")
    devices = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("XM"):
            continue
        name = fields[0][1:]
        drain, gate, source, body, model = fields[1:6]
        params = dict(f.split("=") for f in fields[6:])
        kind = {"sg13_hv_nmos": "N", "sg13_hv_pmos": "P"}[model]
        assert body == ("VSS" if kind == "N" else "VDD"), f"{name}: body on {body}"
        assert params.get("m", "1") == "1", f"{name}: m={params['m']}"
        ng = int(params["ng"])
        finger = value(params["w"]) / ng
        assert abs(finger * 100 - round(finger * 100)) < 1e-6, f"{name}: finger {finger} um"
        devices[name] = dict(name=name, kind=kind, d=drain, g=gate, s=source,
                             l=value(params["l"]), ng=ng, wf=round(finger, 3))
    return devices


# PCELLS
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("rx_core")
canvas = top
layer = {k: layout.layer(*v) for k, v in L.items()}
variants = {}


def um(x):
    return int(round(x * 1000))


def box(name, x1, y1, x2, y2):
    canvas.shapes(layer[name]).insert(
        db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        cell = layout.create_cell(name, "SG13_dev", params)
        assert cell is not None, f"no PCell {name}"
        variants[key] = cell
    return variants[key]


def mos(kind, wf, l, nf):
    cell = pcell("nmosHV" if kind == "N" else "pmosHV",
                 w=f"{wf * nf:.3f}u", l=f"{l:.3f}u", ng=str(nf))
    activ = db.Region(cell.begin_shapes_rec(layer["activ"])).bbox()
    stripes = sorted(p.bbox().center().x for p in
                     db.Region(cell.begin_shapes_rec(layer["m1"])).merged().each())
    polys = sorted((p.bbox().left, p.bbox().right) for p in
                   db.Region(cell.begin_shapes_rec(layer["poly"])).merged().each())
    assert len(stripes) == nf + 1 and len(polys) == nf, f"broken PCell {kind} {wf} {l} {nf}"
    return cell, activ, stripes, polys


# UNITS
def units_matched(devices, names):
    """Units of a group in mirrored rounds (ABBA, ABCDDCBA). A unit is two fingers with the
    drain shared where every device has four or more, else one finger."""
    fingers = 2 if all(devices[n]["ng"] % 2 == 0 and devices[n]["ng"] >= 4 for n in names) else 1
    left = {n: devices[n]["ng"] // fingers for n in names}
    order, forward = [], True
    while any(left.values()):
        for n in (names if forward else names[::-1]):
            if left[n]:
                order.append(n)
                left[n] -= 1
        forward = not forward
    units = [dict(devices[n], nf=fingers) for n in order]
    rail = "VSS" if units[0]["kind"] == "N" else "VDD"
    first = dict(units[0], name="dummy", nf=1, d=rail, g=rail, s=rail)
    last = dict(units[-1], name="dummy", nf=1, d=rail, g=rail, s=rail)
    return [first] + units + [last]


def units_plain(device):
    count = -(-device["ng"] // CHUNK)
    sizes = [device["ng"] // count + (i < device["ng"] % count) for i in range(count)]
    return [dict(device, nf=n) for n in sizes]


def unit_width(unit):
    return (unit["l"] + 0.38) * unit["nf"] + 0.30 + UNIT_GAP


def make_rows(devices):
    """One row for each signal band. The bias bands are packed into rows about as long."""
    bands = []
    for kind, flip, entries in BANDS:
        segments = []
        for entry in entries:
            if isinstance(entry, list):
                segments.append(units_matched(devices, entry))
            elif entry.startswith(">"):
                segments.append([dict(name=entry, kind=kind, pad=0.0)])
            else:
                segments += [[unit] for unit in units_plain(devices[entry])]
        assert all(u["kind"] == kind for seg in segments for u in seg), f"mixed band {entries}"
        bands.append((kind, flip, segments))
    placed = {u["name"] for _, _, segments in bands for seg in segments for u in seg}
    missing = set(devices) - placed
    assert not missing, f"devices without a place: {sorted(missing)}"

    # Pads that line a device up with the same column of the other signal row
    start = {}
    for index in SIGNAL_BANDS:
        x = 0.0
        for seg in bands[index][2]:
            for unit in seg:
                start.setdefault(unit["name"], x)
                x += unit_width(unit) if "pad" not in unit else 0.0
    for index in SIGNAL_BANDS:
        x = 0.0
        for seg in bands[index][2]:
            for unit in seg:
                if "pad" in unit:
                    unit["pad"] = max(0.0, start[unit["name"][1:]] - x)
                    x += unit["pad"]
                else:
                    x += unit_width(unit)

    row_width = max(sum(unit_width(u) if "pad" not in u else u["pad"]
                        for seg in bands[i][2] for u in seg) for i in SIGNAL_BANDS)
    rows = []
    for index, (kind, flip, segments) in enumerate(bands):
        if index in SIGNAL_BANDS:
            rows.append((kind, flip, [u for seg in segments for u in seg]))
            continue
        total = sum(unit_width(u) for seg in segments for u in seg)
        target = total / -(-total // row_width)
        row, width = [], 0.0
        for seg in segments:
            seg_width = sum(unit_width(u) for u in seg)
            if row and width + seg_width / 2 > target:
                rows.append((kind, flip, row))
                row, width = [], 0.0
            row += seg
            width += seg_width
        rows.append((kind, flip, row))
    return rows


# ROWS
def draw_row(kind, units, x0):
    """Draw a row into a cell of its own with its tap at y = 0. Returns the cell, terminals
    (net, x, y), the row's x span and the top of its gate bars."""
    global canvas
    cell_row = layout.create_cell("row")
    canvas = cell_row
    y_act = TAP_H + TAP_GAP[kind]
    rail = "VSS" if kind == "N" else "VDD"
    x = x0
    terminals, top_y = [], y_act
    for unit in units:
        if "pad" in unit:
            x += unit["pad"]
            continue
        cell, activ, stripes, polys = mos(kind, unit["wf"], unit["l"], unit["nf"])
        dx, dy = um(x) - activ.left, um(y_act) - activ.bottom
        cell_row.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))
        wf = unit["wf"]
        nets = [unit["s"], unit["d"]]

        # Source and drain up on Metal2, rail stripes down to the tap on Metal1
        yv = y_act + wf - 0.25
        for k, sx in enumerate(stripes):
            xs = (sx + dx) / 1000
            if nets[k % 2] == rail:
                box("m1", xs - 0.125, TAP_H / 2, xs + 0.125, y_act + 0.3)
                continue
            box("m1", xs - 0.125, yv - 0.155, xs + 0.125, yv + 0.155)
            square("via1", xs, yv, VIA)
            terminals.append((nets[k % 2], xs, yv))

        # Gate bar above the fingers, contacted at every finger
        p1, p2 = (polys[0][0] + dx) / 1000, (polys[-1][1] + dx) / 1000
        yb = y_act + wf
        box("poly", p1, yb + 0.16, p2, yb + 0.56)
        for a, b in polys:
            square("cont", ((a + b) / 2 + dx) / 1000, yb + 0.36, 0.16)
        xg = x - GATE_X
        box("m1", xg - 0.15, yb + 0.23, p2, yb + 0.49)
        if unit["g"] == rail:
            xs = (stripes[0] + dx) / 1000
            box("m1", xs - 0.125, yv, xs + 0.125, yb + 0.49)
        else:
            square("via1", xg, yb + 0.36, VIA)
            terminals.append((unit["g"], xg, yb + 0.36))

        top_y = max(top_y, yb + 0.56)
        x += activ.width() / 1000 + UNIT_GAP
    x1 = x - UNIT_GAP

    # Tap strip and wells
    tap = pcell("ptap1" if kind == "N" else "ntap1", w=f"{x1 - x0 + 1.0:.3f}u", l=f"{TAP_H:.3f}u")
    cell_row.insert(db.CellInstArray(tap.cell_index(), db.Trans(um(x0 - 0.5), 0)))
    box("tgo", x0 - 1.2, -0.7, x1 + 1.2, top_y + 0.3)
    if kind == "P":
        box("nwell", x0 - 1.2, -0.7, x1 + 1.2, top_y + 0.3)
    canvas = top
    return cell_row, terminals, x0 - GATE_X - 0.4, x1 + 0.4, top_y


def pack_tracks(spans, drops):
    """First-fit packing of the channel's tracks into lanes. Nets with the most drops take the
    lanes nearest the devices, so that few drops cross other tracks. Returns each net's lane
    offset from the channel's device side and the channel height."""
    order = sorted(spans, key=lambda n: (n not in ("VDD", "VSS"), -drops[n], spans[n][0], n))
    lanes = []  # [(offset, width, spans of its tracks)]
    offset = {}
    for net in order:
        xa, xb = spans[net]
        width = RAIL_W if net in ("VDD", "VSS") else TRACK_W
        for y, w, taken in lanes:
            if w == width and net not in ("VDD", "VSS") and all(
                    b + TRACK_END <= xa or xb + TRACK_END <= a for a, b in taken):
                taken.append((xa, xb))
                offset[net] = y
                break
        else:
            y = lanes[-1][0] + lanes[-1][1] / 2 + TRACK_GAP + width / 2 if lanes else width / 2
            lanes.append((y, width, [(xa, xb)]))
            offset[net] = y
    height = max(y + w / 2 for y, w, _ in lanes) if lanes else 0.0
    return offset, height


def via_stack(x, y):
    for via in ("via1", "via2", "via3"):
        square(via, x, y, VIA)
    for metal in ("m2", "m3"):
        square(metal, x, y, 0.5)


def main():
    devices = read_devices(NETLIST)
    rows = make_rows(devices)

    # Rows drawn apart, to be placed once their channels are known
    channels = []
    for kind, flip, units in rows:
        cell_row, terminals, xa, xb, top_y = draw_row(kind, units, 0.0)
        nets = {}
        for net, x, _ in terminals:
            nets.setdefault(net, []).append(x)
        channels.append(dict(kind=kind, flip=flip, cell=cell_row, local=terminals, nets=nets,
                             x=(xa, xb), top=top_y))
    assert [channels[i]["flip"] for i in SIGNAL_ROWS] == [False, True], "signal rows out of place"
    left = min(c["x"][0] for c in channels)
    right = max(c["x"][1] for c in channels)
    rail_x = {"VSS": left - 1.5, "VDD": right + 1.5}

    # Spines on Metal4: rails at the sides, every other shared net on its own slot with a free
    # slot beside it where one is left, to keep coupling between spines low
    uses = {}
    for c in channels:
        for net in c["nets"]:
            uses.setdefault(net, []).append(c)
    slots = [left + 0.5 + k * SPINE_PITCH for k in range(int((right - left - 1.0) / SPINE_PITCH))]
    spine_x = dict(rail_x)
    for net in sorted(uses, key=lambda n: -len(uses[n])):
        if net in spine_x or (len(uses[net]) < 2 and net not in PORTS):
            continue
        # A bias net's spine lands by its signal devices, where its track is the costlier one
        signal = [c for c in uses[net] if channels.index(c) in SIGNAL_ROWS]
        xs = sorted(x for c in (signal or uses[net]) for x in c["nets"][net])
        want = xs[len(xs) // 2]
        assert slots, "no Metal4 slot left for " + net
        lonely = [s for s in slots if all(abs(s - x) > 1.5 * SPINE_PITCH for x in spine_x.values())]
        slot = min(lonely or slots, key=lambda s: abs(s - want))
        slots.remove(slot)
        spine_x[net] = slot

    # Track spans, packed into lanes
    for c in channels:
        spans = {}
        for net, xs in c["nets"].items():
            xs = xs + ([spine_x[net]] if net in spine_x else [])
            reach = 0.6 if net in rail_x else 0.3
            xa, xb = min(xs) - reach, max(xs) + reach
            if xb - xa < 1.0:
                xa, xb = (xa + xb) / 2 - 0.5, (xa + xb) / 2 + 0.5
            spans[net] = (xa, xb)
        c["spans"] = spans
        c["lane"], c["height"] = pack_tracks(spans, {n: len(xs) for n, xs in c["nets"].items()})

    # Rows bottom to top. A mirrored row has its channel below it, so that it faces the channel
    # of the row beneath. The P row above a mirrored P row sits 1.5 um higher to keep the nBuLay
    # of their taps apart, and a well fills the gap.
    floor = 0.0
    for index, c in enumerate(channels):
        if not c["flip"]:
            base = floor + 0.7
            top.insert(db.CellInstArray(c["cell"].cell_index(), db.Trans(0, um(base))))
            side = base + c["top"] + 0.8
            c["track_y"] = {net: side + dy for net, dy in c["lane"].items()}
            c["terminals"] = [(net, x, base + y) for net, x, y in c["local"]]
            c["tap"] = base + TAP_H / 2
            floor = max(side + c["height"], base + c["top"] + 2.0) + 0.8
        else:
            side = floor + c["height"]
            base = side + 0.8 + c["top"]
            top.insert(db.CellInstArray(c["cell"].cell_index(), db.Trans(0, True, 0, um(base))))
            c["track_y"] = {net: side - dy for net, dy in c["lane"].items()}
            c["terminals"] = [(net, x, base - y) for net, x, y in c["local"]]
            c["tap"] = base - TAP_H / 2
            after = channels[index + 1]["kind"] if index + 1 < len(channels) else None
            assert after in (None, "P") and c["kind"] == "P", "a mirrored row is a P row under P"
            floor = base + 1.5
            if after:
                reach = min(c["x"][1], channels[index + 1]["x"][1]) + 0.8
                for name in ("nwell", "tgo"):
                    box(name, -1.2, base, reach, floor + 0.1)
    height = floor

    # Channel tracks on Metal3, with Metal2 drops from every terminal
    spans = {}
    for c in channels:
        for net, (xa, xb) in c["spans"].items():
            yt = c["track_y"][net]
            width = RAIL_W if net in rail_x else TRACK_W
            box("m3", xa, yt - width / 2, xb, yt + width / 2)
            if net in spine_x:
                vias = 2 if net in rail_x else 1
                for k in range(vias):
                    square("via3", spine_x[net] + (k - (vias - 1) / 2) * 0.42, yt, VIA)
                spans.setdefault(net, []).append(yt)
        for net, xt, yt in c["terminals"]:
            ytrack = c["track_y"][net]
            low, high = min(yt, ytrack), max(yt, ytrack)
            box("m2", xt - M2_W / 2, low - 0.145, xt + M2_W / 2, high + 0.145)
            square("via2", xt, ytrack, VIA)

        # Tap to its rail through a via stack at the rail spine
        rail = "VSS" if c["kind"] == "N" else "VDD"
        yt = c["tap"]
        xr = rail_x[rail]
        if rail == "VSS":
            box("m1", xr - 0.5, yt - 0.4, c["x"][0] + 1.0, yt + 0.4)
        else:
            box("m1", c["x"][1] - 1.0, yt - 0.4, xr + 0.5, yt + 0.4)
        for k in (-1, 1):
            via_stack(xr + k * 0.21, yt)
        spans.setdefault(rail, []).append(yt)

    for net, ys in spans.items():
        width = RAIL_SPINE_W if net in rail_x else SPINE_W
        xs = spine_x[net]
        y1, y2 = min(ys) - 0.4, max(ys) + 0.4
        if net in rail_x:
            y1, y2 = -0.5, height
        box("m4", xs - width / 2, y1, xs + width / 2, y2)
        if net in PORTS:
            box("m4pin", xs - width / 2, y2 - 1.0, xs + width / 2, y2)
            top.shapes(layer["m4text"]).insert(db.Text(net, db.Trans(um(xs), um(y2 - 0.5))))
    missing = [p for p in PORTS if p not in spans]
    assert not missing, f"ports without a spine: {missing}"

    # Flat, with no text but the ports, so that no PCell label names a net
    top.flatten(True)
    for index in layout.layer_indexes():
        if index != layer["m4text"]:
            for shape in [s for s in top.shapes(index).each() if s.is_text()]:
                top.shapes(index).erase(shape)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    bbox = top.dbbox()
    print(f"rx_core: {bbox.width():.2f} x {bbox.height():.2f} um, {len(rows)} rows, "
          f"{sum(1 for _, _, u in rows for unit in u if 'pad' not in unit)} units")

    # Picture for the documents: rx_core.py --png doc/rx_core.png
    if "--png" in sys.argv:
        import klayout.lay as lay
        view = lay.LayoutView()
        view.load_layout(GDS, True)
        view.load_layer_props(KIT + "/tech/sg13g2.lyp")
        view.max_hier()
        view.zoom_fit()
        view.save_image(sys.argv[sys.argv.index("--png") + 1], 720,
                        int(720 * bbox.height() / bbox.width()) + 60)


main()
