# QFG buffer layout

import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")
UNIT_DIR = os.path.join(OUT, "units")
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A", "libs.tech", "magic", "sky130A.magicrc")

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "tap": (65, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Magic's device generators draw every unit. The keys name the cells in the
# GDS and the values are gencell arguments.
UNITS = {
    "nfet_8x2": "nfet_01v8_lvt w 8 l 2 guard 1",
    # Gates on Y get a contact on one side only, to keep Y small.
    "nfet_2x0p5": "nfet_01v8_lvt w 2 l 0.5 botc 0 guard 1",
    "pfet_2x2": "pfet_01v8_lvt w 2 l 2 guard 1",
    "pfet_3p3x0p5": "pfet_01v8_lvt w 3.3 l 0.5 guard 1",
    "pfet_rlarge": "pfet_01v8 w 0.42 l 0.15 guard 1",
    "nfet_hold": "nfet_01v8 w 0.42 l 0.15 guard 1",
    "nfet_0p42x1": "nfet_01v8 w 0.42 l 1 guard 1",
    "nfet_2x2": "nfet_01v8 w 2 l 2 guard 1",
    "pfet_0p42x1": "pfet_01v8_lvt w 0.42 l 1 guard 1",
    "pfet_2x16": "pfet_01v8_lvt w 2 l 16 guard 1",
    "nfet_0p42x20": "nfet_01v8_lvt w 0.42 l 20 guard 1",
    "nfet_0p84x20": "nfet_01v8_lvt w 0.84 l 20 guard 1",
    "pfet_1x20": "pfet_01v8_lvt w 1 l 20 guard 1",
    "pfet_4x16": "pfet_01v8_lvt w 4 l 16 topc 0 guard 1",
    "pfet_10p5x8": "pfet_01v8_lvt w 10.5 l 8 guard 1",
    # The generator's lmin of 1.65 um is lowered to draw the one-um link.
    "res_link": "res_generic_po w 0.5 l 1 lmin 1 guard 1",
    "res_zero": "res_high_po_0p35 l 10 guard 1",
    # Cbat and CC are 31.5 um squares, over the generator's 30 um side limit,
    # so each is drawn as two units of nearly the same total area.
    "mim_half": "cap_mim_m3_1 w 22.275 l 22.275",
    "mim_detector": "cap_mim_m3_1 w 22 l 22",
}
# isolated p-well for both Y switches, drawn by Magic's deep n-well tool
WELLS = {"dnwell_hold": (6.73, 5.56)}

TRACK = 0.32
GRID = 0.005

# x of the met2 riser that carries ib_amp to the tail lift capacitors,
# 1 um right of the detector's quiet riser
LIFT_X = 55.7

# An n-well must stay 4.5 um from the deep n-well of the Y switches, whose
# top edge is at y = 53.54, so the detector's inverters start above it.
WELL_KEEPOUT = 4.5


def snap(value):
    return round(value / GRID) * GRID


# generate the unit devices
def generate_units():
    os.makedirs(UNIT_DIR, exist_ok=True)
    lines = [
        "proc unit {name device args} {",
        "    load $name",
        "    box 0um 0um 0um 0um",
        "    eval magic::gencell sky130::sky130_fd_pr__$device x1 $args",
        "    select top cell",
        f"    gds write {UNIT_DIR}/$name.gds",
        "}",
        "proc well {name width height} {",
        "    load $name",
        "    box 0um 0um ${width}um ${height}um",
        "    sky130::deep_nwell_draw",
        "    select top cell",
        f"    gds write {UNIT_DIR}/$name.gds",
        "}",
    ]
    lines += [f"unit {name} {args}" for name, args in UNITS.items()]
    lines += [f"well {name} {width} {height}" for name, (width, height) in WELLS.items()]
    lines.append("quit -noprompt")
    script = "\n".join(lines) + "\n"
    path = os.path.join(UNIT_DIR, "units.tcl")
    names = list(UNITS) + list(WELLS)
    built = all(os.path.exists(os.path.join(UNIT_DIR, name + ".gds")) for name in names)
    if built and os.path.exists(path) and open(path).read() == script:
        return
    with open(path, "w") as handle:
        handle.write(script)
    print("qfg_buffer: generating unit devices with Magic")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, path],
                            capture_output=True, text=True, cwd=UNIT_DIR)
    missing = [name for name in names if not os.path.exists(os.path.join(UNIT_DIR, name + ".gds"))]
    if result.returncode or missing:
        sys.stderr.write(result.stdout + result.stderr)
        sys.exit(f"qfg_buffer: Magic did not write {', '.join(missing) or 'its units'}")


class Unit:
    def __init__(self, layout, name):
        source = db.Layout()
        source.read(os.path.join(UNIT_DIR, name + ".gds"))
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(source.top_cell())
        self.cell.flatten(True)
        self.layer = {key: layout.layer(*value) for key, value in LAYERS.items()}
        if name.startswith("mim"):
            self.crop_mim()
        tap = self.cell.dbbox_per_layer(self.layer["tap"])
        deep = self.cell.dbbox_per_layer(self.layer["dnwell"])
        if not deep.empty():
            anchor = deep
        elif not tap.empty():
            # units abut on the centre lines of their guard rings
            anchor = tap.enlarged(-0.085, -0.085)
        else:
            anchor = self.cell.dbbox()
        self.origin = anchor.p1
        self.size = (anchor.width(), anchor.height())
        shift = db.DVector(anchor.left, anchor.bottom)
        strips = [shape.dbox.moved(-shift) for shape in self.cell.shapes(self.layer["met1"]).each()]
        vertical = sorted((box for box in strips if box.height() > box.width()),
                          key=lambda box: box.left)
        horizontal = sorted((box for box in strips if box.height() <= box.width()),
                            key=lambda box: box.bottom)
        if len(vertical) == 2 and horizontal:
            self.terminals = {"left": vertical[0], "right": vertical[1]}
            for pad in horizontal:
                side = "bottom" if pad.center().y < vertical[0].center().y else "top"
                self.terminals[side] = pad
        elif len(vertical) == 2:
            low, high = sorted(vertical, key=lambda box: box.bottom)
            self.terminals = {"bottom": low, "top": high}
        else:
            self.terminals = {}

    # keep the top plate and its contacts, and trim the bottom plate to the cap
    def crop_mim(self):
        cap = self.cell.dbbox_per_layer(self.layer["capm"])
        for key in ("met4", "via3"):
            shapes = self.cell.shapes(self.layer[key])
            outside = [shape for shape in shapes.each() if not shape.dbbox().inside(cap)]
            for shape in outside:
                shapes.erase(shape)
        self.cell.shapes(self.layer["met3"]).clear()
        self.cell.shapes(self.layer["met3"]).insert(cap.enlarged(0.2, 0.2))


class Block:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("qfg_buffer")
        self.layer = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.label_layer = {key: self.layout.layer(*value) for key, value in LABELS.items()}
        self.units = {}
        self.placed = {}
        self.metal1 = []
        self.metal2 = []
        self.vias = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layer[layer]).insert(box)
        return box

    def label(self, layer, net, x, y):
        self.top.shapes(self.label_layer[layer]).insert(db.DText(net, x, y))

    def unit(self, kind):
        if kind not in self.units:
            self.units[kind] = Unit(self.layout, kind)
        return self.units[kind]

    # place a unit with its anchor corner at (x, y)
    def place(self, kind, name, x, y, nets=None):
        nets = nets or {}
        unit = self.unit(kind)
        shift = db.DVector(x - unit.origin.x, y - unit.origin.y)
        self.top.insert(db.DCellInstArray(unit.cell.cell_index(), db.DCplxTrans(shift)))
        terminals = {side: box.moved(db.DVector(x, y)) for side, box in unit.terminals.items()}
        placed = {"x": x, "y": y, "w": unit.size[0], "h": unit.size[1], "terminals": terminals}
        self.placed[name] = placed
        for side, box in terminals.items():
            net = nets.get(side) or (nets.get("gate") if side in ("top", "bottom") else None)
            if net:
                self.metal1.append((net, box))
        return placed

    # place units in a row that share guard rings
    def row(self, kind, x, y, entries):
        width = self.unit(kind).size[0]
        for index, (name, nets) in enumerate(entries):
            self.place(kind, name, x + index * width, y, nets)
            if name.startswith("dummy"):
                self.tie_dummy(name)
        return x + len(entries) * width

    # tie a dummy's drain, source and gate to its ring in li
    def tie_dummy(self, name):
        self.strap(name, "left")
        self.strap(name, "right")
        placed = self.placed[name]
        pad = placed["terminals"]["bottom"]
        self.rect("li", pad.left, placed["y"] - 0.085, pad.right, pad.top - 0.03)

    # tie a strip to the guard ring beside it in li
    def strap(self, name, side):
        placed = self.placed[name]
        strip = placed["terminals"][side]
        if side == "left":
            self.rect("li", placed["x"] - 0.085, strip.bottom, strip.right, strip.top)
        else:
            self.rect("li", strip.left, strip.bottom, placed["x"] + placed["w"] + 0.085, strip.top)

    # join a diode-connected unit's gate pad to its drain strip
    def diode(self, name, side, pad="bottom"):
        terminals = self.placed[name]["terminals"]
        strip, gate = terminals[side], terminals[pad]
        if side == "left":
            x0, x1 = strip.left, max(strip.right, gate.left + 0.05)
        else:
            x0, x1 = min(strip.left, gate.right - 0.05), strip.right
        self.rect("met1", x0, gate.bottom, x1, gate.top)
        if pad == "bottom":
            self.rect("met1", strip.left, gate.bottom, strip.right, strip.bottom + 0.1)
        else:
            self.rect("met1", strip.left, strip.top - 0.1, strip.right, gate.top)

    # grow an unused small gate pad to the minimum met1 area
    def widen_pad(self, name, side):
        pad = self.placed[name]["terminals"][side]
        if side == "top":
            self.rect("met1", pad.left, pad.bottom, pad.right, pad.top + 0.1)
        else:
            self.rect("met1", pad.left, pad.bottom - 0.1, pad.right, pad.top)

    # tie a vertical guard-ring line to met1
    def ring_strap(self, net, x, y0, y1):
        box = self.rect("met1", x - 0.145, y0, x + 0.145, y1)
        yc = y0 + 0.3
        while yc + 0.3 <= y1:
            self.rect("mcon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
            yc += 0.5
        self.metal1.append((net, box))
        return box

    def track(self, net, y, x0, x1):
        box = self.rect("met2", x0, y - TRACK / 2, x1, y + TRACK / 2)
        self.metal2.append((net, box))
        return box

    def column(self, net, x, y0, y1):
        box = self.rect("met1", x - TRACK / 2, y0, x + TRACK / 2, y1)
        self.metal1.append((net, box))
        return box

    def jumper(self, net, x, y0, y1):
        box = self.rect("met2", x - TRACK / 2, y0, x + TRACK / 2, y1)
        self.metal2.append((net, box))
        return box

    def via1(self, x, y, along_x):
        x, y = snap(x), snap(y)
        if any(abs(x - vx) < 0.3 and abs(y - vy) < 0.3 for vx, vy in self.vias):
            return
        self.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        if along_x:
            self.rect("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        else:
            self.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.vias.append((x, y))

    # stack met2 to met4 through a met3 island, for a MIM top plate
    def island(self, x, y):
        x, y = snap(x), snap(y)
        self.rect("met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met4", x - 0.3, y - 0.25, x + 0.3, y + 0.25)

    # drop via1 wherever met2 crosses met1 of its own net
    def stitch(self):
        for net, upper in self.metal2:
            for other, lower in self.metal1:
                if other != net:
                    continue
                overlap = upper & lower
                if overlap.empty() or overlap.width() < 0.15 or overlap.height() < 0.15:
                    continue
                along_x = lower.width() > lower.height()
                long_side = max(overlap.width(), overlap.height())
                count = max(1, int(long_side / 2.0))
                for index in range(count):
                    offset = long_side * (index + 0.5) / count
                    if overlap.width() >= overlap.height():
                        self.via1(overlap.left + offset, overlap.center().y, along_x)
                    else:
                        self.via1(overlap.center().x, overlap.bottom + offset, along_x)

    # tie a met2 track to a MIM bottom plate in the gap between its units
    def plate_vias(self, box, gap):
        y = box.center().y
        for x in (gap - 0.3, gap + 0.3):
            if box.left < x - 0.3 and x + 0.3 < box.right:
                self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# place a MIM capacitor of two units whose plates are joined
def mim_pair(block, name, x, y):
    left = block.place("mim_half", name + "_0", x, y)
    right = block.place("mim_half", name + "_1", x + left["w"] + 1.2, y)
    block.rect("met3", x, y, right["x"] + right["w"], y + left["h"])
    block.rect("met4", x + left["w"] - 0.5, y + 2.0, right["x"] + 0.5, y + left["h"] - 2.0)
    return (x, y, right["x"] + right["w"], y + left["h"])


# x of a unit's gate pad centre, where a Y riser can land without crowding its strips
def gate_x(block, name):
    return block.placed[name]["terminals"]["top"].center().x


# draw the supply-move detector above the restoring circuit and beside the switches
def detector(block, anchors):
    # place the nfet loads of the comparator in two rows beside the restoring tiers
    # The quiet outputs sit at the right end, under the risers to the pfet array.
    left_x = 1.0
    lower = [("xdet_rise_mirror_0", "sense_mirror"), ("xdet_rise_mirror_1", "sense_mirror"),
             ("xdet_rise_mirror_2", "sense_mirror"), ("xdet_quiet_rise_0", "quiet"),
             ("xdet_quiet_rise_1", "quiet")]
    upper = [("xdet_fall_diode_0", "fall_sense"), ("xdet_fall_diode_1", "fall_sense"),
             ("xdet_fall_diode_2", "fall_sense"), ("xdet_quiet_fall_0", "quiet"),
             ("xdet_quiet_fall_1", "quiet")]
    row_h = block.unit("nfet_2x2").size[1]
    low_y = anchors["loads_y"]
    upper_y = low_y + row_h
    block.row("nfet_2x2", left_x, low_y, [
        (name, {"left": "vss", "right": drain, "gate": "sense_mirror"}) for name, drain in lower])
    block.row("nfet_2x2", left_x, upper_y, [
        (name, {"left": "vss", "right": drain, "gate": "fall_sense"}) for name, drain in upper])
    for name, drain in lower + upper:
        block.strap(name, "left")
        if drain != "quiet":
            block.diode(name, "right", "bottom" if name.startswith("xdet_rise") else "top")
    nfet = {name: block.placed[name]["terminals"] for name, _ in lower + upper}
    loads_top = upper_y + row_h
    block.ring_strap("vss", left_x, low_y + 0.3, loads_top - 0.3)

    # join the gates of each row
    # The upper row's gates meet in a met1 bar, so the risers can cross it in met2.
    first, last = nfet["xdet_rise_mirror_0"]["bottom"], nfet["xdet_quiet_rise_1"]["bottom"]
    block.track("sense_mirror", first.center().y, first.left, last.right)
    first, last = nfet["xdet_fall_diode_0"]["top"], nfet["xdet_quiet_fall_1"]["top"]
    bar = block.rect("met1", first.left, first.bottom, last.right, first.top)
    block.metal1.append(("fall_sense", bar))

    # join the quiet outputs of each row
    quiet_strip = nfet["xdet_quiet_rise_1"]["right"]
    quiet_x = quiet_strip.center().x
    for first, last in ((nfet["xdet_quiet_rise_0"]["right"], quiet_strip),
                        (nfet["xdet_quiet_fall_0"]["right"], nfet["xdet_quiet_fall_1"]["right"])):
        block.track("quiet", first.bottom + 1.2, first.left - 0.05, last.right + 0.05)

    # place the pfets in four rows of three in one n-well on vdd, above the loads
    # The inner ring lines carry sense_bias, sense and fall_bias as met1 columns.
    base = max(anchors["base"], loads_top + 1.6)
    array_x = 1.8
    unit_w, unit_h = block.unit("pfet_2x16").size
    rows = [
        [("xdet_quiet_ref_0", "vdd", "quiet", "sense_bias"), ("xdet_quiet_ref_1", "vdd", "quiet", "sense_bias"),
         ("xdet_rise_copy", "vdd", "sense_mirror", "sense")],
        [("xdet_fall_gate", "sense", "fall_sense", "fall_bias"), ("xdet_rise_diode", "vdd", "sense", "sense"),
         ("dummy_det", None, None, None)],
        [("xdet_bias_diode_0", "vdd", "sense_bias", "sense_bias"), ("xdet_bias_diode_1", "vdd", "sense_bias", "sense_bias"),
         ("xdet_bias_diode_2", "vdd", "sense_bias", "sense_bias")],
        [("xdet_bias_gate_0", "fall_bias", "sense_bias", "fall_bias"),
         ("xdet_bias_gate_1", "fall_bias", "sense_bias", "fall_bias"),
         ("xdet_bias_gate_2", "fall_bias", "sense_bias", "fall_bias")]]
    row_y = [base + index * unit_h for index in range(len(rows))]
    for y, entries in zip(row_y, rows):
        block.row("pfet_2x16", array_x, y, [
            (name, {"left": source, "right": drain, "gate": gate} if source else {})
            for name, source, drain, gate in entries])
        for name, source, _, _ in entries:
            if source == "vdd":
                block.strap(name, "left")
    block.diode("xdet_rise_diode", "right")
    for index in range(3):
        block.diode(f"xdet_bias_diode_{index}", "right")
        block.diode(f"xdet_bias_gate_{index}", "left")
    pfet = {name: block.placed[name]["terminals"] for entries in rows for name, _, _, _ in entries}
    array_end = array_x + 3 * unit_w
    array_top = row_y[-1] + unit_h
    bias_x, sense_x = array_x + unit_w, array_x + 2 * unit_w
    block.ring_strap("vdd", array_x, base + 0.3, array_top - 0.3)
    block.ring_strap("vdd", array_end, base + 0.3, array_top - 0.3)
    feed_y = base - 0.5
    block.column("vdd", array_end, feed_y - 0.16, base + 0.5)
    block.track("vdd", feed_y, anchors["vdd"] - 0.16, array_end + 0.16)
    block.rect("nwell", array_x - 0.265, base - 0.265, array_end + 0.265, array_top + 0.265)

    # rise from the loads to the array
    # Each riser ends on its own row before the next one's track crosses it:
    # quiet lowest and rightmost, then sense_mirror, then fall_sense.
    quiet_y = row_y[0] + 1.2
    mirror_y = row_y[0] + 2.3
    fall_y = row_y[1] + 1.2
    mirror_x = nfet["xdet_rise_mirror_2"]["right"].center().x
    fall_x = nfet["xdet_fall_diode_1"]["right"].center().x
    block.jumper("quiet", quiet_x, quiet_strip.bottom + 1.04, quiet_y + 0.16)
    block.jumper("sense_mirror", mirror_x, low_y + 1.0, mirror_y + 0.16)
    block.jumper("fall_sense", fall_x, upper_y + 1.0, fall_y + 0.16)
    outlet_x = array_end + 0.6
    block.track("quiet", quiet_y, quiet_x - 0.16, outlet_x + 0.16)
    block.track("sense_mirror", mirror_y, mirror_x - 0.16, pfet["xdet_rise_copy"]["right"].right + 0.05)
    block.track("fall_sense", fall_y, fall_x - 0.16, pfet["xdet_fall_gate"]["right"].right + 0.05)

    # join sense_bias through its column
    # A met1 bar joins the reference gates across the ring line, clear of the risers.
    refs = pfet["xdet_quiet_ref_0"]["bottom"]
    block.rect("met1", refs.left, refs.bottom, pfet["xdet_quiet_ref_1"]["bottom"].left + 0.05, refs.top)
    strips = []
    for name in ("xdet_bias_diode_0", "xdet_bias_gate_0"):
        strip = pfet[name]["right"]
        strips.append(strip.center().y)
        block.track("sense_bias", strip.center().y, strip.left - 0.05, array_end - 0.4)
    block.column("sense_bias", bias_x, refs.bottom, strips[-1] + 0.16)

    # join sense through its column to the rise copy's gate and the capacitor island
    sense_y = row_y[1] + 2.3
    fall_gate = pfet["xdet_fall_gate"]["left"]
    block.track("sense", sense_y, fall_gate.left - 0.05, sense_x + 0.16)
    copy_pad = pfet["xdet_rise_copy"]["top"]
    block.rect("met1", sense_x, copy_pad.bottom, copy_pad.left + 0.05, copy_pad.top)
    block.column("sense", sense_x, copy_pad.bottom, sense_y + 0.16)

    # join fall_bias through its column to the common gate and the bias gates
    gate_pad = pfet["xdet_fall_gate"]["top"]
    bias_pad = pfet["xdet_bias_gate_0"]["bottom"]
    block.track("fall_bias", gate_pad.center().y, gate_pad.left + 0.1, sense_x + 0.16)
    block.track("fall_bias", bias_pad.center().y, bias_pad.left + 0.1, pfet["xdet_bias_gate_2"]["bottom"].right)
    block.column("fall_bias", sense_x, gate_pad.center().y - 0.16, bias_pad.center().y + 0.16)

    # stack the bias sink above the array, fall_bias on the right
    sink_y = array_top + 1.6
    column = [("xdet_bias_sink_0", {"left": "bias_tail_0", "right": "fall_bias"}),
              ("xdet_bias_sink_1", {"left": "bias_tail_0", "right": "bias_tail_1"}),
              ("xdet_bias_sink_2", {"left": "vss", "right": "bias_tail_1"})]
    level = sink_y
    for name, nets in column:
        block.place("nfet_0p42x20", name, left_x, level, dict(nets, gate="ib_vb"))
        level += block.placed[name]["h"]
    block.strap("xdet_bias_sink_2", "left")
    top = level
    sink = {name: block.placed[name]["terminals"] for name, _ in column}
    block.ring_strap("vss", left_x, sink_y + 0.3, top - 0.3)
    tail_x = sink["xdet_bias_sink_0"]["left"].center().x
    strip_x = sink["xdet_bias_sink_0"]["right"].center().x
    block.jumper("bias_tail_0", tail_x, sink["xdet_bias_sink_0"]["left"].center().y - 0.16,
                 sink["xdet_bias_sink_1"]["left"].center().y + 0.16)
    block.jumper("bias_tail_1", strip_x, sink["xdet_bias_sink_1"]["right"].center().y - 0.16,
                 sink["xdet_bias_sink_2"]["right"].center().y + 0.16)

    # bring fall_bias up from the bias gates to the sink
    riser_x = 16.0
    sink_strip = sink["xdet_bias_sink_0"]["right"]
    block.jumper("fall_bias", riser_x, bias_pad.center().y - 0.16, sink_strip.center().y + 0.16)
    block.track("fall_bias", sink_strip.center().y, riser_x - 0.16, sink_strip.right + 0.05)

    # feed VB to the sink gates from above
    vb_x = left_x + 10.0
    top_y = top + 0.57
    block.track("ib_vb", top_y, anchors["ib_vb"] - 0.16, vb_x + 0.16)
    block.jumper("ib_vb", vb_x, sink["xdet_bias_sink_0"]["bottom"].center().y - 0.16, top_y + 0.16)

    # lay the sense capacitors over the detector, bottom plates down on vss
    # The top-plate island sits in the 3.2 um gap between the capacitors, on
    # the sense track, 1.2 um from both bottom plates (capm.2b). A met3 bar
    # joins the bottom plates well below the island.
    cap_y = anchors["cap_y"]
    first_cap = block.place("mim_detector", "xdet_cap_0", 0.0, cap_y)
    second_x = first_cap["w"] + 3.2
    block.place("mim_detector", "xdet_cap_1", second_x, cap_y)
    island_x = first_cap["w"] + 1.5
    block.island(island_x, sense_y)
    block.rect("met4", first_cap["w"] - 1.0, sense_y - 0.3, second_x + 1.0, sense_y + 0.3)
    block.rect("met3", first_cap["w"] - 0.5, cap_y + 0.5, second_x + 0.5, cap_y + 1.5)
    x = anchors["vss"]
    block.rect("met3", x - 0.4, cap_y - 0.9, x + 0.4, cap_y + 0.3)
    block.rect("via2", x - 0.1, cap_y - 0.6, x + 0.1, cap_y - 0.4)
    block.track("vss", cap_y - 0.5, x - 0.3, x + 0.3)

    # place the inverter between the hold track and the switch's keep-out
    # Its output strip lines up with the switch gate, so det drops straight onto it.
    switch = anchors["switch"]
    inv_low = anchors["hold_track"] + 0.8
    inv_high = anchors["well_top"] + WELL_KEEPOUT + 0.47
    det_left = switch["terminals"]["top"].center().x - 1.86
    block.place("nfet_0p42x1", "xdet_inv_n", det_left, inv_low, {"left": "vss", "right": "det", "gate": "quiet"})
    block.place("pfet_0p42x1", "xdet_inv_p", det_left, inv_high, {"left": "vdd", "right": "det", "gate": "quiet"})
    for name in ("xdet_inv_n", "xdet_inv_p"):
        block.strap(name, "left")
    inverter = {name: block.placed[name]["terminals"] for name in ("xdet_inv_n", "xdet_inv_p")}
    block.ring_strap("vss", det_left, inv_low + 0.3, inv_low + 1.69)
    block.track("vss", inv_low + 0.5, anchors["stack_ring"] - 0.16, det_left + 0.16)
    block.ring_strap("vdd", det_left, inv_high + 0.3, inv_high + 1.78)
    block.track("vdd", inv_high + 1.3, anchors["vdd"] - 0.16, det_left + 0.16)
    block.rect("nwell", det_left - 0.265, inv_high - 0.265, det_left + 2.43 + 0.265, inv_high + 2.345)

    # join the gates with a met1 bar, and bring quiet up the right edge to the array
    low, high = inverter["xdet_inv_n"]["top"], inverter["xdet_inv_p"]["bottom"]
    bar = block.rect("met1", max(low.left, high.left), low.bottom, min(low.right, high.right), high.top)
    block.metal1.append(("quiet", bar))
    top_pad = inverter["xdet_inv_p"]["top"]
    block.track("quiet", top_pad.center().y, top_pad.left, outlet_x + 0.16)
    block.jumper("quiet", outlet_x, top_pad.center().y - 0.16, quiet_y + 0.16)

    # drop det onto the switch gate
    # It runs in met1 below the inverter, where it crosses the hold track.
    det_x = inverter["xdet_inv_n"]["right"].center().x
    block.jumper("det", det_x, anchors["hold_track"] + 0.5, inverter["xdet_inv_p"]["right"].center().y + 0.16)
    block.column("det", det_x, switch["terminals"]["top"].bottom, inv_low)
    block.label("met1", "det", det_x, anchors["well_top"] - 0.5)
    return {"top": top_y + 0.16, "vss_top": top - 0.3, "feed_y": feed_y,
            "array_top": array_top, "array_end": array_end, "outlet_x": outlet_x}


def draw(block):
    x0 = 5.4
    left = {"ib_vb": 0.3, "vss": 1.1, "ib_amp": 1.9, "vin": 2.7, "tail": 3.5}
    right = {"vdd": 42.0, "vout": 42.8, "x": 43.6, "mirror": 44.4}

    # compensation and coupling capacitors
    cc = mim_pair(block, "cc", 0.0, 0.0)
    cbat = mim_pair(block, "cbat", 0.0, cc[3] + 1.2)

    # tail mirror
    y1 = 4.0
    tail = {"left": "tail", "right": "vss", "gate": "ib_amp"}
    bias = {"left": "ib_amp", "right": "vss", "gate": "ib_amp"}
    x1 = block.row("nfet_8x2", x0, y1, [
        ("dummy_t0", {}), ("tail_0", tail), ("bias_0", bias), ("tail_1", tail),
        ("tail_2", tail), ("bias_1", bias), ("tail_3", tail), ("dummy_t1", {})])
    block.diode("bias_0", "left")
    block.diode("bias_1", "left")
    block.track("ib_amp", y1 + 0.51, left["ib_amp"] - 0.16, LIFT_X + 0.16)
    block.track("tail", y1 + 3.0, left["tail"] - 0.16, x1 - 2.0)
    block.track("vss", y1 + 7.0, left["vss"] - 0.16, x1 + 0.16)
    block.ring_strap("vss", x1, y1 + 0.3, y1 + 9.27)

    # input pair in a common centroid
    y2 = y1 + 9.57
    plus = {"left": "x", "right": "tail", "gate": "vin"}
    minus = {"left": "mirror", "right": "tail", "gate": "fb"}
    fb_x = x0 + 4 * 3.43 + 3.1
    quad = [[("dummy_a0", {}), ("in_p0", plus), ("in_n0", minus), ("dummy_a1", {})],
            [("dummy_b0", {}), ("in_n1", minus), ("in_p1", plus), ("dummy_b1", {})]]
    for index, entries in enumerate(quad):
        base = y2 + index * 9.57
        x2 = block.row("nfet_8x2", x0, base, entries)
        block.track("fb", base + 0.51, x0 + 2.0, fb_x + 0.16)
        block.track("x", base + 2.5, x0 + 0.3, right["x"] + 0.16 if index == 0 else 50.0)
        block.track("mirror", base + 4.0, x0 + 0.3, right["mirror"] + 0.16)
        block.track("tail", base + 5.5, left["tail"] - 0.16, x2 - 0.3)
        block.track("vss", base + 6.5, left["vss"] - 0.16, x2 + 0.16)
        block.track("vin", base + 9.06, left["vin"] - 0.16, x2 - 2.0)
    block.ring_strap("vss", x0, y1 + 0.3, y2 + 18.84)
    block.ring_strap("vss", x2, y2 + 0.3, y2 + 18.84)

    # feedback link
    link = block.place("res_link", "xlink", x2 + 0.8, y2 + 9.57 + 0.51 - 4.79,
                       {"bottom": "vout", "top": "fb"})
    block.column("fb", fb_x, y2 + 0.35, y2 + 9.57 + 0.67)
    vout_low = link["terminals"]["bottom"].center().y
    plate = block.track("vout", vout_low, link["terminals"]["bottom"].left, right["vout"] + 0.16)
    block.label("met1", "fb", fb_x, y2 + 5.0)

    # nulling resistor and the CC top plate
    x_high = y2 + 9.57 + 2.5
    zero = block.place("res_zero", "xrz", 49.0, x_high - 13.64, {"bottom": "comp", "top": "x"})
    comp_y = zero["terminals"]["bottom"].center().y
    comp_x = cc[2] + 1.5
    block.island(comp_x, comp_y)
    block.rect("met4", cc[2] - 0.6, comp_y - 0.3, comp_x + 0.3, comp_y + 0.3)
    block.track("comp", comp_y, comp_x - 0.3, zero["terminals"]["bottom"].right + 0.1)
    block.label("met2", "comp", comp_x + 0.5, comp_y)

    # mirror load, interdigitated
    y3 = y2 + 19.14 + 1.2
    diode = {"left": "mirror", "right": "vdd", "gate": "mirror"}
    copy = {"left": "x", "right": "vdd", "gate": "mirror"}
    x3 = block.row("pfet_2x2", x0, y3, [
        ("dummy_l0", {}), ("load_d0", diode), ("load_x0", copy), ("load_d1", diode),
        ("load_x1", copy), ("load_x2", copy), ("load_d2", diode), ("load_x3", copy),
        ("load_d3", diode), ("dummy_l1", {})])
    for index in range(4):
        block.diode(f"load_d{index}", "left")
    block.track("mirror", y3 + 0.51, x0 + 2.0, right["mirror"] + 0.16)
    block.track("x", y3 + 1.15, x0 + 0.3, right["x"] + 0.16)
    block.track("vdd", y3 + 2.45, x0 - 0.16, right["vdd"] + 0.16)
    block.ring_strap("vdd", x0, y3 + 0.3, y3 + 3.36)
    block.ring_strap("vdd", x3, y3 + 0.3, y3 + 3.36)

    # output source (Mp)
    y4 = y3 + 3.66 + 1.0
    source = {"left": "vdd", "right": "vout", "gate": "x"}
    x4 = x3 - 4 * 1.93
    block.row("pfet_3p3x0p5", x4, y4, [(f"mp_{index}", source) for index in range(4)])
    block.track("x", y4 + 0.51, x4 + 0.6, right["x"] + 0.16)
    block.track("vdd", y4 + 1.6, x4 - 0.16, right["vdd"] + 0.16)
    block.track("vout", y4 + 3.2, x4 + 0.6, right["vout"] + 0.16)
    block.ring_strap("vdd", x4, y4 + 0.3, y4 + 4.66)
    block.ring_strap("vdd", x3, y4 + 0.3, y4 + 4.66)
    block.rect("nwell", x0 - 0.265, y3 - 0.265, x3 + 0.265, y4 + 4.96 + 0.265)

    # output sink (Mn) with the VB unit in the middle
    y5 = cbat[3] + 1.45
    sink = {"left": "vss", "right": "vout", "gate": "y"}
    entries = [(f"mn_{index}", sink) for index in range(8)]
    entries += [("vb", {"left": "vss", "right": "ib_vb", "gate": "ib_vb"})]
    entries += [(f"mn_{index}", sink) for index in range(8, 16)]
    x5 = block.row("nfet_2x0p5", x0, y5, entries)
    block.diode("vb", "right", "top")
    y_high = block.placed["mn_0"]["terminals"]["top"].center().y
    row_top = y5 + block.placed["mn_0"]["h"]
    block.track("vss", y5 + 0.8, left["vss"] - 0.16, x5 + 0.16)
    vb_track = y5 + 1.45
    block.track("vout", y5 + 2.1, x0 + 0.6, right["vout"] + 0.16)
    block.ring_strap("vss", x0, y5 + 0.3, row_top - 0.3)
    block.ring_strap("vss", x5, y5 + 0.3, row_top - 0.3)

    # Rlarge beside the sink row
    rlarge = block.place("pfet_rlarge", "xrlarge", 39.2, y_high - 1.04,
                         {"left": "ib_vb", "right": "y", "gate": "ib_vb"})
    block.strap("xrlarge", "left")
    block.diode("xrlarge", "left")
    block.widen_pad("xrlarge", "top")
    block.ring_strap("ib_vb", rlarge["x"], rlarge["y"] + 0.3, rlarge["y"] + rlarge["h"] - 0.3)
    block.column("ib_vb", rlarge["x"], vb_track - 0.16, rlarge["y"] + 0.5)

    # hold switch and the detector's switch in one isolated p-well on VB
    xc = 47.5
    hold_y = y_high - 0.995
    well = block.place("dnwell_hold", "hold_well", xc - 1.785, hold_y - 1.785)
    edge = well["x"] + well["w"] + 0.4
    hold = block.place("nfet_hold", "xhold", xc, hold_y, {"left": "y", "right": "ib_vb", "gate": "hold"})
    block.strap("xhold", "right")
    block.widen_pad("xhold", "bottom")
    hold_ring = xc + hold["w"]
    switch = block.place("nfet_hold", "xdet_hold", hold_ring, hold_y,
                         {"left": "ib_vb", "right": "y", "gate": "det"})
    block.strap("xdet_hold", "left")
    block.widen_pad("xdet_hold", "bottom")
    block.ring_strap("ib_vb", hold_ring, hold_y + 0.3, hold_y + 1.69)
    block.column("ib_vb", hold_ring, vb_track - 0.16, hold_y + 0.5)
    well_line = xc - 1.785 - 0.03
    block.ring_strap("vdd", well_line, hold_y - 1.5, hold_y + 3.5)
    block.track("vdd", y5 - 0.4, right["vdd"] - 0.16, well_line + 0.16)

    # hold input, straight from the block edge to the switch gate
    gate = hold["terminals"]["top"].center()
    hold_track = well["y"] + well["h"] + 1.26
    block.jumper("hold", gate.x, gate.y - 0.16, hold_track)
    block.track("hold", hold_track, gate.x - 0.16, edge)
    block.label("met2", "hold", edge - 0.2, hold_track)

    # sink row tracks that reach the switches
    block.track("ib_vb", vb_track, left["ib_vb"] - 0.16, hold_ring + 0.16)
    block.track("y", y_high, x0 + 0.6, switch["terminals"]["right"].right + 0.05)
    block.label("met2", "y", x0 + 1.0, y_high)

    # Cbat top plate onto Y
    # The island sits on the Y track between two gate vias, clear of the
    # bottom plate by the 1.2 um that capm.2b asks.
    island_x = x0 + 2 * 1.93
    block.island(island_x, y_high)
    block.rect("met4", island_x - 0.3, cbat[3] - 0.6, island_x + 0.3, y_high + 0.25)

    # restoring pair in its own n-well (restore_tail)
    y6 = row_top + 1.75
    xb = 1.0
    pair_y = y6 + 0.31
    block.place("pfet_4x16", "xrestore_y", xb, pair_y,
                {"left": "restore_tail", "right": "y", "gate": "y"})
    pair_h = block.unit("pfet_4x16").size[1]
    block.place("pfet_4x16", "xrestore_ref", xb, pair_y + pair_h,
                {"left": "restore_tail", "right": "restore_mirror", "gate": "ib_vb"})
    block.strap("xrestore_y", "left")
    block.strap("xrestore_ref", "left")
    block.diode("xrestore_y", "right")
    pad = block.placed["xrestore_y"]["terminals"]["bottom"]
    block.column("y", gate_x(block, "mn_2"), y_high - 0.06, pad.top)
    pair_ring = xb + 17.43
    tail_y = y6 + 13.2 + 2.66 + 1.33
    block.ring_strap("restore_tail", pair_ring, pair_y + 0.3, pair_y + 2 * pair_h - 0.3)
    block.column("restore_tail", pair_ring, pair_y + 2 * pair_h - 0.5, tail_y + 0.16)
    reference = block.placed["xrestore_ref"]["terminals"]["bottom"]
    block.track("ib_vb", reference.center().y, left["ib_vb"] - 0.16, reference.left + 1.0)

    # restoring mirror and bias sink
    xa = 20.0
    stack = [("nfet_0p84x20", "xrestore_out_0", {"left": "y", "right": "restore_out", "gate": "restore_mirror"}),
             ("nfet_0p84x20", "xrestore_out_1", {"left": "vss", "right": "restore_out", "gate": "restore_mirror"}),
             ("nfet_0p84x20", "xrestore_diode_1", {"left": "vss", "right": "restore_diode", "gate": "restore_mirror"}),
             ("nfet_0p84x20", "xrestore_diode_0", {"left": "restore_mirror", "right": "restore_diode", "gate": "restore_mirror"}),
             ("nfet_0p42x20", "xrestore_sink", {"left": "vss", "right": "restore_bias", "gate": "ib_vb"})]
    level = y6
    for kind, name, nets in stack:
        placed = block.place(kind, name, xa, level, nets)
        if nets["left"] == "vss":
            block.strap(name, "left")
        level += placed["h"]
    block.diode("xrestore_diode_0", "left")
    terms = {name: block.placed[name]["terminals"] for _, name, _ in stack}
    strip_x = terms["xrestore_out_0"]["right"].center().x
    block.jumper("restore_out", strip_x, terms["xrestore_out_0"]["right"].center().y - 0.16,
                 terms["xrestore_out_1"]["right"].center().y + 0.16)
    block.jumper("restore_diode", strip_x, terms["xrestore_diode_1"]["right"].center().y - 0.16,
                 terms["xrestore_diode_0"]["right"].center().y + 0.16)
    block.jumper("restore_mirror", 30.7, terms["xrestore_out_0"]["bottom"].center().y - 0.16,
                 terms["xrestore_diode_0"]["top"].center().y + 0.16)
    mirror_y = terms["xrestore_diode_0"]["left"].center().y
    block.track("restore_mirror", mirror_y, block.placed["xrestore_ref"]["terminals"]["right"].left - 0.05, 30.86)
    out_y = terms["xrestore_out_0"]["left"].center().y
    out_x = gate_x(block, "mn_7")
    block.track("y", out_y, out_x - 0.16, terms["xrestore_out_0"]["left"].right + 0.05)
    block.column("y", out_x, y_high - 0.06, out_y + 0.16)
    block.track("ib_vb", terms["xrestore_sink"]["top"].center().y, left["ib_vb"] - 0.16, 31.0)
    stack_ring = xa + 21.43
    vss_bus = y5 + 4.0
    block.ring_strap("vss", stack_ring, y6 + 0.3, level - 0.3)
    block.column("vss", stack_ring, vss_bus - 0.16, y6 + 0.5)
    block.track("vss", vss_bus, left["vss"] - 0.16, stack_ring + 0.16)

    # restoring bias and tail sources
    level = y6 + 13.2
    tiers = [("xrestore_bias", {"left": "vdd", "right": "restore_bias", "gate": "restore_bias"}),
             ("xrestore_tail_0", {"left": "restore_tail", "right": "vdd", "gate": "restore_bias"}),
             ("xrestore_tail_1", {"left": "restore_tail", "right": "vdd", "gate": "restore_bias"})]
    for name, nets in tiers:
        block.place("pfet_1x20", name, xa, level, nets)
        block.strap(name, "left" if nets["left"] == "vdd" else "right")
        level += 2.66
    block.diode("xrestore_bias", "right")
    upper = {name: block.placed[name]["terminals"] for name, _ in tiers}
    block.jumper("restore_bias", strip_x, terms["xrestore_sink"]["right"].center().y - 0.16,
                 upper["xrestore_bias"]["right"].center().y + 0.16)
    block.jumper("restore_bias", 30.7, upper["xrestore_bias"]["bottom"].center().y - 0.16,
                 upper["xrestore_tail_1"]["top"].center().y + 0.16)
    tail_x = upper["xrestore_tail_0"]["left"].center().x
    block.jumper("restore_tail", tail_x, tail_y - 0.16, upper["xrestore_tail_1"]["left"].center().y + 0.16)
    block.track("restore_tail", tail_y, pair_ring - 0.16, tail_x + 0.16)
    block.ring_strap("vdd", stack_ring, y6 + 13.5, level - 0.3)
    block.track("vdd", level - 1.0, stack_ring - 0.16, right["vdd"] + 0.16)
    block.rect("nwell", xa - 0.265, y6 + 13.2 - 0.265, stack_ring + 0.265, level + 0.265)

    # supply-move detector
    # Its nfet loads fill the corner above the restoring pair, left of the tiers.
    reach = detector(block, {
        "ib_vb": left["ib_vb"], "vss": left["vss"], "vdd": right["vdd"], "stack_ring": stack_ring,
        "loads_y": pair_y + 2 * pair_h + 1.65, "base": level + 2.0, "cap_y": level - 6.8,
        "switch": switch, "hold_track": hold_track, "well_top": well["y"] + well["h"]})

    # tail lift capacitors above the detector's pfet array, right of its bias sink
    # ib_amp climbs the right edge in met2 from the tail row to their gate pads.
    lift_w, lift_h = block.unit("pfet_10p5x8").size
    array_top, lift_end = reach["array_top"], reach["array_end"]
    lift_x = lift_end - 3 * lift_w
    lift_y = array_top + 1.6
    assert LIFT_X >= reach["outlet_x"] + 1.0, "the ib_amp riser would touch the quiet riser"
    lift = [(f"xtail_lift_{index}", {"left": "vdd", "right": "vdd", "gate": "ib_amp"}) for index in range(3)]
    block.row("pfet_10p5x8", lift_x, lift_y, lift)
    for name, _ in lift:
        block.strap(name, "left")
        block.strap(name, "right")
    lift_top = lift_y + lift_h
    block.ring_strap("vdd", lift_x, lift_y + 0.3, lift_top - 0.3)
    block.ring_strap("vdd", lift_end, lift_y + 0.3, lift_top - 0.3)
    block.rect("nwell", lift_x - 0.265, array_top, lift_end + 0.265, lift_top + 0.265)
    block.column("vdd", lift_end, array_top - 0.6, lift_y + 0.6)
    gate_y = block.placed["xtail_lift_0"]["terminals"]["top"].center().y
    block.track("ib_amp", gate_y, block.placed["xtail_lift_0"]["terminals"]["top"].left, LIFT_X + 0.16)
    block.jumper("ib_amp", LIFT_X, y1 + 0.35, gate_y + 0.16)

    # channel columns
    ports = {"ib_vb": (0.5, reach["top"]),
             "vss": (0.5, reach["vss_top"]), "ib_amp": (0.5, y1 + 0.67),
             "vin": (0.5, y2 + 9.57 + 9.22)}
    for net, (bottom, top) in ports.items():
        block.column(net, left[net], bottom, top)
        block.label("met1", net, left[net], bottom + 0.2)
    block.column("tail", left["tail"], y1 + 2.84, y2 + 9.57 + 5.66)
    block.label("met1", "tail", left["tail"], y1 + 4.0)
    block.column("vdd", right["vdd"], y3 + 0.3, reach["feed_y"] + 0.16)
    block.label("met1", "vdd", right["vdd"], level - 1.2)
    block.column("vout", right["vout"], vout_low - 0.16, y5 + 2.26)
    block.label("met1", "vout", right["vout"], vout_low + 0.5)
    block.column("x", right["x"], y2 + 2.34, y4 + 0.67)
    block.label("met1", "x", right["x"], y2 + 3.0)
    block.column("mirror", right["mirror"], y2 + 3.84, y3 + 0.67)
    block.label("met1", "mirror", right["mirror"], y2 + 5.0)

    block.stitch()

    # bottom plates, where no capm lies over the via2
    gap = (cc[0] + cc[2]) / 2
    for net, box in block.metal2:
        if net == "x" and box.bottom > cbat[1] + 0.2 and box.top < cbat[3] - 0.2:
            block.plate_vias(box, gap)
    block.plate_vias(plate, gap)


def main():
    generate_units()
    block = Block()
    draw(block)
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, "qfg_buffer.gds")
    block.layout.write(path)
    print(f"qfg_buffer: wrote {path}")


if __name__ == "__main__":
    main()
