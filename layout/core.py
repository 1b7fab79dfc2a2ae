# Kimro core layout
import math
import os
import re

import pya

ROOT = os.getcwd()
NETLIST = os.path.join(ROOT, "netlist", "core.sp")
TOP = "kimro_core"
OUTPUT = globals().get("output") or os.path.join(ROOT, "build", "layout", TOP + ".gds")

PORTS = ["IN", "OUT", "IREF", "RST_N", "NBIAS", "VDD", "VSS"]
PROBED = ["G", "K", "Y2", "Xamp_in/N", "Xamp_in/X"]

# Nets whose wiring capacitance is budgeted. They get the first trunks, an
# empty track on each side and short capacitor feeds.
QUIET = ["Xamp_in/N", "Xamp_in/X"]

# Rows from bottom to top. An entry is an instance path, "dummy PATH" for a
# tied-off copy, "PATH:N" for N fingers of a device with m, and "PATH!" for
# a strip turned end for end, and "space:W" leaves W um free. A mix() shares one diffusion between matched
# devices, one letter of its pattern for each finger or series chain, and a
# chain of single devices is written "PATH+NAME+NAME".
def mix(*paths, pattern="AB"):
    return {"mix": list(paths), "pattern": pattern}


ROWS = [
    ("nmos", ["dummy Xmirror/XM1U1", "Xmirror/XM1U1", "Xmirror/XM2U1", "Xmirror/XM2U2",
              "Xmirror/XM1U2", "dummy Xmirror/XM1U1"]),
    ("nmos", ["dummy Xmirror/XM1U1", "Xmirror/XM2U3", "Xmirror/XM1U3", "Xmirror/XM1U4",
              "Xmirror/XM2U4", "dummy Xmirror/XM1U1"]),
    ("nmos", ["Xbias/XBM", "Xbias/XRC", "Xbias/XR", "Xbias/XRP", "Xbias/XRPC", "Xbias/XN2",
              "Xbias/XNN", "Xbias/XNA:4", "Xbias/XNPF", "Xbias/XNPC", "Xbias/XBC", "Xbias/XFC:8",
              "Xbias/XNF", "Xbias/XX", "Xbias/XZ", "Xbias/XNZ", "Xbias/XRY", "Xref/XZ:24",
              "Xref/XNF", "Xref/XD", "Xref/XF:8", "Xmirror/XM1C:2", "Xmirror/XM2C:2", "Xmirror/XM2C:2", "Xmirror/XM1C:2",
              "Xmirror/XM1C:2", "Xmirror/XM2C:2", "Xmirror/XM2C:2", "Xmirror/XM1C:2",
              "Xmirror/XM3"]),
    ("pmos", ["Xbias/XP1", "Xbias/XPN", "Xbias/XPA", "Xbias/XPB", "Xbias/XPX", "Xref/XP",
              "Xbias/XPR", "Xbias/XPCD", "Xbias/XPFD", mix("Xbias/XS1", "Xbias/XS2")]),
    ("pmos", ["Xbias/XP2", "Xbias/XC1", "Xbias/XC2", "Xamp_out/XIP", mix("Xamp_out/XB3", "Xamp_out/XB4", pattern="ABBA"),
              "Xamp_out/XB7", "Xamp_out/XB6", "Xamp_out/XKU", "Xamp_out/XKF", "Xamp_in/XIP", "Xamp_in/XUD", "Xamp_in/XUM",
              "Xamp_in/XUZ", "Xamp_in/XUG", "Xamp_in/XUO", "space:80",
              mix("Xamp_in/XA3", "Xamp_in/XA4", pattern="ABBA")]),
    ("nmos", ["Xref/XZ:24", "tap", "Xamp_out/XIN", "Xamp_out/XSW", "Xamp_out/XRL", "Xamp_out/XB8", "Xamp_out/XB5",
              mix("Xamp_out/XB1", "Xamp_out/XB2", pattern="ABBA"), "tap",
              mix("Xamp_out/XB9+XB9B+XB9C", "Xamp_out/XB10+XB10B+XB10C"),
              "tap", "Xamp_in/XU1", "Xamp_in/XU2", "Xamp_in/XUT", "Xamp_in/XUV",
              "tap", "Xamp_in/XIN", "Xamp_in/XSW", "Xamp_in/XRL", "Xamp_in/XA8", "Xamp_in/XA5", "tap",
              mix("Xamp_in/XA1", "Xamp_in/XA2", pattern="ABBA"), "Xamp_in/XK", "tap",
              "Xamp_in/XDG", "Xamp_in/XDN", "Xamp_out/XKD",
              mix("Xamp_in/XA9+XA9B+XA9C", "Xamp_in/XA10+XA10B+XA10C"), "Xamp_in/XDNS", "Xamp_in/XF", "tap"]),
    # The devices on X, A1's cascodes and the pull-down detector sit in short
    # rows of their own at the trunk end. The tracks of N and X stay short, and
    # so do those of the detector nodes, whose capacitance delays the edge boost.
    ("nmos", ["Xamp_in/XDT", "Xamp_in/XRZ!", "Xamp_in/XCL", "Xamp_in/XUXS", "Xamp_in/XD1", "Xamp_in/XD2"]),
    ("pmos", ["Xamp_in/XDD", "Xamp_in/XDM", "Xamp_in/XDZ", "Xamp_in/XDO", "Xamp_in/XA6", "Xamp_in/XA7!",
              "Xamp_in/XUNS", "Xamp_in/XDXS"]),
]

# Capacitors from left to right, above the rows
CAPS = ["Xmirror/XCY2", "Xbias/XCVB", "Xbias/XCVR", "Xamp_out/XC3", "Xamp_out/XCB",
        "Xamp_in/XCB", "Xamp_in/XCC1", "Xamp_in/XCC2"]

# Drawing rules in um
# The kit's MOS PCell draws fingers of 10 um at most, so a wider device is
# split into equal fingers, which LVS merges back.
MAX_WIDTH = 10.0
GRID = 0.005
STRIP_GAP = 1.2
CAP_GAP = 3.0
QUIET_GAP = 10.0
JOIN_GAP = 1.0
TRACK_PITCH = 0.5
M4_PITCH = 0.8
TRUNK_PITCH = 0.6
JUMPER_PITCH = 0.5
BAND_HEIGHT = 1.0
# Substrate ties on long NMOS strips. LU.b asks that every part of an N+ area
# outside a well lie within 20 um of a substrate tie. A strip whose VSS bands
# lie farther than TIE_REACH from some part of it gets ties on top, each
# reaching TIE_REACH along the row, 3 um inside the rule, except where a tap
# in the row reaches. A tie keeps TIE_CLEAR from the stripes' risers (0.105 um
# riser, 0.18 um Metal1 space, 0.13 um half of the tie's riser, and room).
TIE_REACH = 17.0
TIE_CLEAR = 0.6

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}


def fail(message):
    raise RuntimeError("layout: " + message)


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not found:
        raise ValueError("can't read the value " + text)
    return float(found.group(1)) * scale.get(found.group(2) or "", 1.0)


# Netlist reading

def read_lines(path):
    lines = []
    with open(path) as deck:
        for raw in deck:
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
                continue
            words = line.split()
            if words[0].lower() == ".include":
                lines += read_lines(os.path.join(os.path.dirname(path), words[1].strip("\"'")))
                continue
            lines.append(line)
    return lines


def read_subckts(path):
    subckts = {}
    current = None
    for line in read_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = {"ports": words[2:], "instances": []}
            subckts[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is not None:
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            current["instances"].append({"name": words[0], "nodes": plain[:-1],
                                         "ref": plain[-1], "params": params})
    return subckts


def stack_of(subckt):
    """Segments of a series stack of equal MOS, or None."""
    chain = subckt["instances"]
    if len(chain) < 2 or any(i["ref"] not in MOS for i in chain):
        return None
    models = {(i["ref"], i["params"].get("w"), i["params"].get("l"), i["nodes"][1],
               i["nodes"][3], i["params"].get("m", "1")) for i in chain}
    if len(models) != 1:
        return None
    for first, second in zip(chain, chain[1:]):
        if first["nodes"][2] != second["nodes"][0] or first["nodes"][2] in subckt["ports"]:
            return None
    return chain


MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def flatten(subckts, name, prefix, netmap, devices):
    def net(node):
        return netmap.get(node, prefix + node)

    for inst in subckts[name]["instances"]:
        path = prefix + inst["name"]
        ref = inst["ref"]
        nodes = [net(node) for node in inst["nodes"]]
        params = inst["params"]
        if ref in MOS:
            devices[path] = {"kind": MOS[ref], "w": number(params["w"]) * 1e6,
                             "l": number(params["l"]) * 1e6, "m": int(params.get("m", "1")),
                             "d": nodes[0], "g": nodes[1], "s": nodes[2], "b": nodes[3]}
            fingers = int(params.get("ng", "1"))
            devices[path]["split"] = max(fingers, math.ceil(devices[path]["w"] / MAX_WIDTH - 1e-9))
            if devices[path]["w"] / devices[path]["split"] > MAX_WIDTH + 1e-9 or fingers > 1 and devices[path]["split"] != fingers:
                fail("%s can't be drawn as %d fingers" % (path, fingers))
        elif ref == "cap_cmim":
            devices[path] = {"kind": "cmim", "w": number(params["w"]) * 1e6,
                             "l": number(params["l"]) * 1e6, "top": nodes[0], "bottom": nodes[1]}
        elif ref in subckts:
            inner = subckts[ref]
            mapping = dict(zip(inner["ports"], nodes))
            chain = stack_of(inner)
            if chain is None:
                flatten(subckts, ref, path + "/", mapping, devices)
                continue
            first = chain[0]
            inside = [mapping.get(i["nodes"][2], path + "/" + i["nodes"][2]) for i in chain[:-1]]
            devices[path] = {"kind": MOS[first["ref"]], "stack": len(chain),
                             "w": number(first["params"]["w"]) * 1e6,
                             "l": number(first["params"]["l"]) * 1e6, "m": 1,
                             "d": mapping[first["nodes"][0]], "g": mapping[first["nodes"][1]],
                             "s": mapping[chain[-1]["nodes"][2]], "b": mapping[first["nodes"][3]],
                             "inside": inside, "split": 1}
        else:
            fail("%s (%s) can't be drawn" % (path, ref))


# Strips: one PCell with its finger nets

def chain_of(devices, entry):
    """Segments (path, left net, gate, right net) and finger size of one mix letter."""
    if "+" in entry:
        first, *others = entry.split("+")
        prefix = first.rpartition("/")[0] + "/"
        paths = [first] + [prefix + name for name in others]
        for path in paths:
            if path not in devices or "stack" in devices[path] or devices[path]["m"] * devices[path]["split"] != 1:
                fail("%s in the chain %s is not a single finger" % (path, entry))
        chain = [devices[path] for path in paths]
        if len({(device["w"], device["l"], device["kind"]) for device in chain}) != 1:
            fail("the chain %s has unequal segments" % entry)
        for left, right in zip(chain, chain[1:]):
            if left["s"] != right["d"]:
                fail("the chain %s is not in series" % entry)
        return [(path, device["d"], device["g"], device["s"]) for path, device in zip(paths, chain)], chain[0]
    if entry not in devices:
        fail("%s is placed but is not in the netlist" % entry)
    device = devices[entry]
    if "stack" in device:
        stripes = [device["d"]] + device["inside"] + [device["s"]]
        return [(entry, left, device["g"], right) for left, right in zip(stripes, stripes[1:])], device
    return [(entry, device["d"], device["g"], device["s"])], device


def mixed_strip(devices, entry, kind):
    letters = sorted(set(entry["pattern"]))
    if len(letters) != len(entry["mix"]):
        fail("mix %s has pattern %s" % (entry["mix"], entry["pattern"]))
    units = []
    size = set()
    for letter in entry["pattern"]:
        path = entry["mix"][letters.index(letter)]
        segments, device = chain_of(devices, path)
        share = entry["pattern"].count(letter)
        width = device["w"] * device["m"] / share if len(segments) == 1 else device["w"]
        if len(segments) > 1 and share != 1:
            fail("the chain %s can only be placed once in a mix" % path)
        if device["kind"] != kind:
            fail("%s is %s in a %s row" % (path, device["kind"], kind))
        size.add((round(width, 4), device["l"]))
        units.append([(segment[0], segment[1], segment[2], segment[3], width) for segment in segments])
    if len(size) != 1:
        fail("mix %s has fingers of unequal size" % entry["mix"])

    # turn each unit so that neighbours share their stripe
    def turned(unit):
        return [(path, right, gate, left, width) for path, left, gate, right, width in reversed(unit)]

    for start in (units[0], turned(units[0])):
        placed = list(start)
        for unit in units[1:]:
            for candidate in (unit, turned(unit)):
                if candidate[0][1] == placed[-1][3]:
                    placed += candidate
                    break
            else:
                break
        else:
            break
    else:
        fail("mix %s can't share its diffusion" % entry["mix"])
    width, length = size.pop()
    return {"path": "+".join(entry["mix"]), "kind": kind, "w": width, "l": length, "fingers": len(placed),
            "stripes": [placed[0][1]] + [segment[3] for segment in placed],
            "gates": [segment[2] for segment in placed], "bulk": common_body(devices, placed),
            "owners": placed}


def common_body(devices, placed):
    bulks = {devices[segment[0]]["b"] for segment in placed}
    if len(bulks) != 1:
        fail("mixed devices %s have their bodies on %s" % (sorted({s[0] for s in placed}), sorted(bulks)))
    return bulks.pop()


def strips_of_rows(devices):
    used = {path: 0.0 for path in devices}
    rows = []
    for kind, entries in ROWS:
        strips = []
        for entry in entries:
            if isinstance(entry, dict):
                strip = mixed_strip(devices, entry, kind)
                for path, _, _, _, width in strip["owners"]:
                    used[path] += width
                strips.append(strip)
                continue
            if entry.startswith("space:"):
                strips.append({"path": "space", "kind": kind, "w": 0.0, "l": 0.0, "fingers": 0,
                               "stripes": [], "gates": [], "space": float(entry.partition(":")[2])})
                continue
            if entry == "tap":
                tie = "VSS" if kind == "nmos" else "VDD"
                strips.append({"path": "tap", "kind": "ptap1" if kind == "nmos" else "ntap1",
                               "w": 1.0, "l": 1.0, "fingers": 0, "stripes": [tie], "gates": [],
                               "bulk": tie})
                continue
            dummy = entry.startswith("dummy ")
            flip = entry.endswith("!")
            path, _, fingers = entry.replace("dummy ", "").rstrip("!").partition(":")
            if path not in devices:
                fail("%s is placed but is not in the netlist" % path)
            device = devices[path]
            if device["kind"] != kind:
                fail("%s is %s in a %s row" % (path, device["kind"], kind))
            if "stack" in device:
                count = device["stack"]
                stripes = [device["d"]] + device["inside"] + [device["s"]]
            else:
                count = int(fingers or device["m"] * device["split"])
                stripes = [device["d"] if index % 2 == 0 else device["s"] for index in range(count + 1)]
            gates = [device["g"]] * count
            if dummy:
                tie = "VSS" if kind == "nmos" else "VDD"
                stripes = [tie] * len(stripes)
                gates = [tie] * count
            else:
                used[path] += count * device["w"] / device["split"]
            if flip:
                stripes.reverse()
            strips.append({"path": path, "kind": kind, "w": device["w"] / device["split"], "l": device["l"],
                           "fingers": count, "stripes": stripes, "gates": gates,
                           "bulk": "VSS" if dummy and kind == "nmos" else device["b"]})
        rows.append({"kind": kind, "strips": strips})
    for path, device in devices.items():
        if device["kind"] == "cmim":
            continue
        if device["kind"] == "nmos" and device["b"] != "VSS" or device["kind"] == "pmos" and device["b"] != "VDD":
            fail("%s has its body on %s" % (path, device["b"]))
        wanted = device["w"] * device["m"] * device.get("stack", 1)
        if abs(used[path] - wanted) > 1e-6:
            fail("%s has %.3f of its %.3f um of gate width placed" % (path, used[path], wanted))
    return rows


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.library_cells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABEL_LAYERS[layer])
        self.top.shapes(index).insert(pya.DText(text, snap(x), snap(y)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.library_cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                fail("the kit has no PCell " + name)
            self.library_cells[key] = cell
        return self.library_cells[key]

    def place(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))

    def shapes_of(self, cell, layer):
        found = set()
        iterator = cell.begin_shapes_rec(self.layers[layer])
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                box = shape.dbbox().transformed(iterator.dtrans())
                found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
            iterator.next()
        return sorted(found)

    def via(self, name, x, y, below, above, size, below_enclosure, above_enclosure):
        half = size / 2
        self.box(name, x - half, y - half, x + half, y + half)
        for layer, (ex, ey) in ((below, below_enclosure), (above, above_enclosure)):
            self.box(layer, x - half - ex, y - half - ey, x + half + ex, y + half + ey)


def spread(nets, quiet_first=False):
    """Sorted slots, with two empty slots on each side of a quiet net."""
    quiet = []
    for net in QUIET:
        if net in nets:
            quiet += [None, None, net]
    if not quiet:
        return sorted(nets)
    normal = sorted(net for net in nets if net not in QUIET)
    if quiet_first:
        return quiet[2:] + [None, None] + normal
    return normal + quiet + [None, None]


def strip_geometry(drawing, strip):
    if strip["path"] == "tap":
        params = {"w": "1u", "l": "1u"}
    else:
        params = {"w": "%.3fu" % (strip["w"] * strip["fingers"]), "l": "%.3fu" % strip["l"],
                  "ng": strip["fingers"]}
    cell = drawing.pcell(strip["kind"], params)
    active = drawing.shapes_of(cell, "Activ")
    left = min(box[0] for box in active)
    right = max(box[2] for box in active)
    bottom = min(box[1] for box in active)
    metal = drawing.shapes_of(cell, "Metal1")
    poly = drawing.shapes_of(cell, "GatPoly")
    if strip["path"] == "tap":
        metal = [(min(box[0] for box in metal), min(box[1] for box in metal),
                  max(box[2] for box in metal), max(box[3] for box in metal))]
    if len(metal) != strip["fingers"] + 1 or len(poly) != strip["fingers"]:
        fail("PCell of %s drew %d stripes and %d gates" % (strip["path"], len(metal), len(poly)))
    return cell, left, right, bottom, metal, poly


# Substrate ties

def strip_ties(rows, channels, band_nets, routed):
    """Places (x, y, band y) of ties on NMOS strips that lie far from a VSS band and from row taps.

    A tie sits 0.45 um above its strip's Activ (pSD 0.42 um above it, 0.3 um
    being the space from pSD to an NFET gate) and rises in Metal1 to the VSS
    band above, between the stripes' risers.
    """
    ties = []
    for index, row in enumerate(rows):
        if row["kind"] != "nmos":
            continue
        above = channels[index + 1]["band"] - row["y"] if band_nets[index + 1] == "VSS" else math.inf
        below = row["y"] - channels[index]["band"] - BAND_HEIGHT if band_nets[index] == "VSS" else math.inf
        reach = [(strip["x"] + strip["left"] - TIE_REACH, strip["x"] + strip["right"] + TIE_REACH)
                 for strip in row["strips"] if strip["path"] == "tap"]
        for strip in row["strips"]:
            if strip["path"] in ("tap", "space") or min(above, below + strip["w"]) <= TIE_REACH:
                continue
            if band_nets[index + 1] != "VSS":
                fail("%s lies far from a VSS band and has none above for its ties" % strip["path"])
            left = strip["x"] + strip["left"]
            right = strip["x"] + strip["right"]
            risers = sorted(point["x"] for point in routed
                            if point["strip"] is strip and point["type"] == "stripe")
            free = [(left + TIE_CLEAR, right - TIE_CLEAR)]
            for riser in risers:
                free = [piece for low, high in free
                        for piece in ((low, min(high, riser - TIE_CLEAR)), (max(low, riser + TIE_CLEAR), high))
                        if piece[1] > piece[0]]
            # walk along the strip and tie the first point that no tie reaches yet
            point = left
            while point < right:
                covered = [high for low, high in reach if low <= point < high]
                if covered:
                    point = max(covered)
                    continue
                places = [snap(min(high, point + TIE_REACH)) for low, high in free if low <= point + TIE_REACH]
                x = max(places, default=-math.inf)
                if x < point - TIE_REACH + 1.0:
                    fail("no room for a substrate tie on %s near x %.1f" % (strip["path"], point))
                reach.append((x - TIE_REACH, x + TIE_REACH))
                ties.append((x, snap(row["y"] + strip["w"] + 0.45), channels[index + 1]["band"] + BAND_HEIGHT / 2))
                point = x + TIE_REACH
    return ties


# Routing plan

def local_jumpers(pieces, spans, channels, region, cap_spans, cap_y):
    """Metal3 jumpers (x, low y, high y) for nets whose tracks can meet short of the trunks."""
    jumpers = {}
    for net, keys in sorted(pieces.items()):
        if len(keys) < 2 or net in QUIET or any(key != "caps" and key[0] == "band" for key in keys):
            continue
        tracks = [(cap_spans[net], cap_y[net]) if key == "caps" else
                  (spans[(key[0], key[1], net)], channels[key[0]][key[1]][net]) for key in keys]

        # pick the x that needs the least added track, if that beats the trunk
        def added(x):
            return sum(max(0.0, low - x, x - high) for (low, high), _ in tracks)

        ends = sorted(end for span, _ in tracks for end in span)
        best = min(ends, key=added)
        if added(best) > sum(region + 2.4 - high for (_, high), _ in tracks):
            continue
        bottom = min(y for _, y in tracks)
        top = max(y for _, y in tracks)

        # step aside from the jumpers already placed
        for step in range(400):
            x = snap(best + JUMPER_PITCH * ((step + 1) // 2) * (1 if step % 2 else -1))
            if 0.5 < x < region and all(abs(x - other) >= JUMPER_PITCH or top + 0.6 < low or bottom - 0.6 > high
                                       for other, low, high in jumpers.values()):
                jumpers[net] = (x, bottom, top)
                break
    return jumpers


def build(drawing, devices):
    rows = strips_of_rows(devices)
    caps = [dict(devices[path], path=path) for path in CAPS]
    for path, device in devices.items():
        if device["kind"] == "cmim" and path not in CAPS:
            fail("capacitor %s is not placed" % path)

    # measure strips and rows
    for row in rows:
        width = 0.0
        for strip in row["strips"]:
            if strip["path"] == "space":
                strip.update(cell=None, left=0.0, right=strip["space"], bottom=0.0, metal=[], poly=[])
                width += strip["space"]
                continue
            cell, left, right, bottom, metal, poly = strip_geometry(drawing, strip)
            strip.update(cell=cell, left=left, right=right, bottom=bottom, metal=metal, poly=poly)
            width += right - left
        row["width"] = width + STRIP_GAP * (len(row["strips"]) - 1)
    region = max(row["width"] for row in rows)
    for cap, after in zip(caps, caps[1:] + [None]):
        quiet = [bool({item["top"], item["bottom"]} & set(QUIET)) for item in (cap, after) if item]
        cap["gap"] = QUIET_GAP if len(set(quiet)) > 1 else CAP_GAP
        # join equal neighbours: shared Metal5 plate, TopMetal1 bridge, one feed
        cap["joined"] = bool(after) and all(cap[key] == after[key] for key in ("top", "bottom", "l"))
        if cap["joined"]:
            cap["gap"] = JOIN_GAP - 1.2
    cap_width = sum(cap["w"] + 1.2 + cap["gap"] for cap in caps)
    region = max(region, cap_width)

    # place strips, right-aligned so that short rows sit near the trunks
    for row in rows:
        x = region - row["width"]
        for strip in row["strips"]:
            strip["x"] = x - strip["left"]
            x += strip["right"] - strip["left"] + STRIP_GAP

    # access points: stripes rise into the channel above, gates drop into the one below
    band_nets = ["VSS"] + ["VSS" if row["kind"] == "nmos" else "VDD" for row in rows]
    access = []
    for index, row in enumerate(rows):
        for strip in row["strips"]:
            for net, box in zip(strip["stripes"], strip["metal"]):
                access.append({"net": net, "channel": index + 1, "half": "lower", "row": index,
                               "x": strip["x"] + (box[0] + box[2]) / 2, "box": box, "strip": strip,
                               "type": "stripe"})
            for net, box in zip(strip["gates"], strip["poly"]):
                access.append({"net": net, "channel": index, "half": "upper", "row": index,
                               "x": strip["x"] + (box[0] + box[2]) / 2, "box": box, "strip": strip,
                               "type": "gate"})
    counts = {}
    for point in access:
        counts[point["net"]] = counts.get(point["net"], 0) + 1
    for cap in caps:
        for net in (cap["top"], cap["bottom"]):
            counts[net] = counts.get(net, 0) + 1
    labelled = set(PORTS + PROBED)
    for net in labelled:
        if net not in counts:
            fail("net %s to be labelled is not in the netlist" % net)
    routed = [point for point in access if counts[point["net"]] > 1 or point["net"] in labelled]
    for point in access:
        point["routed"] = point in routed

    # tracks in each half channel
    tracks = {}
    for point in routed:
        if point["net"] == band_nets[point["channel"]]:
            continue
        tracks.setdefault((point["channel"], point["half"]), [])
        if point["net"] not in tracks[(point["channel"], point["half"])]:
            tracks[(point["channel"], point["half"])].append(point["net"])
    for key, nets in tracks.items():
        tracks[key] = spread(nets, quiet_first=key[1] == "lower")

    # vertical plan
    channel_y = []
    y = 0.0
    for index in range(len(rows) + 1):
        lower = tracks.get((index, "lower"), [])
        upper = tracks.get((index, "upper"), [])
        base = y
        if index > 0:
            base = rows[index - 1]["y"] + max(max(s["w"], 0.3) for s in rows[index - 1]["strips"]) + 0.2
        lower_y = [base + 0.8 + TRACK_PITCH * k for k in range(len(lower))]
        band = base + 0.8 + TRACK_PITCH * len(lower)
        upper_y = [band + BAND_HEIGHT + 0.8 + TRACK_PITCH * k for k in range(len(upper))]
        top = max([band + BAND_HEIGHT + 0.8] + [value + 0.3 for value in upper_y])
        channel_y.append({"lower": dict(zip(lower, lower_y)), "upper": dict(zip(upper, upper_y)),
                          "band": band, "top": top})
        channel_y[-1]["lower"].pop(None, None)
        channel_y[-1]["upper"].pop(None, None)
        if index < len(rows):
            rows[index]["y"] = top + 1.1
    cap_base = channel_y[-1]["top"] + 1.0
    for index, row in enumerate(rows):
        print("layout: row %d, %s, %d strips, %.1f um wide at y %.1f, %d and %d tracks above" % (
            index, row["kind"], len(row["strips"]), row["width"], row["y"],
            len(tracks.get((index + 1, "lower"), [])), len(tracks.get((index + 1, "upper"), []))))
    return rows, caps, region, band_nets, channel_y, routed, counts, cap_base


def draw(drawing, devices):
    rows, caps, region, band_nets, channels, routed, counts, cap_base = build(drawing, devices)
    left_edge = -1.0
    right_edge = region + 1.0

    # devices
    for row in rows:
        for strip in row["strips"]:
            if strip["cell"] is not None:
                drawing.place(strip["cell"], strip["x"], row["y"] - strip["bottom"])
            strip["y"] = row["y"] - strip["bottom"]

    # bands of substrate and well ties
    for index, channel in enumerate(channels):
        band = channel["band"]
        length = right_edge - left_edge
        tap = "ptap1" if band_nets[index] == "VSS" else "ntap1"
        cell = drawing.pcell(tap, {"w": "%.3fu" % length, "l": "%.3fu" % BAND_HEIGHT})
        drawing.place(cell, left_edge, band)

    # substrate ties on top of long NMOS strips far from a VSS band
    ties = strip_ties(rows, channels, band_nets, routed)
    print("layout: %d substrate ties on strips far from a VSS band" % len(ties))
    for x, y, target in ties:
        cell = drawing.pcell("ptap1", {"w": "0.6u", "l": "0.6u"})
        drawing.place(cell, x - 0.3, y)
        drawing.box("Metal1", x - 0.13, y + 0.17, x + 0.13, target + 0.3)

    # wells over PMOS rows and their bands
    for index, row in enumerate(rows):
        if row["kind"] != "pmos":
            continue
        band = channels[index + 1]["band"]
        bottom = row["y"] - 1.2
        if band_nets[index] == "VDD":
            bottom = channels[index]["band"] - 0.4
        drawing.box("NWell", left_edge - 0.5, bottom, right_edge + 0.5, band + BAND_HEIGHT + 0.4)
        for strip in row["strips"]:
            if strip["path"] in ("tap", "space"):
                continue
            drawing.box("pSD", strip["x"] + strip["left"] - 0.18, row["y"] - 0.9,
                        strip["x"] + strip["right"] + 0.18, row["y"] + strip["w"] + 0.3)

    # pad out short inner stripes of a stack to the Metal1 minimum area
    for row in rows:
        for strip in row["strips"]:
            for box in strip["metal"]:
                width = box[2] - box[0]
                if width * (box[3] - box[1]) < 0.1:
                    drawing.box("Metal1", strip["x"] + box[0], strip["y"] + box[1],
                                strip["x"] + box[2], strip["y"] + box[1] + 0.11 / width)

    # trunks: one vertical Metal3 line for each net with more than one track
    pieces = {}
    for point in routed:
        key = ("band", point["channel"]) if point["net"] == band_nets[point["channel"]] else (point["channel"], point["half"])
        pieces.setdefault(point["net"], set()).add(key)
    for index, net in enumerate(band_nets):
        pieces.setdefault(net, set()).add(("band", index))
    cap_nets = []
    for cap in caps:
        for net in (cap["top"], cap["bottom"]):
            if net not in cap_nets:
                cap_nets.append(net)
            pieces.setdefault(net, set()).add("caps")

    # spans of the tracks
    spans = {}
    for point in routed:
        if point["net"] != band_nets[point["channel"]]:
            key = (point["channel"], point["half"], point["net"])
            low, high = spans.get(key, (point["x"], point["x"]))
            spans[key] = (min(low, point["x"]), max(high, point["x"]))

    # capacitor feeds and their Metal4 tracks
    cap_slots = spread(cap_nets)
    m4_y = {net: cap_base + M4_PITCH * index for index, net in enumerate(cap_slots) if net}
    mim_bottom = cap_base + M4_PITCH * len(cap_slots) + 4.0
    m4_span = {}
    x = 0.6
    for cap in caps:
        cap["x"] = x
        x += cap["w"] + cap["gap"] + 1.2
        if cap["joined"]:
            continue
        cap["columns"] = ((cap["top"], cap["x"] + cap["w"] - 2.5), (cap["bottom"], cap["x"] + cap["w"] - 6.5))
        for net, column in cap["columns"]:
            low, high = m4_span.get(net, (column, column))
            m4_span[net] = (min(low, column), max(high, column))

    jumpers = local_jumpers(pieces, spans, channels, region, m4_span, m4_y)
    print("layout: %d nets joined across channels in place, %d on trunks" % (
        len(jumpers), sum(1 for net, keys in pieces.items() if len(keys) > 1 and net not in jumpers)))
    trunk_nets = [None] + spread([net for net, keys in pieces.items() if len(keys) > 1 and net not in jumpers],
                                 quiet_first=True)
    trunk_x = {net: region + 2.4 + TRUNK_PITCH * index for index, net in enumerate(trunk_nets)}
    trunk_x.pop(None)
    trunk_span = {}

    def reach(net, y):
        low, high = trunk_span.get(net, (y, y))
        trunk_span[net] = (min(low, y), max(high, y))

    # tracks in the channels
    for point in routed:
        net = point["net"]
        channel = channels[point["channel"]]
        if net == band_nets[point["channel"]]:
            target = channel["band"] + BAND_HEIGHT / 2
        else:
            target = channel[point["half"]][net]
        strip = point["strip"]
        x = point["x"]
        if point["type"] == "stripe":
            top = strip["y"] + point["box"][3]
            drawing.box("Metal1", x - 0.105, top - 0.1, x + 0.105, target + 0.145)
        else:
            row_y = rows[point["row"]]["y"]
            poly_bottom = strip["y"] + point["box"][1]
            width = point["box"][2] - point["box"][0]
            if width < 0.3:
                drawing.box("GatPoly", x - width / 2, row_y - 0.34, x + width / 2, poly_bottom + 0.01)
                drawing.box("GatPoly", x - 0.15, row_y - 0.63, x + 0.15, row_y - 0.33)
            else:
                drawing.box("GatPoly", strip["x"] + point["box"][0], row_y - 0.63,
                            strip["x"] + point["box"][2], poly_bottom + 0.01)
            drawing.box("Cont", x - 0.08, row_y - 0.56, x + 0.08, row_y - 0.40)
            drawing.box("Metal1", x - 0.13, target - 0.145, x + 0.13, row_y - 0.35)
        if net != band_nets[point["channel"]]:
            drawing.via("Via1", x, target, "Metal1", "Metal2", 0.19, (0.01, 0.05), (0.05, 0.005))

    track_y = {}
    for (index, half, net), (low, high) in spans.items():
        y = channels[index][half][net]
        if net in trunk_x:
            high = max(high, trunk_x[net])
            low = min(low, trunk_x[net])
            drawing.via("Via2", trunk_x[net], y, "Metal2", "Metal3", 0.19, (0.05, 0.005), (0.005, 0.05))
            reach(net, y)
        if net in jumpers:
            high = max(high, jumpers[net][0])
            low = min(low, jumpers[net][0])
            drawing.via("Via2", jumpers[net][0], y, "Metal2", "Metal3", 0.19, (0.05, 0.005), (0.005, 0.05))
        if high - low < 0.8:
            high = low + 0.8
        drawing.box("Metal2", low - 0.15, y - 0.1, high + 0.15, y + 0.1)
        track_y.setdefault(net, (low, y))
        if net in QUIET:
            print("layout: %s track in channel %d %s, x %.1f to %.1f" % (net, index, half, low, high))

    # band feeds into the supply trunks
    for index, net in enumerate(band_nets):
        y = channels[index]["band"] + BAND_HEIGHT / 2
        if net in trunk_x:
            start = right_edge - 0.6
            drawing.via("Via1", start, y, "Metal1", "Metal2", 0.19, (0.05, 0.05), (0.05, 0.05))
            drawing.box("Metal2", start - 0.15, y - 0.1, trunk_x[net] + 0.15, y + 0.1)
            drawing.via("Via2", trunk_x[net], y, "Metal2", "Metal3", 0.19, (0.05, 0.005), (0.005, 0.05))
            reach(net, y)

    # capacitors above the rows, with a Metal4 track for each of their nets
    for cap in caps:
        x = cap["x"]
        cell = drawing.pcell("cmim", {"w": "%.3fu" % cap["w"], "l": "%.3fu" % cap["l"]})
        drawing.place(cell, x, mim_bottom)
        if cap["joined"]:
            drawing.box("TopMetal1", x + cap["w"] - 0.55, mim_bottom + 0.55,
                        x + cap["w"] + JOIN_GAP + 0.55, mim_bottom + cap["l"] - 0.55)
            continue
        top_x = cap["columns"][0][1]
        # top plate: TopMetal1 tab down past the Metal5 plate, TopVia1, then Metal5
        drawing.box("TopMetal1", top_x - 0.82, mim_bottom - 2.63, top_x + 0.82, mim_bottom + 2.0)
        drawing.box("TopVia1", top_x - 0.21, mim_bottom - 2.21, top_x + 0.21, mim_bottom - 1.79)
        drawing.box("Metal5", top_x - 0.31, mim_bottom - 2.31, top_x + 0.31, mim_bottom - 1.69)
        for (net, column), upper in zip(cap["columns"], (mim_bottom - 1.9, mim_bottom - 0.3)):
            y = m4_y[net]
            drawing.box("Metal5", column - 0.2, y - 0.15, column + 0.2, upper)
            drawing.via("Via4", column, y, "Metal4", "Metal5", 0.19, (0.055, 0.055), (0.05, 0.05))
    for net, (low, high) in m4_span.items():
        y = m4_y[net]
        if net in trunk_x:
            high = max(high, trunk_x[net])
            drawing.via("Via3", trunk_x[net], y, "Metal3", "Metal4", 0.19, (0.005, 0.05), (0.055, 0.055))
            reach(net, y)
        if net in jumpers:
            low = min(low, jumpers[net][0])
            high = max(high, jumpers[net][0])
            drawing.via("Via3", jumpers[net][0], y, "Metal3", "Metal4", 0.19, (0.005, 0.05), (0.055, 0.055))
        if high - low < 0.8:
            high = low + 0.8
        drawing.box("Metal4", low - 0.15, y - 0.15, high + 0.15, y + 0.15)

    for net in QUIET:
        if net in trunk_span:
            print("layout: %s trunk at x %.1f, y %.1f to %.1f" % ((net, trunk_x[net]) + trunk_span[net]))
    for net, (low, high) in trunk_span.items():
        drawing.box("Metal3", trunk_x[net] - 0.1, low - 0.15, trunk_x[net] + 0.1, high + 0.15)
    for net, (x, low, high) in jumpers.items():
        drawing.box("Metal3", x - 0.1, low - 0.15, x + 0.1, high + 0.15)

    # labels for ports and probed nets
    for net in PORTS + PROBED:
        if net in trunk_span:
            low, high = trunk_span[net]
            drawing.label("Metal3", net, trunk_x[net], (low + high) / 2)
        elif net in track_y:
            x, y = track_y[net]
            drawing.label("Metal2", net, x, y)
        elif net in m4_span:
            drawing.label("Metal4", net, m4_span[net][0], m4_y[net])
        else:
            fail("net %s has no metal for its label" % net)


def main():
    print("layout: reading " + os.path.relpath(NETLIST, ROOT))
    subckts = read_subckts(NETLIST)
    top = subckts[TOP]
    devices = {}
    flatten(subckts, TOP, "", {port: port for port in top["ports"]}, devices)
    if top["ports"] != PORTS:
        fail("ports of %s are %s" % (TOP, " ".join(top["ports"])))
    print("layout: %d devices and stacks" % len(devices))
    drawing = Drawing()
    draw(drawing, devices)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    print("layout: wrote " + os.path.relpath(OUTPUT, ROOT))


main()
