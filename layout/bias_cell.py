import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import Box, LayoutError, begin, guard_ring, snap  # noqa: E402

NWELL = (31, 0)
GAP = 1.6
CHANNEL = 4.0
VIA = 0.19
COLUMNS = 3
# vg1 for every M1, then vb2_k for M2 and vb3_k for M3 of column k, each with its mirror and replica
OUTPUTS = ("vg1", *(f"vb2_{k}" for k in range(COLUMNS)), *(f"vb3_{k}" for k in range(COLUMNS)))
BRANCHES = tuple((port, f"mp{port[1:]}", f"mr{port[1:]}") for port in OUTPUTS)
# nmos that sit in a gap of the pmos row get this much room on each side
ROOM = 1.2

NAME, OUTPUT, size, drawing = begin("bias_cell")


def check(name):
    entry = size.get(name)
    if not isinstance(entry, dict) or any(key not in entry for key in ("w", "l")):
        raise LayoutError(f"cells.{NAME}.{name} is missing or has no w and l")
    return entry


def via1(x, y):
    """One Via1 cut centred on (x, y), with Metal1 and Metal2 pads around it."""
    x, y = snap(x), snap(y)
    drawing.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    drawing.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    drawing.box("Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def transistor(kind, x, edge, entry, flip=False, shorted=False):
    """A MOS PCell whose active starts at x and has its gate side at edge.

    The gate strap lies on the gate side (above for nmos, below for a flipped pmos), the source bar on the far side
    and the drain bar on Metal2 beyond the strap. A shorted device (a capacitor) takes its drains to the source bar."""
    fingers = int(entry["ng"])
    finger = entry["w"] / fingers
    if abs(finger * 100 - round(finger * 100)) > 1e-6 or finger < 0.3:
        raise LayoutError(f"finger width {finger:.4f} um must be a multiple of 10 nm and at least 0.3 um")
    model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    y0 = edge if flip else edge - finger
    device = drawing.pcell(kind, {"model": model, "w": f"{entry['w']:.3f}u", "l": f"{entry['l']:.3f}u",
                                  "ng": fingers}, x, y0)
    active = max(device.shapes("Activ"), key=lambda box: (box.x2 - box.x1) * (box.y2 - box.y1))
    strips = sorted((box for box in device.shapes("Metal1")), key=lambda box: box.x1)
    unique = []
    for box in strips:
        if not unique or abs(box.x1 - unique[-1].x1) > 1e-6:
            unique.append(box)
    polys = sorted(device.shapes("GatPoly"), key=lambda box: box.x1)
    sign = -1 if flip else 1
    gate_side = active.y1 if flip else active.y2
    far_side = active.y2 if flip else active.y1

    def band(a, b):
        return min(gate_side + sign * a, gate_side + sign * b), max(gate_side + sign * a, gate_side + sign * b)

    # gate strap, at least wide enough for one contact
    left, right = polys[0].x1, polys[-1].x2
    if right - left < 0.36:
        middle = (left + right) / 2
        left, right = middle - 0.18, middle + 0.18
    y1, y2 = band(0.18, 0.54)
    drawing.box("GatPoly", left, y1, right, y2)
    pitch = 0.36
    count = max(1, int((right - left - 0.14 + 0.2) // pitch))
    start = snap((left + right) / 2 - (count * pitch - 0.2) / 2)
    c1, c2 = band(0.28, 0.44)
    for n in range(count):
        drawing.box("Cont", start + n * pitch, c1, start + n * pitch + 0.16, c2)
    g1, g2 = band(0.23, 0.49)
    gate = drawing.box("Metal1", left, g1, right, g2)

    # sources to a bar on the far side
    sources = unique[0::2]
    drains = unique[1::2]
    if shorted:
        sources = unique
    for strip in sources:
        a, b = (far_side, far_side + 0.45) if flip else (far_side - 0.45, far_side)
        drawing.box("Metal1", strip.x1, a, strip.x2, b)
    a, b = (far_side + 0.45, far_side + 0.81) if flip else (far_side - 0.81, far_side - 0.45)
    source = drawing.box("Metal1", sources[0].x1, a, sources[-1].x2, b)

    # drains up to Metal2, beyond the strap
    drain = None
    if not shorted:
        d1, d2 = band(0.7, 1.1)
        # a short finger needs a wider column for the least Metal1 area
        half = 0.125 if active.y2 - active.y1 >= 0.4 else 0.16
        for strip in drains:
            column = drawing.box("Metal1", strip.cx - half, active.y1, strip.cx + half, active.y2)
            e1, e2 = band(0.0, 0.8)
            drawing.box("Metal2", column.x1, min(column.y1, e1), column.x2, max(column.y2, e2))
            drawing.via1_column(column)
        drain = drawing.box("Metal2", min(drains[0].cx - 0.125, right - 0.3), d1, max(drains[-1].cx + 0.125, right),
                            d2)
    outline = Box(min(active.x1, left), min(source.y1, (drain or gate).y1), max(active.x2, right),
                  max(source.y2, (drain or gate).y2))
    return {"gate": gate, "source": source, "drain": drain, "active": active, "bbox": outline, "right": right}


def diode(device):
    """Gate strap to drain bar, on a tab at the strap's right end."""
    gate, drain = device["gate"], device["drain"]
    x2 = device["right"]
    drawing.box("Metal1", x2 - 0.3, min(gate.y1, drain.y1), x2, max(gate.y2, drain.y2))
    via1(x2 - 0.15, drain.cy)


def resistor(kind, x, y, entry, rotation=0):
    x, y = snap(x), snap(y)
    device = drawing.pcell(kind, {"w": f"{entry['w']:.3f}u", "l": f"{entry['l']:.3f}u", "b": 0}, x, y, rotation)
    pads = sorted(device.shapes("Metal1"), key=lambda box: (box.x1, box.y1))
    return {"first": pads[0], "second": pads[-1], "bbox": device.bbox()}


def join(upper, lower, x_at):
    """Metal2 from a pmos drain bar down to an nmos drain bar at x_at."""
    drawing.box("Metal2", x_at - 0.2, lower.y1, x_at + 0.2, upper.y2)


def overlap(a, b):
    low, high = max(a.x1, b.x1), min(a.x2, b.x2)
    if high - low < 0.4:
        raise LayoutError(f"drain bars at {a} and {b} do not overlap")
    return (low + high) / 2


def meet(upper, lower):
    """Where a pmos drain bar joins the nmos bar under it; a short bar is first run on to meet the other."""
    if min(upper.x2, lower.x2) - max(upper.x1, lower.x1) < 0.4:
        x1, x2 = min(upper.x1, lower.x1), max(upper.x2, lower.x2)
        lower = drawing.box("Metal2", x1, lower.y1, x2, lower.y2)
    return overlap(upper, lower)


def line(y, x1, x2):
    """A Metal1 run across the channel between the rows."""
    return drawing.box("Metal1", min(x1, x2) - 0.2, y - 0.2, max(x1, x2) + 0.2, y + 0.2)


def stub(gate, x, y):
    """Metal1 from a gate strap at x to a channel run at y."""
    drawing.box("Metal1", x - 0.15, min(gate.cy, y), x + 0.15, max(gate.cy, y))


def riser(x, y1, y2):
    drawing.box("Metal2", x - 0.2, min(y1, y2), x + 0.2, max(y1, y2))


for name in ("mn1", "mn2", "mn3", "mp1", "mp2", "ma1", "ma2", "ma3", "ma4",
             *(device for branch in BRANCHES for device in branch[1:]), "ms1", "ms2", "ms3", "mcas",
             "rb", "rs", "rd", "ra", "rcas"):
    check(name)

# rows: nmos with the gate side up at y = 0, pmos above the channel with the gate side down
n_edge = 0.0
p_edge = n_edge + 1.1 + CHANNEL + 1.1

# channel runs, from the nmos row up: the start-up node, d2 and the amplifier's output
st_y = n_edge + 1.1 + 0.8
d2_y = st_y + 1.1
vp_y = d2_y + 1.1


def span(entry):
    """Width of a MOS PCell's active: a 0.3 um contact strip beside every gate, 0.04 um either side of it."""
    fingers = int(entry["ng"])
    return 0.3 * (fingers + 1) + fingers * (entry["l"] + 0.08)


def room(entry):
    return span(entry) + 2 * ROOM


# pmos row: the amplifier's load, the start-up pull-up, the core mirror and the output mirrors, with gaps for ms3
# under the load and mn3 beside mn2
p = {}
cursor = 0.0
gaps = {"ma3": GAP + room(size["ms3"]) + span(size["ma2"]), "mp2": GAP + room(size["mn3"]) + size["rd"]["l"]}
for name in ("ma3", "ma4", "ms1", "mp2", "mp1", *(mirror for _, mirror, _ in BRANCHES)):
    p[name] = transistor("pmos", cursor, p_edge, size[name], flip=True)
    cursor = p[name]["bbox"].x2 + gaps.get(name, GAP)

# nmos row: each device under the pmos it takes its drain from, ms3 beside ma1, ms2 under ms1 and mn3 in the gap
placed = {}


def place_n(name, x, shorted=False):
    placed[name] = transistor("nmos", x, n_edge, size[name], shorted=shorted)
    return placed[name]


place_n("ma2", p["ma3"]["drain"].x1)
place_n("ma1", p["ma4"]["drain"].x1)
place_n("ms3", placed["ma1"]["bbox"].x1 - ROOM - span(size["ms3"]))
place_n("ms2", p["ms1"]["active"].x1 + 3.0)
place_n("mn2", p["mp2"]["drain"].x1)
place_n("mn3", placed["mn2"]["bbox"].x2 + ROOM)
place_n("mn1", p["mp1"]["drain"].x1)
for _, mirror, replica in BRANCHES:
    place_n(replica, p[mirror]["drain"].x1)
row = sorted(placed.values(), key=lambda device: device["bbox"].x1)
for first, second in zip(row, row[1:]):
    if second["bbox"].x1 - first["bbox"].x2 < 1.0:
        raise LayoutError("two nmos of the lower row come closer than 1 um")

# cascode gate decoupler and its feed, right of everything
right_edge = max(device["bbox"].x2 for device in (*p.values(), *placed.values())) + 3.0
placed["mcas"] = transistor("nmos", right_edge, n_edge, size["mcas"], shorted=True)
feed = resistor("rppd", placed["mcas"]["bbox"].x2 + 3.0, n_edge + 2.0, size["rcas"])

# gate buses: vp along the mirror straps, vn along the nmos straps from ma1 to mn1, am across the load
last = p[BRANCHES[-1][1]]["gate"]
vp = drawing.box("Metal1", p["mp2"]["gate"].x1, p["mp2"]["gate"].y1, last.x2, p["mp2"]["gate"].y2)
vn = drawing.box("Metal1", placed["ma1"]["gate"].x1, placed["ma1"]["gate"].y1, placed["mn1"]["gate"].x2,
                 placed["ma1"]["gate"].y2)
drawing.box("Metal1", p["ma3"]["gate"].x1, p["ma3"]["gate"].y1, p["ma4"]["gate"].x2, p["ma3"]["gate"].y2)
diode(p["ma3"])
for name in ("mn1", *(replica for _, _, replica in BRANCHES)):
    diode(placed[name])

# drains between the rows
joins = {}
for upper, lower in (("ma3", "ma2"), ("ma4", "ma1"), ("mp2", "mn2"), ("mp1", "mn1")):
    joins[lower] = meet(p[upper]["drain"], placed[lower]["drain"])
    join(p[upper]["drain"], placed[lower]["drain"], joins[lower])
outputs = {}
for port, mirror, replica in BRANCHES:
    upper, lower = p[mirror]["drain"], placed[replica]["drain"]
    at = meet(upper, lower)
    join(upper, lower, at)
    outputs[port] = Box(at - 0.2, lower.y2, at + 0.2, upper.y1)

# start-up kick: ms3's drain bar runs on into ma1's, both on vp
ms3, ma1, ma2 = placed["ms3"], placed["ma1"], placed["ma2"]
drawing.box("Metal2", ms3["drain"].x1, ms3["drain"].y1, ma1["drain"].x1 + 0.4, ms3["drain"].y2)

# amplifier output to the mirror gates
line(vp_y, joins["ma1"], p["mp2"]["gate"].x1 + 0.3)
via1(joins["ma1"], vp_y)
stub(p["mp2"]["gate"], p["mp2"]["gate"].x1 + 0.3, vp_y)

# d2 from the mn2 join to ma2's gate
line(d2_y, ma2["gate"].x1 + 0.3, joins["mn2"])
via1(joins["mn2"], d2_y)
stub(ma2["gate"], ma2["gate"].x1 + 0.3, d2_y)

# start-up node: ms1's drain, ms2's drain and ms3's gate on the lowest run
ms1, ms2 = p["ms1"], placed["ms2"]
st_drop = ms1["drain"].x1 + 0.2
line(st_y, ms3["gate"].x1 + 0.3, st_drop)
stub(ms3["gate"], ms3["gate"].x1 + 0.3, st_y)
riser(st_drop, st_y, ms1["drain"].y2)
via1(st_drop, st_y)
riser(ms2["drain"].x2 - 0.2, ms2["drain"].y1, st_y)
via1(ms2["drain"].x2 - 0.2, st_y)

# ground rail, the core's degeneration and the row of long resistors under it
rail_y = min(device["source"].y1 for device in placed.values()) - max(10.0, size["rb"]["l"] + 4.0)
mn2, mn3 = placed["mn2"], placed["mn3"]
rb = resistor("rppd", mn2["source"].cx - size["rb"]["w"] / 2, rail_y + 1.2, size["rb"])
drawing.box("Metal1", rb["second"].x1, rb["second"].y1, rb["second"].x2, mn2["source"].y2)
drawing.box("Metal1", rb["first"].x1, rail_y, rb["first"].x2, rb["first"].y2)
drawing.box("Metal1", mn2["source"].x2 - 0.1, mn2["source"].y1, mn3["source"].x1 + 0.1, mn2["source"].y2)
left = min(device["bbox"].x1 for device in (*p.values(), *placed.values())) - 1.5
gap_d2 = snap((placed["ms2"]["bbox"].x2 + mn2["bbox"].x1) / 2)
gap_vn = snap((mn3["bbox"].x2 + placed["mn1"]["bbox"].x1) / 2)
tie = resistor("rhigh", gap_d2 + 0.28, rail_y - 2.0, size["rd"], rotation=3)
shunt = resistor("rppd", gap_vn + 0.28, rail_y - 4.0, size["rs"], rotation=3)
tail = resistor("rppd", left + 2.0, rail_y - 6.0, size["ra"], rotation=3)
if tie["second"].cx > gap_vn - 0.5:
    raise LayoutError(f"rd is {size['rd']['l']:g} um long and reaches past the gap left of mn1")
# the shunt can reach past the rows, and the rail runs on to its far end
rail = drawing.box("Metal1", left, rail_y - 0.6, max(feed["bbox"].x2, shunt["bbox"].x2, tail["bbox"].x2) + 1.0,
                   rail_y)
for name, device in placed.items():
    if name not in ("mn2", "mn3", "ma1", "ma2"):
        drawing.box("Metal1", device["source"].x1, rail_y - 0.1, device["source"].x2, device["source"].y2)

# rd from d2 to vn, rs from vn to the rail, each end up through a gap of the nmos row
riser(gap_d2, tie["first"].cy, d2_y)
via1(gap_d2, tie["first"].cy)
via1(gap_d2, d2_y)
drawing.box("Metal1", gap_d2, d2_y - 0.2, joins["mn2"], d2_y + 0.2)
riser(gap_vn, shunt["first"].cy, vn.cy)
via1(gap_vn, tie["second"].cy)
via1(gap_vn, shunt["first"].cy)
via1(gap_vn, vn.cy)
drawing.box("Metal1", tie["second"].x1, tie["second"].y1, gap_vn + 0.15, tie["second"].y2)
drawing.box("Metal1", shunt["first"].x1, shunt["first"].y1, gap_vn + 0.15, shunt["first"].y2)
drawing.box("Metal1", shunt["second"].x1, shunt["second"].y1, shunt["second"].x2, rail_y - 0.5)

# amplifier tail: both sources on Metal2 under the row, and ra from there to the rail
tail_y = ma2["source"].y1 - 1.5
for device in (ma2, ma1):
    x = device["source"].cx
    via1(x, device["source"].cy)
    riser(x, tail_y, device["source"].cy)
drawing.box("Metal2", ma2["source"].cx - 0.2, tail_y - 0.2, ma1["source"].cx + 0.2, tail_y + 0.2)
tail_x = tail["first"].cx
drawing.box("Metal2", tail_x - 0.2, tail_y - 0.2, ma2["source"].cx, tail_y + 0.2)
riser(tail_x, tail["first"].cy, tail_y)
via1(tail_x, tail["first"].cy)

# ms1's gate to ms2's source, down beside ms2
drop_x = ms2["bbox"].x1 - 0.5
via1(drop_x, ms1["gate"].cy)
riser(drop_x, ms2["source"].cy, ms1["gate"].cy)
via1(drop_x, ms2["source"].cy)
drawing.box("Metal1", drop_x - 0.15, ms2["source"].y1, ms2["source"].x1 + 0.1, ms2["source"].y2)

# supply rail, well tie and the well
top = max(device["source"].y2 for device in p.values())
vdd_rail = drawing.box("Metal1", left, top + 0.6, feed["bbox"].x2 + 1.0, top + 1.2)
for device in p.values():
    drawing.box("Metal1", device["source"].x1, device["source"].y1, device["source"].x2, vdd_rail.y1 + 0.1)
well_left = min(device["active"].x1 for device in p.values()) - 1.0
well_right = max(device["active"].x2 for device in p.values()) + 1.0
tap = Box(well_left + 0.5, vdd_rail.y1 + 0.1, well_right - 0.5, vdd_rail.y2 - 0.1)
drawing.box("Activ", tap.x1, tap.y1, tap.x2, tap.y2)
count = int((tap.x2 - tap.x1 - 0.2) // 0.36)
for n in range(count):
    cx = tap.x1 + 0.12 + n * 0.36
    drawing.box("Cont", cx, tap.cy - 0.08, cx + 0.16, tap.cy + 0.08)
bottom_p = min(device["bbox"].y1 for device in p.values())
drawing.top.shapes(drawing.layout.layer(*NWELL)).insert(
    pya.Box(round(well_left * 1000), round((bottom_p - 0.6) * 1000), round(well_right * 1000),
            round((vdd_rail.y2 + 0.6) * 1000)))

# mn3's drain up the gap beside mp2 to the supply rail
lift_x = snap(p["mp2"]["bbox"].x2 + 0.8)
if abs(lift_x - gap_vn) < 0.8:
    raise LayoutError("mn3's supply riser and the vn riser share the gap beside mp2")
drawing.box("Metal2", mn3["drain"].x1, mn3["drain"].y1, lift_x + 0.2, mn3["drain"].y2)
riser(lift_x, mn3["drain"].y1, vdd_rail.cy)
via1(lift_x, vdd_rail.cy)

# cascode gate: the feed from the supply rail down to the decoupler's gate
drawing.box("Metal1", feed["second"].x1, feed["second"].y1, feed["second"].x2, vdd_rail.y2)
mcas = placed["mcas"]
drawing.box("Metal1", mcas["gate"].x1, mcas["gate"].y1, feed["first"].x2, mcas["gate"].y2)
drawing.box("Metal1", feed["first"].x1, mcas["gate"].y1, feed["first"].x2, feed["first"].y2)

# guard ring around all
content = [device["bbox"] for device in (*placed.values(), *p.values())] + [
    rb["bbox"], feed["bbox"], shunt["bbox"], tie["bbox"], tail["bbox"], rail, vdd_rail]
inner = Box(min(b.x1 for b in content), min(b.y1 for b in content), max(b.x2 for b in content),
            max(b.y2 for b in content)).grown(2.0)
ring = guard_ring(drawing, inner)
drawing.box("Metal1", rail.x1, inner.y1 - 0.1, rail.x1 + 0.6, rail.y2)
drawing.box("Metal1", tail["second"].x1, inner.y1 - 0.1, tail["second"].x2, tail["second"].y2)

# ports
drawing.port("Metal1", "vss", Box(ring.x1, ring.y1, ring.x1 + 0.8, ring.y1 + 0.8))
drawing.port("Metal1", "vdd", Box(vdd_rail.x1, vdd_rail.y1, vdd_rail.x1 + 1.0, vdd_rail.y2))
for port, box in outputs.items():
    drawing.label("Metal2", port, box.cx, box.cy)
drawing.port("Metal1", "vcas", feed["first"])

drawing.write(OUTPUT)
