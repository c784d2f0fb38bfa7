# ----------------------------------------------------------------------------------------------
# ota1.py - KLayout script drawing ota1 with its CMFB on IHP PCells
# ----------------------------------------------------------------------------------------------
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ota1.py
# Writes build/layout/ota1.gds; with -rd png=doc/ota1_layout.png also the picture.
import os
import pya

OUT = "build/layout/ota1.gds"
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("ota1")

# ---- Layers (GDS layer, datatype) ----
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0)}
PINS = {"Metal1": (8, 2, 25), "Metal2": (10, 2, 25), "Metal3": (30, 2, 25)}


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def place(pcell, params, x, y):
    cell = ly.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via(x, y, bot, topl, n=1):
    place("via_stack", {"b_layer": bot, "t_layer": topl, "vn_columns": n, "vn_rows": n}, x, y)


def port(net, layer, x, y):
    gds, pin, text = PINS[layer]
    top.shapes(ly.layer(gds, pin)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(ly.layer(gds, text)).insert(pya.DText(net, pya.DTrans(x, y)))


# ---- Devices: (kind, w, l, ng, stripe nets left to right, gate net) ----
def fet(kind, w, l, stripes, gate, ng=1):
    return dict(kind=kind, w=w, l=l, ng=ng, stripes=stripes, gate=gate)


def dum(kind, w, l, net):                              # all four terminals on one net
    return fet(kind, w, l, [net, net], net)


# Each row is mirror-symmetric about x = 0 (A side left, B side right) except its centre.
# Quad: by drain DA DB DA DB, MDA/MDB and MXA/MXB mirror pairs; dummies at both ends.
ROW_N2 = [fet("n", 1.0, 3.25, ["CA", "DA"], "RZG"), fet("n", 1.8, 6, ["VSS", "OUTP"], "DA"),
          fet("n", 1.0, 1, ["RZS", "RZG"], "RZG"), fet("n", 0.6, 6, ["RZS", "VSS"], "RZS"),
          fet("n", 1.8, 6, ["OUTN", "VSS"], "DB"), fet("n", 1.0, 3.25, ["DB", "CB"], "RZG")]
ROW_QUAD = [dum("n", 0.75, 6, "VSS"), fet("n", 0.75, 6, ["VSS", "DA"], "DA"),
            fet("n", 0.6, 6, ["VSS", "DB"], "DA"), fet("n", 0.6, 6, ["DA", "VSS"], "DB"),
            fet("n", 0.75, 6, ["DB", "VSS"], "DB"), dum("n", 0.75, 6, "VSS")]
# Input pair, 4 units of 2.5u each: ABBA over BAAB, dummies (on TS) at both ends.
A, B = (["TS", "DA"], "INP"), (["TS", "DB"], "INN")
Am, Bm = (["DA", "TS"], "INP"), (["DB", "TS"], "INN")
ROW_I1 = [dum("p", 2.5, 1, "TS")] + [fet("p", 2.5, 1, s, g) for s, g in (A, B, Bm, Am)] + \
         [dum("p", 2.5, 1, "TS")]
ROW_I2 = [dum("p", 2.5, 1, "TS")] + [fet("p", 2.5, 1, s, g) for s, g in (B, A, Am, Bm)] + \
         [dum("p", 2.5, 1, "TS")]
ROW_P1 = [fet("p", 6, 2, ["VDD", "OUTP", "VDD", "OUTP"], "CTRL", 3),
          fet("p", 8, 2, ["VDD", "TS", "VDD", "TS", "VDD"], "VBP", 4),
          fet("p", 2, 2, ["VDD", "RZG"], "VBP"),
          fet("p", 6, 2, ["OUTN", "VDD", "OUTN", "VDD"], "CTRL", 3)]
# CMFB switches, P side left, N side right: VCM and VREF (= VBP) in PA, outputs and CTRL in PB.
SW = [(["TP", "VCM"], "A"), (["BP", "VBP"], "A"), (["TP", "OUTP"], "B"), (["BP", "CTRL"], "B"),
      (["CTRL", "BN"], "B"), (["OUTN", "TN"], "B"), (["VBP", "BN"], "A"), (["VCM", "TN"], "A")]
ROW_PS = [fet("p", 0.5, 1, s, {"A": "P2B", "B": "P1B"}[g]) for s, g in SW]
ROW_NS = [fet("n", 0.3, 1, s, {"A": "P2", "B": "P1"}[g]) for s, g in SW]

# ---- Metal3 spines (x of each net's vertical wire; VSS joins the two p+ rings) ----
SPINE = {"OUTP": -6.0, "OUTN": 6.0, "CA": -3.0, "CB": 3.0, "DA": -1.8, "DB": 1.8, "RZG": -0.9,
         "RZS": 0.6, "CTRL": 0.0, "INP": -4.2, "INN": 4.2, "TS": 5.1, "VBP": -8.0, "VCM": -9.5,
         "TP": -15.0, "BP": -12.5, "TN": 15.0, "BN": 12.5, "VSS": -13.7}
spine_y = {n: [] for n in SPINE}
landing = {n: [] for n in SPINE}                       # spine ends on caps and rings
TRACKS = {}                                            # net: [(y, x1, x2)]
GAP, PITCH = 0.4, 0.6                                  # unit gap, track pitch


def width(d):
    return d["ng"] * (d["l"] + 0.38) + 0.30


def row(units, y0, gap=GAP):
    """Place a row with its source/drain tracks below and gate tracks above; return its box."""
    sd_nets = sorted({n for d in units for n in d["stripes"]})
    g_nets = sorted({d["gate"] for d in units})
    ya = y0 + PITCH * len(sd_nets) + 0.3               # Activ bottom
    wmax = max(d["w"] / d["ng"] for d in units)
    yg0 = ya + wmax + 0.9
    tr_sd = {n: ya - PITCH * (i + 1) for i, n in enumerate(sd_nets)}
    tr_g = {n: yg0 + PITCH * i for i, n in enumerate(g_nets)}
    span = {}
    x = x0 = -(sum(width(d) for d in units) + gap * (len(units) - 1)) / 2
    for d in units:
        place("nmos" if d["kind"] == "n" else "pmos",
              {"w": "%gu" % d["w"], "l": "%gu" % d["l"], "ng": "%d" % d["ng"]}, x, ya)
        for k, net in enumerate(d["stripes"]):        # stripe down to its track
            xs = x + 0.15 + k * (d["l"] + 0.38)
            box("Metal1", xs - 0.08, tr_sd[net] - 0.1, xs + 0.08, ya + 0.1)
            via(xs, tr_sd[net], "Metal1", "Metal2")
            span.setdefault(("sd", net), []).append(xs)
        for k in range(d["ng"]):                      # gate contact up to its track
            x1 = x + 0.34 + k * (d["l"] + 0.38)
            xg, yt = x1 + d["l"] / 2, ya + d["w"] / d["ng"]   # finger height w/ng
            box("GatPoly", x1, yt, x1 + d["l"], yt + 0.5)
            via(xg, yt + 0.35, "GatPoly", "Metal1")
            box("Metal1", xg - 0.15, yt + 0.25, xg + 0.15, tr_g[d["gate"]] + 0.1)
            via(xg, tr_g[d["gate"]], "Metal1", "Metal2")
            span.setdefault(("g", d["gate"]), []).append(xg)
        x += width(d) + gap
    if units[0]["kind"] == "p":                          # one pSD over the row (pSD.b)
        box("pSD", x0 - 0.18, ya - 0.3, -x0 + 0.18, ya + wmax + 0.3)
    tracks = [(n, y, span[("sd", n)]) for n, y in tr_sd.items()] + \
             [(n, y, span[("g", n)]) for n, y in tr_g.items()]
    return dict(tracks=tracks, box=(x0, y0, -x0, yg0 + PITCH * (len(g_nets) - 1) + 0.3))


def draw_tracks(rows, ring_x):
    """M2 tracks of a region's rows, each to its net's spine or to the ring's two sides."""
    for r in rows:
        for net, y, xs in r["tracks"]:
            xs = list(xs)
            if net in SPINE and net != "VSS":
                xs.append(SPINE[net])
                spine_y[net].append(y)
            for xr in ring_x.get(net, ()):
                xs.append(xr)
                via(xr, y, "Metal1", "Metal2")
            TRACKS.setdefault(net, []).append((y, min(xs), max(xs)))
            box("Metal2", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)


def ring(x1, y1, x2, y2, kind, wr=0.6):
    """Guard ring around a box: p+ tap (kind 'p') or n+ well tie ('n'), contacts on its centre."""
    for bx in ((x1 - wr, y1 - wr, x2 + wr, y1), (x1 - wr, y2, x2 + wr, y2 + wr),
               (x1 - wr, y1, x1, y2), (x2, y1, x2 + wr, y2)):
        box("Activ", *bx)
        box("Metal1", *bx)
        if kind == "p":
            box("pSD", bx[0] - 0.1, bx[1] - 0.1, bx[2] + 0.1, bx[3] + 0.1)
        nx, ny = int((bx[2] - bx[0] - 0.3) / 0.5), int((bx[3] - bx[1] - 0.3) / 0.5)
        for i in range(nx + 1):
            for j in range(ny + 1):
                cx = bx[0] + 0.15 + ((bx[2] - bx[0] - 0.3) - nx * 0.5) / 2 + i * 0.5
                cy = bx[1] + 0.15 + ((bx[3] - bx[1] - 0.3) - ny * 0.5) / 2 + j * 0.5
                box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    return (x1 - wr / 2, x2 + wr / 2)


def region(rows_units, y0, kind, net, gap=GAP):
    """Rows stacked from y0 inside one guard ring; returns its outer box and its centre line."""
    y, rows = y0 + 1.4, []
    for u in rows_units:
        r = row(u, y, gap)
        rows.append(r)
        y = r["box"][3] + 0.5
    xs = [abs(v) for r in rows for v in (r["box"][0], r["box"][2])]
    xs += [abs(SPINE[n]) for r in rows for n, _, _ in r["tracks"] if n in SPINE and n != "VSS"]
    hx = max(xs) + 0.8
    x1, x2, y1, y2 = -hx, hx, y0 + 0.6, y + 0.3
    rx = ring(x1, y1, x2, y2, kind)
    draw_tracks(rows, {net: rx})
    ob = (x1 - 0.6, y1 - 0.6, x2 + 0.6, y2 + 0.6)
    if kind == "n":
        box("NWell", ob[0] - 0.4, ob[1] - 0.4, ob[2] + 0.4, ob[3] + 0.4)
    return ob, (x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)


def mim(x, y, s):
    place("cmim", {"w": "%gu" % s, "l": "%gu" % s}, x, y)


def top_plate(net, x, y, yplate):
    """TopMetal1 strap from a cap's top plate at yplate to a Metal3 landing at (x, y)."""
    via(x, y, "Metal3", "TopMetal1", 2)
    box("TopMetal1", x - 0.82, min(y, yplate), x + 0.82, max(y, yplate))
    landing[net].append(y)


def bottom_plate(net, x, y, yplate):
    """Metal5 tab from a cap's bottom plate at yplate to a Metal3 landing at (x, y)."""
    via(x, y, "Metal3", "Metal5", 2)
    box("Metal5", x - 0.35, min(y, yplate), x + 0.35, max(y, yplate))
    landing[net].append(y)


# ---- Miller caps Cc (1.0 pF each), mirrored, at the bottom ----
CC, CX = 25.8, 1.5
mim(-CX - CC, 0, CC)
mim(CX, 0, CC)
for tnet, bnet in (("CA", "OUTP"), ("CB", "OUTN")):
    top_plate(tnet, SPINE[tnet], CC + 2.0, CC - 1.0)
    bottom_plate(bnet, SPINE[bnet], CC + 2.0, CC + 0.3)

# ---- NMOS core (second stage, Rz and replica, load quad) in one p+ ring ----
nbox, nring = region([ROW_N2, ROW_QUAD], CC + 3.2, "p", "VSS")
port("VSS", "Metal1", 0, nring[1])

# ---- Input pair in its own well (bulk TS), n+ ring on TS ----
ibox, _ = region([ROW_I1, ROW_I2], nbox[3] + 1.5, "n", "TS")

# ---- PMOS: tail, second-stage loads, replica source, CMFB switches in the VDD well ----
pbox, pring = region([ROW_P1, ROW_PS], ibox[3] + 3.0, "n", "VDD")
port("VDD", "Metal1", 0, pring[3])

# ---- CMFB NMOS switches in a p+ ring ----
sbox, sring = region([ROW_NS], pbox[3] + 1.5, "p", "VSS")

for y in (nring[3], sring[1]):                                # VSS: both p+ rings
    via(SPINE["VSS"], y, "Metal1", "Metal3")
    box("Metal2", SPINE["VSS"] - 0.2, y - 0.2, SPINE["VSS"] + 0.2, y + 0.2)
    landing["VSS"].append(y)

# ---- CMFB caps, mirrored: Cs_cm (5.7u) outside, Cc_cm (8.1u) beside the axis ----
yc = sbox[3] + 3.0
mim(-10.2, yc, 8.1)
mim(2.1, yc, 8.1)
mim(-18.0, yc, 5.7)
mim(12.3, yc, 5.7)
box("Metal5", -1.6, yc - 0.6, 1.6, yc + 8.7)              # CTRL: both Cc_cm bottom plates
bottom_plate("CTRL", 0.0, yc - 2.0, yc - 0.3)
for net, x in (("OUTP", -6.0), ("OUTN", 6.0), ("TP", -15.0), ("TN", 15.0)):
    top_plate(net, x, yc - 2.0, yc + 1.0)
for net, x in (("BP", -12.5), ("BN", 12.5)):
    bottom_plate(net, x, yc - 2.0, yc - 0.3)

# ---- Spines, with their vias onto the tracks ----
done = []
for net, vias in spine_y.items():
    x, ys = SPINE[net], vias + landing[net]
    assert len(ys) >= 2, net
    for d in done:                                       # no two spines too close
        assert abs(d[0] - x) >= 0.6 or max(ys) < d[1] or min(ys) > d[2], (net, d)
    done.append((x, min(ys), max(ys)))
    box("Metal3", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
    for y in vias:
        via(x, y, "Metal2", "Metal3")

# ---- Ports on metal in the top cell ----
for net in ("OUTP", "OUTN", "INP", "INN", "VBP", "VCM"):
    port(net, "Metal3", SPINE[net], min(spine_y[net]))       # on the spine's lowest via
for net in ("P1", "P1B", "P2", "P2B"):                     # the switches' gate tracks
    (y, x1, x2), = TRACKS[net]
    port(net, "Metal2", x1, y)
for net, tr in TRACKS.items():                             # two tracks: a spine or the ring
    assert len(tr) == 1 or net in SPINE or net == "VDD", net
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)

# ---- Picture (klayout ... -rd png=doc/ota1_layout.png): the drawn layout, with its caption ----
if globals().get("png"):
    view = pya.LayoutView()
    view.load_layout(OUT)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    bb = top.dbbox()
    note = pya.Annotation()
    note.style, note.outline = pya.Annotation.StyleLine, pya.Annotation.OutlineDiag
    note.p1, note.p2 = pya.DPoint(bb.left, bb.bottom - 4), pya.DPoint(bb.right, bb.bottom - 4)
    note.main_position, note.main_xalign = pya.Annotation.PositionCenter, pya.Annotation.AlignCenter
    note.fmt = "ota1 as drawn (layout/ota1.py), checked by: signoff run signoff/ota1.toml"
    view.insert_annotation(note)
    view.zoom_box(bb.enlarged(4, 8))
    view.save_image(png, 700, 1100)
