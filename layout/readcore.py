# Glacol read core layout: clamp, refmirror and latch from the kit's PCells, in um.
# Run with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/readcore.py
import os
import pya

LY = pya.Layout()
LY.technology_name = "sg13g2"
LY.dbu = 0.001

# kit layers (drawing, pin, text)
ACTIV, GATPOLY, CONT, NSD, PSD = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0)
NWELL = (31, 0)
M1, M2, M3, M4 = (8, 0), (10, 0), (30, 0), (50, 0)
V1, V2, V3 = (19, 0), (29, 0), (49, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2)}
TXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25)}
METALS = [M1, M2, M3, M4]
VIAS = {(M1, M2): V1, (M2, M3): V2, (M3, M4): V3}
VNAME = {M1: "Metal1", M2: "Metal2", M3: "Metal3", M4: "Metal4"}

_cache = {}


def li(layer):
    return LY.layer(*layer)


def pcell(kind, **p):
    """One kit PCell variant, parameters as strings ('2u')."""
    key = (kind, tuple(sorted(p.items())))
    if key not in _cache:
        c = LY.create_cell(kind, "SG13_dev", dict(p))
        if c is None:
            raise RuntimeError("kit PCell %s %s not made" % (kind, p))
        _cache[key] = c
    return _cache[key]


_std = None


def stdcell(name):
    """A kit standard cell, copied from the kit's GDS."""
    global _std
    key = ("std", name)
    if key in _cache:
        return _cache[key]
    if _std is None:
        _std = pya.Layout()
        _std.read(os.path.join(os.environ["PDK_ROOT"],
                               "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
    src = _std.cell(name)
    c = LY.create_cell(name)
    c.copy_tree(src)
    _cache[key] = c
    return c


def shapes_of(cell, layer, trans=pya.DTrans()):
    """Merged boxes of one layer of a cell, as DBoxes in the parent's frame, sorted by x then y."""
    r = pya.Region(cell.begin_shapes_rec(li(layer))).merged()
    out = [p.bbox().to_dtype(LY.dbu).transformed(trans) for p in r.each()]
    return sorted(out, key=lambda b: (round(b.left, 3), round(b.bottom, 3)))


class Block:
    """The top cell of one drawn block."""

    def __init__(self, name):
        self.cell = LY.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        b = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(li(layer)).insert(b)
        return b

    def place(self, sub, x, y, rot=0, mirror=False):
        """Places a cell with its origin at (x, y); returns the DTrans used."""
        t = pya.DTrans(rot, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(sub.cell_index(), t))
        return t

    def mos(self, model, x, y, w, l, ng=1, rot=0, mirror=False):
        """A MOS PCell; returns (sd, gates): S/D Metal1 stripes left to right, gate poly stripes."""
        kind = "nmos" if "nmos" in model else "pmos"
        c = pcell(kind, model=model, w="%gu" % w, l="%gu" % l, ng=str(ng))
        t = self.place(c, x, y, rot, mirror)
        sd = shapes_of(c, M1, t)
        gates = [g for g in shapes_of(c, GATPOLY, t)]
        act = shapes_of(c, ACTIV, t)[0]
        return dict(sd=sd, gates=gates, act=act, cell=c, trans=t)

    def via(self, x, y, bottom, top, cols=1, rows=1):
        """A via stack from metal `bottom` to metal `top` centred at (x, y)."""
        c = pcell("via_stack", b_layer=VNAME[bottom], t_layer=VNAME[top],
                  vn_columns=cols, vn_rows=rows)
        self.place(c, x, y)
        return c

    def pin(self, net, layer, x1, y1, x2, y2):
        """A port: metal, its pin shape and its label, in the top cell."""
        self.box(layer, x1, y1, x2, y2)
        self.cell.shapes(li(PIN[layer])).insert(pya.DBox(x1, y1, x2, y2))
        self.cell.shapes(li(TXT[layer])).insert(
            pya.DText(net, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def write(cells, outdir):
    os.makedirs(outdir, exist_ok=True)
    for blk in cells:
        opt = pya.SaveLayoutOptions()
        opt.format = "GDS2"
        opt.select_all_cells = False
        opt.add_cell(blk.cell.cell_index())
        LY.write(os.path.join(outdir, blk.cell.name + ".gds"), opt)


def gate_bar(blk, d, side="top", ncont=None):
    """Joins all gate fingers of a MOS in poly beyond its Activ and contacts them to a Metal1 bar.
    Returns the Metal1 bar."""
    act, gates = d["act"], d["gates"]
    x1 = min(g.left for g in gates)
    x2 = max(g.right for g in gates)
    if x2 - x1 < 0.30:
        xc = (x1 + x2) / 2
        x1, x2 = xc - 0.15, xc + 0.15
    if side == "top":
        py1, py2 = act.top + 0.14, act.top + 0.44
        cy1 = act.top + 0.21
    else:
        py1, py2 = act.bottom - 0.44, act.bottom - 0.14
        cy1 = act.bottom - 0.37
    blk.box(GATPOLY, x1, py1, x2, py2)
    # contacts every 0.34 um along the bar, 0.07 um inside the poly
    n = ncont or max(1, int((x2 - x1 - 0.14 - 0.16) / 0.34) + 1)
    span = (n - 1) * 0.34
    cx0 = (x1 + x2) / 2 - span / 2 - 0.08
    for i in range(n):
        blk.box(CONT, cx0 + i * 0.34, cy1, cx0 + i * 0.34 + 0.16, cy1 + 0.16)
    m1x1 = min(cx0 - 0.05, x1)
    m1x2 = max(cx0 + span + 0.16 + 0.05, x2)
    return blk.box(M1, m1x1, cy1, m1x2, cy1 + 0.16) if (m1x2 - m1x1) * 0.16 >= 0.09 else \
        blk.box(M1, m1x1, cy1 - 0.05, m1x2, cy1 + 0.21)


PMOS, NMOS = "sg13_lv_pmos", "sg13_lv_nmos"


# Channel wiring: vertical Metal2 (or Metal4) stubs onto horizontal Metal3 tracks, one track per net.

PITCH = 0.45
HALF = 0.1      # half of a track or stub width
END = 0.145     # half of a via pad's long side


def cut(blk, layer, x, y):
    blk.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def v1(blk, x, y, flat=False):
    """Via1 on a Metal1 stripe (upright pad) or on a gate bar (flat pad)."""
    if flat:
        blk.box(M1, x - END, y - 0.105, x + END, y + 0.105)
    else:
        # tall enough for Metal1 area on a 0.4 um stripe
        blk.box(M1, x - 0.105, y - 0.22, x + 0.105, y + 0.22)
    cut(blk, V1, x, y)


class Channel:
    """Horizontal Metal3 tracks between two rows. Nets are packed onto levels by
    left edge within each group, and the groups are stacked from the bottom."""

    def __init__(self, blk, y0, groups):
        self.blk, self.y0, self.groups = blk, y0, groups
        self.taps = []          # (net, x, y, layer)
        self.pins = {}          # net -> x of the block edge
        self.level = {}

    def tap(self, net, x, y, layer=M2, via=True):
        """A stub from (x, y) to the net's track; Via1 at (x, y) unless via is False.
        With layer None it is only a Via3 on the track, for a riser drawn later."""
        if via and layer == M2:
            v1(self.blk, x, y)
        self.taps.append((net, x, y, layer))

    def pin(self, net, x):
        self.pins[net] = x

    def span(self, net):
        xs = [t[1] for t in self.taps if t[0] == net] + ([self.pins[net]] if net in self.pins else [])
        return min(xs), max(xs)

    def pack(self):
        n = 0
        for group in self.groups:
            rows = []
            for net in group:
                a, b = self.span(net)
                for i, row in enumerate(rows):
                    if all(b + 0.6 < c or d + 0.6 < a for c, d in row):
                        row.append((a, b))
                        self.level[net] = n + i
                        break
                else:
                    rows.append([(a, b)])
                    self.level[net] = n + len(rows) - 1
            n += len(rows)
        self.levels = n
        return n

    def y(self, net):
        return self.y0 + HALF + PITCH * self.level[net]

    def top(self):
        return self.y0 + PITCH * self.levels

    def route(self):
        blk = self.blk
        for net, x, y, layer in self.taps:
            yt = self.y(net)
            if layer is None:
                cut(blk, V3, x, yt)
                continue
            blk.box(layer, x - HALF, min(y, yt) - END, x + HALF, max(y, yt) + END)
            cut(blk, V2 if layer == M2 else V3, x, yt)
        for net in self.level:
            a, b = self.span(net)
            yt = self.y(net)
            if net in self.pins:
                e = self.pins[net]
                a, b = min(a, e), max(b, e)
                blk.pin(net, M3, e - 0.8 if e >= b else e, yt - HALF, e if e >= b else e + 0.8, yt + HALF)
            blk.box(M3, a - END, yt - HALF, b + END, yt + HALF)


def riser(blk, x, y1, y2):
    """Metal4 from one Metal3 track to another (or to a via stack's Metal4)."""
    blk.box(M4, x - HALF, min(y1, y2) - END, x + HALF, max(y1, y2) + END)


M5, TM1 = (67, 0), (126, 0)

# clamp row: A xclbl, B xclrp, C xclra, R xrep; equal centroids for A, B and C
ORDER = "ABCABCABCABCRBCACABCBACBACBA"
CLAMP = {"A": ("BL", "cdrain"), "B": ("BLRP", "pdrain"), "C": ("BLRA", "adrain"), "R": ("vrep", "repd")}

XR = 52.6        # right edge
Y_R0 = 27.85     # VSS rail centre
Y_C = 30.6       # clamp row
Y_CH1 = 33.2
CH1_LEVELS = 15
Y_B = Y_CH1 + CH1_LEVELS * PITCH + 0.6      # band of the OTA devices


def mid(box):
    return (box.left + box.right) / 2


def via_array(blk, x, y, bottom, top, n=2):
    blk.place(pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=n, vn_rows=n), x, y)


def bar(blk, d, side, gates=None):
    """gate_bar over some of a device's gates, at least 0.64 um long so its Metal1 stays 0.16 um tall."""
    gates = gates or d["gates"]
    x1, x2 = min(g.left for g in gates), max(g.right for g in gates)
    if x2 - x1 < 0.64:
        x1, x2 = (x1 + x2) / 2 - 0.32, (x1 + x2) / 2 + 0.32
    return gate_bar(blk, dict(act=d["act"], gates=[pya.DBox(x1, 0, x2, 1)]), side)


def gate_tap(blk, ch, net, g, x=None):
    """Via1 on a gate bar and a stub to the channel."""
    x = mid(g) if x is None else x
    y = (g.bottom + g.top) / 2
    v1(blk, x, y, flat=True)
    ch.tap(net, x, y, via=False)


def draw_clamp():
    b = Block("clamp")
    up = lambda d, i: (mid(d["sd"][i]), d["act"].top - 0.2)
    down = lambda d, i: (mid(d["sd"][i]), d["act"].bottom + 0.2)

    # Nets fed only from the clamp row sit lowest in ch1 and nets fed only from the band highest,
    # so stubs coming from the two sides never overlap. The shared nets are ordered by hand for the same reason.
    ch0 = Channel(b, 28.75, [["vrep"], ["BL", "BLRP", "BLRA"]])
    ch1 = Channel(b, Y_CH1, [["cdrain", "pdrain", "adrain", "HRD", "SN", "VSN", "CLON"],
                             ["WLRB"], ["wlr"], ["repd"], ["VG"], ["vrd"],
                             ["VR1", "VR2", "VSS", "vcn", "out1", "vrep", "VBP"], ["RNG"]])

    # VG and vrd caps; the replica load as eight 22.25 um segments in series
    b.place(pcell("cmim", w="26u", l="26u"), 0.6, 0.6)
    b.place(pcell("cmim", w="11.5u", l="11.5u"), 40.2, 15.1)
    b.place(pcell("rppd", w="0.5u", l="22.25u", NumberOfSegments=8, SegmentConnection="Serial",
                  SegmentSpacing="1.5u"), 38.8, 26.6, rot=2)
    for x, net, ch in ((20.0, "VG", ch1), (46.0, "vrd", ch1)):
        b.box(TM1, x - 0.82, 26.0, x + 0.82, 29.32)
        via_array(b, x, 28.5, "Metal4", "TopMetal1", 1)
        ch.tap(net, x, 28.5, M4, via=False)
    for x in (5.0, 13.0, 50.0):
        b.box(M5, x - 0.4, 27.0, x + 0.4, Y_R0)
        via_array(b, x, Y_R0, "Metal1", "Metal5")
    b.box(M1, 38.32, 27.0, 38.78, Y_R0)
    v1(b, 28.05, 26.88)
    ch0.tap("vrep", 28.05, 26.88, via=False)

    # RNG step cap below the vrd cap, top plate joined to the VG cap's under the resistor
    b.place(pcell("cmim", w="10u", l="10u"), 41.7, 0.6)
    b.box(TM1, 26.0, 1.0, 42.0, 2.64)
    # Its Metal5 plate is RNG, so it stays apart from the VSS plates and leaves on Metal4 in the
    # gap between the resistor and the vrd cap.
    b.box(M5, 38.95, 10.5, 41.4, 11.2)
    via_array(b, 39.3, 10.85, "Metal4", "Metal5")
    ch1.tap("RNG", 39.3, 10.85, M4, via=False)

    # VSS rail and substrate ties
    b.pin("VSS", M1, 0, Y_R0 - 0.35, XR, Y_R0 + 0.35)
    for x in (1.2, 8.0, 15.5, 23.0, 44.5, 51.0):
        b.place(pcell("ptap1"), x, Y_R0 - 0.39)

    # idle holds, BL's on the VSS rail and the references' on vrd
    x = 0.45
    for net, gate in (("BL", "HRD"), ("BLRP", "WLRB"), ("BLRA", "WLRB")):
        d = b.mos(NMOS, x, Y_C, 1, 0.13)
        ch0.tap(net, *down(d, 0))
        if net == "BL":
            s = d["sd"][1]
            b.box(M1, s.left, Y_R0, s.right, s.bottom + 0.1)
        else:
            ch1.tap("vrd", *up(d, 1))
        g = bar(b, d, "top")
        b.box(M1, mid(d["sd"][0]) - END, g.bottom, g.right, g.top)
        gate_tap(b, ch1, gate, g, mid(d["sd"][0]))
        x += 1.05

    # clamps and replica, one finger a unit, a shorted dummy at each end
    for x in (3.6, 44.2):
        d = b.mos(NMOS, x, Y_C, 1.2, 0.5)
        bar(b, d, "bottom")
        b.box(M1, x + 0.07, Y_R0, x + 1.11, Y_C + 0.1)
    units = []
    for k, name in enumerate(ORDER):
        d = b.mos(NMOS, 5.0 + 1.4 * k, Y_C, 1.2, 0.5)
        source, drain = CLAMP[name]
        ch0.tap(source, *down(d, 0))
        ch1.tap(drain, *up(d, 1))
        units.append(d)
    gate_bar(b, dict(act=units[0]["act"], gates=[u["gates"][0] for u in units]), "top")
    # VG leaves at unit 10, clear of the pair's gate stubs
    g = units[10]["gates"][0]
    y = Y_C + 1.2 + 0.29
    v1(b, mid(g), y, flat=True)
    ch1.tap("VG", mid(g), y, via=False)

    # drain switches
    x = 45.8
    for drain, out, gate in (("cdrain", "SN", "CLON"), ("pdrain", "VSN", "wlr"), ("adrain", "VSN", "wlr")):
        d = b.mos(NMOS, x, Y_C, 2, 0.13)
        ch1.tap(drain, *up(d, 0))
        ch1.tap(out, *up(d, 1))
        g = bar(b, d, "top")
        b.box(M1, g.left, g.bottom, x + 1.1 + END, g.top)
        gate_tap(b, ch1, gate, g, x + 1.1)
        x += 1.7

    ch2 = Channel(b, Y_B + 2.3, [["RNGB", "RNG", "VBN", "fold1", "fold2", "tail", "CLONB", "HRDB"]])

    # level select
    x = 0.45
    for drain, gate in (("VR1", "RNGB"), ("VR2", "RNG")):
        d = b.mos(NMOS, x, Y_B, 1, 0.13)
        ch1.tap(drain, *down(d, 0))
        ch1.tap("vrd", *down(d, 1))
        gate_tap(b, ch2, gate, bar(b, d, "top"))
        x += 1.05

    # folding sinks, ABBA on one diffusion: fold1 VSS fold2 VSS fold1
    d = b.mos(NMOS, 3.0, Y_B, 1.6, 2, ng=4)
    for i, net in enumerate(("fold1", "VSS", "fold2", "VSS", "fold1")):
        if net == "VSS":
            ch1.tap(net, *down(d, i))
        else:
            ch2.tap(net, *up(d, i))
    g = bar(b, d, "top")
    gate_tap(b, ch2, "VBN", g, mid(d["gates"][0]))

    # cascodes
    for x, source, drain in ((13.4, "fold1", "out1"), (15.0, "fold2", "VG")):
        d = b.mos(NMOS, x, Y_B, 2, 0.5)
        ch2.tap(source, *up(d, 0))
        ch1.tap(drain, *down(d, 1))
        gate_tap(b, ch1, "vcn", bar(b, d, "bottom"))

    # cascode bias diode
    d = b.mos(NMOS, 16.6, Y_B, 0.5, 2)
    ch1.tap("VSS", *down(d, 0))
    g = bar(b, d, "bottom")
    s = d["sd"][1]
    b.box(M1, g.left, g.bottom, s.right, g.top)
    b.box(M1, s.left, g.bottom, s.right, s.bottom + 0.1)
    gate_tap(b, ch1, "vcn", g)

    # input pair in its own well, ABBA on one diffusion: fold1 tail fold2 tail fold1
    b.place(pcell("ntap1", w="1u", l="1u"), 20.5, Y_B)
    ch2.tap("tail", 21.0, Y_B + 0.5)
    d = b.mos(PMOS, 22.0, Y_B, 8, 0.5, ng=4)
    b.box(NWELL, 20.26, Y_B - 0.31, d["act"].right + 0.31, d["act"].top + 0.31)
    for i, net in enumerate(("fold1", "tail", "fold2", "tail", "fold1")):
        ch2.tap(net, *up(d, i))
    gates = d["gates"]
    for g in (gates[0], gates[3]):
        gate_tap(b, ch1, "vrd", bar(b, d, "bottom", [g]))
    gate_tap(b, ch1, "vrep", bar(b, d, "bottom", gates[1:3]))

    # PMOS in the VDD well; sources go straight up to the VDD rail on Metal1
    vdd = []
    d = b.mos(PMOS, 28.3, Y_B, 1.6, 2)
    vdd.append(d["sd"][0])
    ch2.tap("tail", *up(d, 1))
    gate_tap(b, ch1, "VBP", bar(b, d, "bottom"))

    d = b.mos(PMOS, 31.4, Y_B, 2, 1, ng=2)
    vdd.append(d["sd"][1])
    ch1.tap("out1", *down(d, 0))
    ch1.tap("VG", *down(d, 2))
    gate_tap(b, ch1, "out1", bar(b, d, "bottom"), mid(d["gates"][0]))

    d = b.mos(PMOS, 34.9, Y_B, 0.4, 2)
    vdd.append(d["sd"][0])
    ch1.tap("vcn", *down(d, 1))
    gate_tap(b, ch1, "VBP", bar(b, d, "bottom"))

    d = b.mos(PMOS, 38.0, Y_B, 1, 1)
    vdd.append(d["sd"][0])
    g = bar(b, d, "bottom")
    s = d["sd"][1]
    b.box(M1, g.left, g.bottom, s.right, g.top)
    b.box(M1, s.left, g.bottom, s.right, s.bottom + 0.1)
    gate_tap(b, ch1, "repd", g)
    b.box(PSD, 28.12, Y_B - 0.3, 39.86, Y_B + 1.9)

    b.place(pcell("ntap1", w="1u", l="1u"), 40.1, Y_B)
    vdd.append(pya.DBox(40.18, Y_B + 0.03, 41.02, Y_B + 0.97))
    b.box(NWELL, 27.99, Y_B - 0.31, 41.34, Y_B + 1.91)

    # word-line replica inverter; its VSS goes down to the rail on Metal4
    xi = 42.3
    b.place(stdcell("sg13g2_inv_1"), xi, Y_B)
    v1(b, xi + 0.47, Y_B + 1.685)
    ch1.tap("WLRB", xi + 0.47, Y_B + 1.685, via=False)
    v1(b, xi + 0.97, Y_B + 1.0)
    ch1.tap("wlr", xi + 0.97, Y_B + 1.0, via=False)
    b.box(M1, 41.4, Y_B - 0.22, xi + 0.2, Y_B + 0.22)
    via_array(b, 41.75, Y_B, "Metal1", "Metal4")
    via_array(b, 41.75, Y_R0, "Metal1", "Metal4")
    riser(b, 41.75, Y_R0, Y_B)

    # VSS from the band to the rail
    ch1.tap("VSS", 11.0, Y_R0, M4, via=False)
    via_array(b, 11.0, Y_R0, "Metal1", "Metal4")

    # replica source up to the pair
    ch0.tap("vrep", 24.5, 0, None)
    ch1.tap("vrep", 24.5, 0, None)

    # RNG down to ch1 for the step cap
    ch2.tap("RNG", 1.0, 0, None)
    ch1.tap("RNG", 1.0, 0, None)

    # ports at the edges
    for net in ("BL", "BLRP", "BLRA"):
        ch0.pin(net, 0)
    for net in ("HRD", "WLRB", "VR1", "VR2"):
        ch1.pin(net, 0)
    for net in ("SN", "VSN", "CLON", "VBP"):
        ch1.pin(net, XR)
    for net in ("RNG", "RNGB", "VBN"):
        ch2.pin(net, 0)
    for net in ("CLONB", "HRDB"):
        ch2.pin(net, XR)

    ch0.pack()
    assert ch1.pack() <= CH1_LEVELS, ch1.levels
    ch2.pack()
    for ch in (ch0, ch1, ch2):
        ch.route()
    riser(b, 24.5, ch0.y("vrep"), ch1.y("vrep"))
    riser(b, 1.0, ch1.y("RNG"), ch2.y("RNG"))

    # VDD rail
    y = ch2.top() + 0.3
    b.pin("VDD", M1, 0, y, XR, y + 0.7)
    for s in vdd:
        b.box(M1, mid(s) - 0.1, s.top - 0.1, mid(s) + 0.1, y + 0.1)
    b.box(M1, xi, Y_B + 3.6, xi + 1.44, y + 0.1)
    return b




def mid_y(box):
    return (box.bottom + box.top) / 2


def label(blk, net, layer, x, y):
    """A net name with no pin, for the extracted netlist."""
    blk.cell.shapes(li(TXT[layer])).insert(pya.DText(net, pya.DTrans(x, y)))


def gate_strap(blk, d, side, x1=None, x2=None):
    """Like gate_bar, but the Metal1 bar is always one contact high and can run on to x1 or x2."""
    act, gates = d["act"], d["gates"]
    g1 = min(g.left for g in gates)
    g2 = max(g.right for g in gates)
    if g2 - g1 < 0.30:
        g1, g2 = (g1 + g2) / 2 - 0.15, (g1 + g2) / 2 + 0.15
    if side == "top":
        blk.box(GATPOLY, g1, act.top + 0.14, g2, act.top + 0.44)
        cy = act.top + 0.21
    else:
        blk.box(GATPOLY, g1, act.bottom - 0.44, g2, act.bottom - 0.14)
        cy = act.bottom - 0.37
    n = max(1, int((g2 - g1 - 0.30) / 0.34) + 1)
    c0 = (g1 + g2) / 2 - (n - 1) * 0.17 - 0.08
    for i in range(n):
        blk.box(CONT, c0 + i * 0.34, cy, c0 + i * 0.34 + 0.16, cy + 0.16)
    left = min(c0 - 0.05, g1) if x1 is None else min(x1, c0 - 0.05)
    right = max(c0 + (n - 1) * 0.34 + 0.21, g2) if x2 is None else max(x2, c0 + (n - 1) * 0.34 + 0.21)
    return blk.box(M1, left, cy, right, cy + 0.16)


def stripe_vias(blk, stripe, y1, y2, top=M2):
    """A column of vias from Metal1 up to `top` along one S/D stripe, between y1 and y2."""
    rows = int((y2 - y1 - 0.29) / 0.41) + 1
    blk.via(mid(stripe), (y1 + y2) / 2, M1, top, rows=rows)


def grown_via(blk, x, y, bottom, top, tall=False):
    """A single via stack with every middle metal grown to its minimum area (M2.d)."""
    blk.via(x, y, bottom, top)
    dx, dy = (0.145, 0.25) if tall else (0.25, 0.145)
    for layer in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        blk.box(layer, x - dx, y - dy, x + dx, y + dy)


def draw_refmirror():
    b = Block("refmirror")
    pitch = 2.0
    y_casc, y_main = 2.0, 11.1
    x_col = 10.4
    left, right = -0.75, x_col + 5.3
    y_rail = 17.8

    # mirror array, columns dummy 1 3 2 dummy
    order = [None, 1, 3, 2, None]
    mains, cascs = {}, {}
    for k in range(5):
        x = k * pitch
        mains[k] = b.mos(PMOS, x, y_main, w=6, l=1)
        cascs[k] = b.mos(PMOS, x + 0.5, y_casc, w=8, l=0.5)

    # mains gate bar (VSN) on top, cascode gate bar (vcp) below
    for k in (1, 2, 3):
        gate_strap(b, mains[k], "top", x1=left + 0.2)
        gate_strap(b, cascs[k], "bottom", x2=x_col + 0.23)
    vsn_bar_y = mains[1]["act"].top + 0.29
    vcp_bar_y = cascs[1]["act"].bottom - 0.29

    # x1..x3 link, main drain to cascode source
    # Labelled because LVS cannot tell unit 1 from unit 2, and the extracted netlist
    # would name x1 and x2 by position otherwise.
    for k in (1, 2, 3):
        s = mains[k]["sd"][1]
        b.box(M1, s.left, y_casc + 7.9, s.right, y_main + 0.1)
        label(b, "x%d" % order[k], M1, mid(s), y_main - 0.5)

    # dummies: gates joined in the gap, every terminal on VDD
    for k in (0, 4):
        gate_strap(b, mains[k], "bottom")
        gate_strap(b, cascs[k], "top")
        s = mains[k]["sd"]
        b.box(M1, s[0].left, y_casc + 7.9, s[1].right, y_main + 0.1)

    # VDD rail, ntaps, and main sources up on Metal2
    b.box(M1, left, y_rail, right, y_rail + 1.0)
    b.pin("VDD", M1, left, y_rail, right, y_rail + 1.0)
    b.place(pcell("ntap1", w="9u", l="1u"), 0.3, y_rail)
    b.place(pcell("ntap1", w="3.5u", l="1u"), x_col + 1.2, y_rail)
    b.box(M2, 0.0, y_main + 4.9, 4 * pitch + 1.68, y_rail + 1.0)
    b.via(2 * pitch + 0.84, y_rail + 0.5, M1, M2, cols=20, rows=2)
    for k in range(5):
        stripes = mains[k]["sd"] if order[k] is None else mains[k]["sd"][:1]
        for s in stripes:
            stripe_vias(b, s, y_main + 5.0, y_main + 5.9)

    # cascode drains down on Metal2 to the VSN and SN buses (Metal3)
    vsn_bus, sn_bus = (0.9, 1.3), (0.2, 0.6)
    for k in (1, 2, 3):
        s = cascs[k]["sd"][0]
        stripe_vias(b, s, y_casc + 0.2, y_casc + 7.8)
        bus = sn_bus if order[k] == 3 else vsn_bus
        y = (bus[0] + bus[1]) / 2
        b.box(M2, mid(s) - 0.1, y - 0.1, mid(s) + 0.1, y_casc + 7.8)
        b.via(mid(s), y, M2, M3)

    # VSN: main gates down the left side to the bus
    grown_via(b, left + 0.2, vsn_bar_y, M1, M3, tall=True)
    b.box(M3, left, vsn_bus[0], left + 0.4, vsn_bar_y + 0.1)
    b.pin("VSN", M3, left, 8.0, left + 0.4, 9.0)
    eq_x = x_col + 3.2
    b.box(M3, left, vsn_bus[0], eq_x + 1.27, vsn_bus[1])
    b.box(M3, left, sn_bus[0], eq_x + 0.76, sn_bus[1])
    b.pin("SN", M3, left, sn_bus[0], left + 0.4, sn_bus[1])

    # VSS rail and substrate ties
    b.box(M1, left, 0.0, right, 0.78)
    b.pin("VSS", M1, left, 0.0, right, 0.78)
    tap_p = pcell("ptap1")
    for x in (0.6, 3.6, 6.6, x_col + 0.2, x_col + 2.0):
        b.place(tap_p, x, 0.0)

    # cascode bias source, drain on the vcp bar
    bsrc = b.mos(NMOS, x_col, 2.3, w=0.4, l=2)
    vbn = gate_strap(b, bsrc, "top")
    d, s = bsrc["sd"]
    b.box(M1, d.left, vcp_bar_y - 0.08, d.right, d.top)
    b.box(M1, s.left, 0.5, s.right, s.top)
    grown_via(b, x_col + 1.9, mid_y(vbn), M1, M3)
    b.pin("VBN", M3, x_col + 1.75, mid_y(vbn) - 0.1, right, mid_y(vbn) + 0.1)
    b.pin("VBP", M3, right - 0.8, 4.0, right, 4.3)

    # clon inverter, rails strapped on Metal2
    y_inv = 3.56
    b.place(stdcell("sg13g2_inv_1"), x_col, y_inv)
    b.via(x_col + 1.1, y_inv, M1, M2)
    b.via(x_col + 1.1, 0.39, M1, M2)
    b.box(M2, x_col + 1.0, 0.39 - 0.1, x_col + 1.2, y_inv + 0.1)
    b.via(x_col + 0.7, y_inv + 3.78, M1, M2)
    b.via(x_col + 0.7, y_rail + 0.5, M1, M2)
    b.box(M2, x_col + 0.6, y_inv + 3.68, x_col + 0.8, y_rail + 0.6)

    # SN equalizer, eqp stacked on eqn with their VSN and SN stripes aligned
    eqn = b.mos(NMOS, eq_x, 1.0, w=8, l=0.13, ng=2)
    eqp = b.mos(PMOS, eq_x, 6.3, w=4, l=0.13)
    clonb = gate_strap(b, eqn, "top", x2=right - 0.7)
    clon = gate_strap(b, eqp, "bottom", x2=right - 0.7)
    for s in eqn["sd"]:
        stripe_vias(b, s, 1.1, 4.9)
    for s in eqp["sd"]:
        stripe_vias(b, s, 6.4, 10.2)
    vsn1, sn, vsn2 = eqn["sd"]
    for s, bus, top in ((vsn1, vsn_bus, 10.3), (sn, sn_bus, 10.3), (vsn2, vsn_bus, 4.9)):
        y = (bus[0] + bus[1]) / 2
        b.box(M2, mid(s) - 0.1, y - 0.1, mid(s) + 0.1, top)
        b.via(mid(s), y, M2, M3)

    # EQB and clon over the equalizer on Metal3
    a_x, a_y = x_col + 0.47, y_inv + 1.685
    y_x, y_y = x_col + 0.97, mid_y(clon)
    grown_via(b, a_x, a_y, M1, M3)
    grown_via(b, right - 0.8, mid_y(clonb), M1, M3)
    b.box(M3, a_x - 0.145, a_y - 0.1, right, mid_y(clonb) + 0.1)
    b.pin("EQB", M3, right - 0.4, a_y - 0.1, right, mid_y(clonb) + 0.1)
    grown_via(b, y_x, y_y, M1, M3)
    grown_via(b, right - 0.8, y_y, M1, M3)
    b.box(M3, y_x - 0.145, y_y - 0.1, right - 0.655, y_y + 0.1)

    # cascode bias diode, gate and drain on vcp
    bdio = b.mos(PMOS, x_col, 12.0, w=0.5, l=4)
    d, s = bdio["sd"]
    g = gate_strap(b, bdio, "bottom", x1=x_col - 0.45)
    b.box(M1, d.left, g.bottom, d.right + 0.17, d.top)
    b.box(M1, s.left, s.bottom, s.right, y_rail)
    b.via(x_col - 0.3, vcp_bar_y, M1, M2)
    b.via(x_col - 0.3, mid_y(g), M1, M2)
    b.box(M2, x_col - 0.4, vcp_bar_y - 0.1, x_col - 0.2, mid_y(g) + 0.1)

    # one well for every PMOS, bodies on VDD
    b.box(NWELL, -0.31, y_casc - 0.31, 4 * pitch + 1.99, y_rail + 1.24)
    b.box(NWELL, 4 * pitch + 1.99, y_inv + 1.75, x_col + 5.0, y_rail + 1.24)
    return b




def wire(blk, layer, x1, y1, x2, y2, w=0.2):
    """A straight wire of width w from (x1, y1) to (x2, y2), ends extended by w/2."""
    h = w / 2
    return blk.box(layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def strap(blk, stripes, y, *xs):
    """Metal2 strap at y over the given S/D stripes, reaching out to xs."""
    for s in stripes:
        blk.via(mid(s), y, M1, M2)
    ends = [mid(s) for s in stripes] + list(xs)
    wire(blk, M2, min(ends), y, max(ends), y)


def via13(blk, x, y, across=False):
    """Metal1 to Metal3 with enough Metal2 for its area rule."""
    blk.via(x, y, M1, M3)
    dx, dy = (0.25, 0.15) if across else (0.15, 0.25)
    blk.box(M2, x - dx, y - dy, x + dx, y + dy)


def gate_pad(blk, d, side):
    """Gate contact of a one-finger device, with Metal1 large enough for its area rule."""
    act, g = d["act"], d["gates"][0]
    xg = mid(g)
    sign = 1 if side == "top" else -1
    edge = act.top if side == "top" else act.bottom
    blk.box(GATPOLY, xg - 0.15, edge + sign * 0.14, xg + 0.15, edge + sign * 0.44)
    blk.box(CONT, xg - 0.08, edge + sign * 0.21, xg + 0.08, edge + sign * 0.37)
    return blk.box(M1, xg - 0.2, edge + sign * 0.21, xg + 0.2, edge + sign * 0.45)


def draw_latch():
    blk = Block("latch")

    # rows: Activ bottoms, strap tracks inside a 2 um row, gate bars below
    yn, y4, y3, y2, y1, y0 = 0.7, 4.6, 7.6, 10.6, 13.6, 16.6
    T = lambda yb, k: yb + (0.3, 0.8, 1.3, 1.75)[k]
    G = lambda yb: yb - 0.29
    ytap, ytop, ybot = 19.2, 20.45, -3.78
    xedge = 6.6

    def dev(model, w, l, ng, yb, inner=None, s=0):
        """A device on the axis (s=0) or at `inner` from it on side s (-1 for a, +1 for b)."""
        kind = "pmos" if "pmos" in model else "nmos"
        c = pcell(kind, model=model, w="%gu" % w, l="%gu" % l, ng=str(ng))
        act = shapes_of(c, ACTIV)[0]
        if s == 0:
            x = -act.width() / 2
        elif s < 0:
            x = -inner - act.width()
        else:
            x = inner
        d = blk.mos(model, x, yb, w, l, ng)
        d["out"] = d["sd"] if s <= 0 else d["sd"][::-1]   # outer stripe first
        return d

    # centre column: tail and selects
    tail = dev(PMOS, 16, 0.13, 8, y0)
    selrd = dev(PMOS, 8, 0.13, 4, y1)
    selt1 = dev(PMOS, 8, 0.13, 4, y2)
    selt2 = dev(PMOS, 8, 0.13, 4, y3)
    seltst = dev(PMOS, 8, 0.13, 4, y4)
    bars = {k: gate_bar(blk, d, "bottom") for k, d in
            dict(tail=tail, selrd=selrd, selt1=selt1, selt2=selt2, seltst=seltst).items()}

    # pa-pb short as two fingers, with srd on the shared middle diffusion, which goes up the axis
    # on Metal4 to the read pair's sources
    rstp = dev(NMOS, 2, 0.13, 2, yn)
    gate_bar(blk, rstp, "top")
    grown_via(blk, 0, yn + 0.5, M1, M4, tall=True)
    grown_via(blk, 0, T(y1, 0), M2, M4, tall=True)
    wire(blk, M4, 0, yn + 0.5, 0, T(y1, 0))

    # centre trunks (Metal3); saeb, which falls at every strobe, runs up both sides alike so that
    # outa and outb see the same coupling from it
    xsrc, xstst, xsaeb, xt1b, xt1, xrd = -0.5, 0.5, 1.05, 2.05, 1.55, -1.55

    # tail sources straight up into the tap rail
    sd = tail["sd"]
    for s in sd[0::2]:
        blk.box(M1, s.left, s.top, s.right, ytap + 0.1)
    strap(blk, sd[1::2], T(y0, 0), xsrc)
    blk.via(xsrc, T(y0, 0), M2, M3)
    for s in (-1, 1):
        via13(blk, s * xsaeb, G(y0))

    sd = selrd["sd"]
    strap(blk, sd[0::2], T(y1, 2), xsrc)
    blk.via(xsrc, T(y1, 2), M2, M3)
    b = bars["selrd"]
    blk.box(M1, -xt1b - 0.15, b.bottom, b.right, b.top)
    via13(blk, -xt1b, G(y1))

    sd = selt1["sd"]
    strap(blk, sd[0::2], T(y2, 2), xsrc)
    blk.via(xsrc, T(y2, 2), M2, M3)
    b = bars["selt1"]
    blk.box(M1, b.left, b.bottom, xt1b + 0.15, b.top)
    via13(blk, xt1b, G(y2))

    sd = selt2["sd"]
    strap(blk, sd[0::2], T(y3, 2), xstst)
    blk.via(xstst, T(y3, 2), M2, M3)
    b = bars["selt2"]
    blk.box(M1, b.left, b.bottom, xt1 + 0.15, b.top)
    via13(blk, xt1, G(y3))

    sd = seltst["sd"]
    # src rises at every strobe, and outb's jog on the axis lies under its centre stripe, so the
    # strap runs on over outa's line. Without it outa took 0.08 fF from src and outb 0.11 fF.
    strap(blk, sd[0::2], T(y4, 0), xsrc, 1.7)
    blk.via(xsrc, T(y4, 0), M2, M3)
    strap(blk, sd[1::2], T(y4, 1), xstst)
    blk.via(xstst, T(y4, 1), M2, M3)
    b = bars["seltst"]
    blk.box(M1, xrd - 0.15, b.bottom, b.right, b.top)
    via13(blk, xrd, G(y4), True)

    wire(blk, M3, xsrc, T(y4, 0), xsrc, T(y0, 0))
    wire(blk, M3, xstst, T(y4, 1), xstst, T(y3, 2))

    # the two halves, b mirrored from a
    xin, xcp, xrst, xpa = 2.9, 2.9, 4.21, 5.9
    xrsts, xst1, xst2, xfoot1, xfoot2 = 5.24, 3.75, 4.25, 4.87, 5.35
    ystrap, ystep, ytrim, ltrim = yn + 0.2, 2.45, 2.9, 1.35
    ya, yb = 3.35, 3.8
    ytn, yvtn = 19.45, 20.0
    half = {}
    for s in (-1, 1):
        # input pairs, a: read SN, test1 VTN, test2 TN; b: read VSN, test1 TN, test2 VTN
        read = dev(PMOS, 8, 0.2, 4, y1, xin, s)
        test1 = dev(PMOS, 8, 0.2, 4, y2, xin, s)
        test2 = dev(PMOS, 8, 0.2, 4, y3, xin, s)
        cp = dev(PMOS, 2, 0.13, 1, y4, xcp, s)
        cn = dev(NMOS, 2, 0.13, 1, yn, xcp, s)
        rst = dev(NMOS, 1, 0.13, 1, yn, xrst, s)
        half[s] = dict(read=read, test1=test1, test2=test2, cp=cp, cn=cn, rst=rst)

        # gate trunks up to the top; the test gates cross over on Metal4
        y_test1, y_test2 = (yvtn, ytn) if s < 0 else (ytn, yvtn)
        for d, yrow, xg, yend in ((read, y1, 3.75, ytop - 0.1), (test1, y2, 4.25, y_test1),
                                  (test2, y3, 4.75, y_test2)):
            gate_bar(blk, d, "bottom")
            via13(blk, s * xg, G(yrow))
            wire(blk, M3, s * xg, G(yrow), s * xg, yend)
            if d is not read:
                blk.via(s * xg, yend, M3, M4)

        # drains down the pa/pb trunk to the reset
        for d, yrow in ((read, y1), (test1, y2), (test2, y3)):
            strap(blk, d["sd"][1::2], T(yrow, 1), s * xpa)
            blk.via(s * xpa, T(yrow, 1), M2, M3)
        out = cp["out"]
        strap(blk, [out[0]], T(y4, 2), s * xpa)
        blk.via(s * xpa, T(y4, 2), M2, M3)
        wire(blk, M3, s * xpa, T(y1, 1), s * xpa, yn + 0.75)
        blk.via(s * xpa, yn + 0.75, M2, M3)
        near = rstp["sd"][0] if s < 0 else rstp["sd"][2]
        strap(blk, [near], yn + 0.75, s * xpa)

        # regeneration: drain link on Metal3, gate link on Metal1
        xo = mid(out[1])
        via13(blk, xo, T(y4, 3))
        blk.via(xo, yn + 0.25, M2, M3)
        wire(blk, M3, xo, T(y4, 3), xo, -1.0)
        cpbar = gate_pad(blk, cp, "bottom")
        cnbar = gate_pad(blk, cn, "top")
        xg = mid(cp["gates"][0])
        wire(blk, M1, xg, cnbar.bottom + 0.2, xg, cpbar.top - 0.2, 0.4)

        # reset device: drain to the regeneration drain, source to VSS
        rout = rst["out"]
        strap(blk, [rout[1], cn["out"][1]], yn + 0.25)
        for st in (rout[0], cn["out"][0]):
            blk.box(M1, st.left, 0.0, st.right, st.bottom)
        gate_pad(blk, rst, "top")
        blk.via(mid(rst["gates"][0]), yn + 1.29, M1, M2)

        # test source reset outside it, outer stripe on the pa or pb strap
        rsts = dev(NMOS, 1, 0.13, 1, yn, xrsts, s)
        half[s]["rsts"] = rsts
        strap(blk, [rsts["out"][0]], yn + 0.75, s * xpa)
        gate_pad(blk, rsts, "top")
        blk.via(mid(rsts["gates"][0]), yn + 1.29, M1, M2)

        # Both halves carry an st1 and an st2 trunk, and only the vias pick the nets. With a trunk
        # of its own net on one side only, pa took 1.3 fF more from st1 than pb did, and the
        # extracted latch lost the 10 mV test decisions.
        own, other = (xfoot1, xst2) if s < 0 else (xfoot2, xst1)
        strap(blk, [rsts["out"][1]], ystrap, s * xfoot1)
        blk.via(s * own, ystrap, M2, M3)
        wire(blk, M3, s * xfoot1, ystrap, s * xst1, ystrap)
        wire(blk, M3, s * xst1, ystrap, s * xst1, T(y2, 0))
        blk.via(s * xst1, T(y2, 0), M2, M3)
        wire(blk, M3, s * xfoot2, ystrap, s * xfoot2, ystep)
        wire(blk, M3, s * xfoot2, ystep, s * xst2, ystep)
        wire(blk, M3, s * xst2, ystep, s * xst2, T(y3, 0))
        blk.via(s * xst2, T(y3, 0), M2, M3)

        # The reset device still couples its own test source to its own side (st1 to pa and outa
        # on a). A stub of the other test source beside the pa or pb trunk, on a link that ends
        # under the outa or outb trunk, gives the same back, clear of the TN and VTN trunks. We set
        # its length from the extracted latch, where 1.35 um balances both pairs to 0.01 fF.
        wire(blk, M2, xo, ytrim, s * xfoot2, ytrim)
        blk.via(s * xfoot2, ytrim, M2, M3)
        blk.via(s * other, ytrim, M2, M3)
        wire(blk, M3, s * xfoot2, ytrim, s * xfoot2, ytrim + ltrim)

        # body ties under the reset devices, dropped below the rail's centre to keep their pSD
        # 0.3 um from the test source reset's gate
        blk.place(pcell("ptap1"), s * 5.7 - 0.39, -0.49)

    # input sources with their select drains, one strap per row
    for key, yrow, centre in (("read", y1, selrd), ("test1", y2, selt1), ("test2", y3, selt2)):
        stripes = half[-1][key]["sd"][0::2] + centre["sd"][1::2] + half[1][key]["sd"][0::2]
        strap(blk, stripes, T(yrow, 0))

    # cross-coupling in the channel, twisted at the axis: each drain leaves on ya and reaches the
    # other side's gates on yb, so outa and outb run the same length beside every other wire
    # (untwisted, outa alone ran next to the saeb line and took 0.35 fF more from it)
    ym = (ya + yb) / 2
    for s in (-1, 1):
        xo = mid(half[s]["cp"]["out"][1])
        xg = mid(half[-s]["cp"]["gates"][0])
        blk.via(xo, ya, M2, M3)
        blk.via(xg, yb, M1, M2)
    xo_a = mid(half[-1]["cp"]["out"][1])
    xo_b = mid(half[1]["cp"]["out"][1])
    xg_a = mid(half[-1]["cp"]["gates"][0])
    xg_b = mid(half[1]["cp"]["gates"][0])
    # outb stays on Metal2
    wire(blk, M2, xo_b, ya, 0, ya)
    wire(blk, M2, 0, ya, 0, yb)
    wire(blk, M2, 0, yb, xg_a, yb)
    # outa passes under it on Metal1, between the two tracks and away from the Metal3 trunks
    wire(blk, M2, xo_a, ya, -0.5, ya)
    blk.via(-0.5, ya, M1, M2)
    wire(blk, M1, -0.5, ya, -0.5, ym, 0.26)
    wire(blk, M1, -0.5, ym, 0.5, ym, 0.26)
    wire(blk, M1, 0.5, ym, 0.5, yb, 0.26)
    blk.via(0.5, yb, M1, M2)
    wire(blk, M2, 0.5, yb, xg_b, yb)

    # reset gates on one Metal2 line
    yg = yn + 1.29
    blk.via(0, yg, M1, M2)
    xg = mid(half[1]["rsts"]["gates"][0])
    wire(blk, M2, -xg, yg, xg, yg)
    for s in (-1, 1):
        blk.via(s * xsaeb, yg, M2, M3)

    # supplies: tap rail on top, NWell over the PMOS rows, VDD straps at the sides
    blk.place(pcell("ntap1", w="12u", l="1u"), -6.0, ytap)
    blk.box(NWELL, -6.0, y4 - 0.31, 6.0, ytap + 1.24)
    blk.pin("VDD", M1, -xedge, ytap + 0.03, xedge, ytap + 0.97)
    blk.pin("VSS", M1, -xedge, -0.22, xedge, 0.22)
    blk.box(M1, -xedge, ybot - 0.22, xedge, ybot + 0.22)
    for s in (-1, 1):
        via13(blk, s * 6.4, ytap + 0.5)
        via13(blk, s * 6.4, ybot)
        wire(blk, M3, s * 6.4, ybot, s * 6.4, ytap + 0.5)

    # SR latch and control inverters below the core, flipped onto the VSS rail: the rdb inverter,
    # nor a, the saeb inverter on the axis, nor b mirrored from a, then the t1b inverter. rdb and
    # t1b are static while the latch decides.
    xn = 2.64                     # outer edge of each nor
    blk.place(stdcell("sg13g2_inv_1"), -xn - 1.44, 0, 0, True)
    blk.place(stdcell("sg13g2_nor2_1"), -xn, 0, 0, True)
    blk.place(stdcell("sg13g2_inv_1"), -0.72, 0, 0, True)
    blk.place(stdcell("sg13g2_nor2_1"), xn, 0, 2)
    blk.place(stdcell("sg13g2_inv_1"), xn + 1.44, 0, 2)
    ypin = -1.685
    xa, xb = xn - 0.515, xn - 1.41     # each nor's A (outa, outb) and B/Y columns, from the axis

    for s in (-1, 1):
        # outa/outb to the nor inputs
        xo = mid(half[s]["cp"]["out"][1])
        blk.via(xo, -1.0, M2, M3)
        blk.via(s * xa, ypin, M1, M2)
        wire(blk, M2, xo, -1.0, s * xa, -1.0)
        wire(blk, M2, s * xa, -1.0, s * xa, ypin)

    # saeb from the inverter on the axis up both centre trunks
    ysb = -0.85
    blk.via(0.25, ysb, M1, M2)
    wire(blk, M2, -xsaeb, ysb, xsaeb, ysb)
    for s in (-1, 1):
        blk.via(s * xsaeb, ysb, M2, M3)
        wire(blk, M3, s * xsaeb, ysb, s * xsaeb, G(y0))
    # SAE in on Metal4, clear of the Q and qb crossing
    xsae = -0.25
    via13(blk, xsae, ypin)
    blk.via(xsae, ypin, M3, M4)
    blk.box(M3, xsae - 0.15, ypin - 0.25, xsae + 0.15, ypin + 0.25)
    blk.pin("SAE", M4, xsae - 0.15, ybot - 0.42, xsae + 0.15, ypin)

    # t1b to selt1 and rdb to selrd, mirror images; the t1b trunk runs on past selt1 as far as rdb
    # goes, so outa and outb take the same load from the two quiet lines
    xy = xn + 1.44 - 0.97
    for s in (-1, 1):
        blk.via(s * xy, -2.2, M1, M2)
        wire(blk, M2, s * xy, -2.2, s * xt1b, -2.2)
        blk.via(s * xt1b, -2.2, M2, M3)
        wire(blk, M3, s * xt1b, -2.2, s * xt1b, G(y1))

    # T1 to selt2 and RD to seltst from their inverters' inputs, mirror images that cross to the
    # centre on Metal4 below the nor inputs and stay on it past the Q crossing; RD runs on as far
    # as T1 goes
    xti = xn + 1.44 - 0.47
    yt1, yup = -2.45, -1.2
    for s, net, x in ((1, "T1", xt1), (-1, "RD", xrd)):
        via13(blk, s * xti, ypin)
        wire(blk, M3, s * xti, ypin, s * xti, yt1)
        blk.via(s * xti, yt1, M3, M4)
        wire(blk, M4, s * xti, yt1, x, yt1)
        wire(blk, M4, x, yt1, x, yup)
        blk.via(x, yup, M3, M4)
        wire(blk, M3, x, yup, x, G(y3))
        blk.pin(net, M3, s * xti - 0.1, ybot - 0.42, s * xti + 0.1, ypin)

    # Q and qb crossing over the saeb inverter
    blk.via(-xb, -2.45, M1, M2)
    blk.via(xb, ypin, M1, M2)
    wire(blk, M2, -xb, -2.45, xb, -2.45)
    wire(blk, M2, xb, -2.45, xb, ypin)
    wire(blk, M2, -0.6, -2.45, -0.6, ybot - 0.32)
    blk.pin("Q", M2, -0.7, ybot - 0.42, -0.5, ybot + 0.2)
    via13(blk, xb, -3.0, True)
    via13(blk, -xb, ypin)
    wire(blk, M3, xb, -3.0, -xb, -3.0)
    wire(blk, M3, -xb, -3.0, -xb, ypin)

    # inputs at the top
    for net, x in (("SN", -3.75), ("VSN", 3.75)):
        blk.pin(net, M3, x - 0.1, ytop - 0.4, x + 0.1, ytop)
    blk.pin("TN", M4, -xedge, ytn - 0.15, xedge, ytn + 0.15)
    blk.pin("VTN", M4, -xedge, yvtn - 0.15, xedge, yvtn + 0.15)
    return blk


if __name__ == "__main__":
    out = os.environ.get("LAYOUT_DIR", "build/layout")
    write([draw_clamp(), draw_refmirror(), draw_latch()], out)
