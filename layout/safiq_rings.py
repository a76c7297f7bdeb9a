#!/usr/bin/env python3
"""Draws the SAFIQ four-ring core (safiq_rings) from its schematic: python3 layout/safiq_rings.py OUT.gds"""
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "safiq_rings.spice"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20),
}
TEXT = {"met2": (69, 5), "met3": (70, 5)}

# Node channel order, one track a node, so that each track's neighbours sit 30 degrees away
NODE_ORDER = ["a0", "d2", "c1", "b0", "a2", "d1", "c0", "b2", "a1", "d0", "c2", "b1"]

GRID = 0.005
CUT = 0.17            # licon and mcon
CUT_PITCH = 0.36      # mcon spacing 0.19 sets it
STRIP = 0.29          # source or drain strip: 0.06 + licon + 0.06 to the gate
TRACK = 0.26          # met2 track
PITCH = 0.6           # track pitch; 0.34 between node tracks keeps their coupling down
TWIN_GAP = 0.33       # over the 0.27 diffusion spacing, so that two met3 stubs fit in each twin
TAIL_GAP = 0.3        # diffusion spacing between tails
TAIL_FINGER = 12.0    # tallest tail finger; taller ones put the far end of a tail over 15 um from its tap

cell = gdstk.Cell("safiq_rings")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def label(layer, text, x, y):
    number, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def cuts_along(length):
    """Offsets of licon/mcon rows along a strip of this length, centred"""
    count = max(1, int((length - 0.12 - CUT) / CUT_PITCH) + 1)
    span = (count - 1) * CUT_PITCH + CUT
    start = snap((length - span) / 2)
    return [start + k * CUT_PITCH for k in range(count)]


# Schematic devices: name -> nets, model and sizes
def read_schematic():
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        if not line.startswith("x"):
            continue
        words = line.split()
        sizes = dict(word.split("=") for word in words[6:])
        devices[words[0][1:]] = {
            "name": words[0][1:], "d": words[1], "g": words[2], "s": words[3], "model": words[5],
            "w": float(sizes["w"]), "l": float(sizes["l"]), "m": int(sizes.get("m", 1)),
        }
    return devices


class Row:
    """A row of devices whose source/drain stubs face one channel.
    edge: y of the diffusion edge on the channel side; sign +1 when the row grows upward."""

    def __init__(self, edge, sign):
        self.edge = edge
        self.sign = sign

    def y(self, v):
        return self.edge + self.sign * v

    def box(self, layer, x0, v0, x1, v1):
        rect(layer, x0, self.y(v0), x1, self.y(v1))


def strip_contacts(row, x, width, base=0.0):
    """licon, li, mcon over one strip at x (strip left edge) from v = base; returns met1's span in v"""
    offsets = [base + v for v in cuts_along(width)]
    first, last = offsets[0], offsets[-1] + CUT
    for v in offsets:
        row.box("licon", x + 0.06, v, x + 0.23, v + CUT)
        row.box("mcon", x + 0.06, v, x + 0.23, v + CUT)
    row.box("li", x + 0.06, first - 0.08, x + 0.23, last + 0.08)
    return first - 0.06, last + 0.06


def stub(row, x, v_from, y_to, via=True):
    """met1 from v_from on the strip at x to the track at y_to, with via1 there"""
    y_from = row.y(v_from)
    beyond = 0.16 if y_to > y_from else -0.16
    rect("met1", x + 0.015, y_from, x + 0.275, y_to + beyond)
    if via:
        rect("via1", x + 0.07, y_to - 0.075, x + 0.22, y_to + 0.075)


def via1(x, y):
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def riser(x, y_from, y_to):
    """met2 pad, via2 and met3 from y_from to a met2 track at y_to, with via2 and a pad there"""
    for y in (y_from, y_to):
        rect("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met3", x - 0.165, min(y_from, y_to) - 0.165, x + 0.165, max(y_from, y_to) + 0.165)


def node_stub(row, x, v_from, y_to, stack, x_met3):
    """met1 from the strip at x to a node track; on the side with a stack, met1 to the stack,
    then met3 over the other side's stubs to a via2 on the track"""
    if stack is None:
        stub(row, x, v_from, y_to)
        return
    stub(row, x, v_from, stack)
    for y in (stack, y_to):
        rect("met2", min(x + 0.015, x_met3 - 0.14), y - 0.185, x_met3 + 0.14, y + 0.185)
        rect("via2", x_met3 - 0.1, y - 0.1, x_met3 + 0.1, y + 0.1)
    rect("met3", x_met3 - 0.165, min(stack, y_to) - 0.165, x_met3 + 0.165, max(stack, y_to) + 0.165)


def twin(row, x, n_dev, p_dev, rows, y_gate, y_near, far_n, far_p, stack=None):
    """An inverter-like column: NMOS next to the node channel, its PMOS twin beyond, one shared gate.
    NMOS strips: node | gate | far; PMOS strips: far | gate | node. A met1 jog between the two joins
    the node strips; the NMOS far strip leaves on met2 over the PMOS.
    far_n, far_p: ("track", y) for a met1 stub to a track, or ("riser", y) for met3 to a tail segment."""
    wn, ln = n_dev["w"], n_dev["l"]
    wp, lp = p_dev["w"], p_dev["l"]
    vp = rows["vp"]
    rect("diff", x, row.y(0), x + 2 * STRIP + ln, row.y(wn))
    rect("diff", x, row.y(vp), x + 2 * STRIP + lp, row.y(vp + wp))
    row.box("poly", x + STRIP, -0.3, x + STRIP + ln, wn + 0.13)
    row.box("poly", x + STRIP, wn + 0.13, x + STRIP + lp, vp + wp + 0.13)

    # gate pad under the NMOS far strip: licon 0.19 off the diffusion, npc 0.1 round it
    gate = x + STRIP + ln + 0.06
    row.box("poly", x + STRIP, -0.56, gate + 0.25, -0.23)
    row.box("licon", gate, -0.48, gate + CUT, -0.31)
    row.box("mcon", gate, -0.48, gate + CUT, -0.31)
    row.box("npc", gate - 0.1, -0.58, gate + 0.27, -0.21)
    row.box("li", gate, -0.58, gate + CUT, -0.21)
    node_stub(row, gate - 0.06, -0.25, y_gate, stack, x + 0.775)

    strip_contacts(row, x, wn)
    n_far = x + STRIP + ln
    n_far_lo, _ = strip_contacts(row, n_far, wn)
    p_far_lo, _ = strip_contacts(row, x, wp, vp)
    p_near = x + STRIP + lp
    _, p_near_hi = strip_contacts(row, p_near, wp, vp)

    # node strips and the jog between them
    jog = rows["wn"] + 0.30
    row.box("met1", x + 0.015, jog, p_near + 0.275, jog + 0.26)
    node_stub(row, x, jog + 0.26, y_near, stack, x + 0.145)
    row.box("met1", p_near + 0.015, jog, p_near + 0.275, p_near_hi)

    # NMOS far strip: via1 at its top, met2 over the PMOS
    top = rows["top"]
    row.box("met1", n_far + 0.015, n_far_lo, n_far + 0.275, wn + 0.12)
    via1(n_far + 0.145, row.y(wn - 0.04))
    if far_n[0] == "track":
        row.box("met2", n_far + 0.015, wn - 0.2, n_far + 0.275, top + 0.235)
        via1(n_far + 0.145, row.y(top + 0.075))
        stub(row, n_far, top - 0.085, far_n[1])
    else:
        row.box("met2", n_far + 0.015, wn - 0.2, n_far + 0.275, top + 0.1)
        riser(x + 0.775, row.y(top + 0.1), far_n[1])
    if far_p[0] == "track":
        stub(row, x, p_far_lo, far_p[1])
    else:
        row.box("met1", x + 0.015, p_far_lo, x + 0.275, top + 0.26)
        via1(x + 0.145, row.y(top + 0.1))
        riser(x + 0.145, row.y(top + 0.1), far_p[1])


def tail_device(row, x, device, fingers, drain_y, source_y, gate_y):
    """Tail: fingers of equal width, sources on the even strips; gate strap on the outer side.
    Returns the x of every drain strip and the right edge."""
    w = device["w"] * device["m"] / fingers
    l = device["l"]
    right = x + fingers * (STRIP + l) + STRIP
    rect("diff", x, row.y(0), right, row.y(w))
    drains = []
    for k in range(fingers + 1):
        strip = x + k * (STRIP + l)
        low, high = strip_contacts(row, strip, w)
        if k % 2:
            drains.append(strip)
            stub(row, strip, high, drain_y)
        else:
            stub(row, strip, high, source_y)
        if k < fingers:
            row.box("poly", strip + STRIP, -0.13, strip + STRIP + l, w + 0.12)
    # gate strap and its contact over the first finger
    row.box("poly", x + STRIP, w + 0.12, right - STRIP, w + 0.57)
    centre = x + STRIP + l / 2
    row.box("licon", centre - 0.085, w + 0.26, centre + 0.085, w + 0.43)
    row.box("mcon", centre - 0.085, w + 0.26, centre + 0.085, w + 0.43)
    row.box("npc", centre - 0.185, w + 0.16, centre + 0.185, w + 0.53)
    row.box("li", centre - 0.085, w + 0.16, centre + 0.085, w + 0.53)
    gate_met = centre - 0.13
    rect("met1", gate_met, row.y(w + 0.2), gate_met + 0.26, gate_y + 0.16 * row.sign)
    rect("via1", gate_met + 0.055, gate_y - 0.075, gate_met + 0.205, gate_y + 0.075)
    return drains, right, w


def track(y, x0, x1):
    rect("met2", x0, y - TRACK / 2, x1, y + TRACK / 2)


def tap_strip(kind, x0, x1, y, rail_y, contacts):
    """Tap diffusion with li along it; met1 from the li to the rail at each contact x"""
    rect("tap", x0, y, x1, y + STRIP)
    rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + STRIP + 0.125)
    x = x0 + 0.12
    while x + CUT <= x1 - 0.12:
        rect("licon", x, y + 0.06, x + CUT, y + 0.23)
        x += CUT_PITCH
    rect("li", x0 - 0.02, y + 0.06, x - CUT_PITCH + CUT + 0.08, y + 0.23)
    for cx in contacts:
        rect("mcon", cx, y + 0.06, cx + CUT, y + 0.23)
        rect("met1", cx - 0.045, min(y, rail_y - 0.16), cx + 0.215, max(y + STRIP, rail_y + 0.16))
        rect("via1", cx + 0.01, rail_y - 0.075, cx + 0.16, rail_y + 0.075)


def main(out):
    devices = read_schematic()
    nodes = set(NODE_ORDER)

    def pair(n_name, p_name, tail_n=None, tail_p=None):
        return {"n": n_name, "p": p_name, "tail_n": tail_n, "tail_p": tail_p}

    rings = [pair(f"n_{r}{j}", f"p_{r}{j}") for r in "abcd" for j in range(3)]
    cross = [pair(f"nx_{k}{j}", f"px_{k}{j}") for k in ("ac", "ca", "bd", "db") for j in range(3)]
    mode = [pair(f"nm_{k}{j}", f"pm_{k}{j}", f"nmt_{k}{j}", f"pmt_{k}{j}")
            for j in range(3) for k in ("ab", "cb", "cd", "ad")]
    follow = [pair(f"fn_{k}{j}", f"fp_{k}{j}", f"tp_{k}{j}", f"tn_{k}{j}")
              for j in range(3) for k in ("ab", "cd", "cb", "ad", "da", "bc")]
    free = rings + cross
    every = rings + cross + mode + follow
    fingers_of = lambda device: int(-(-device["w"] * device["m"] // TAIL_FINGER))

    # Node channel: a shield each side of the twelve node tracks
    node_y = {}
    shield_low = 0.0
    for k, name in enumerate(reversed(NODE_ORDER)):
        node_y[name] = shield_low + (k + 1) * PITCH
    shield_high = shield_low + 13 * PITCH

    # Distances outward from the NMOS inputs' edge, the same on both sides
    wn = max(devices[t["n"]]["w"] for t in every)
    wp = max(devices[t["p"]]["w"] for t in every)
    vp = wn + 0.75
    top = vp + wp + 0.25
    ntap = top + 0.5
    channel = [ntap + STRIP + 0.6 + k * PITCH for k in range(5)]
    low_tail_edge = channel[-1] + TAIL_FINGER + 1.0
    ptap = low_tail_edge + 0.4
    outer = [ptap + 0.9 + k * PITCH for k in range(4)]
    high_tail_edge = outer[-1] + 0.7
    ntap_out = high_tail_edge + TAIL_FINGER + 0.9
    bias_out = [ntap_out + STRIP + 0.6 + k * PITCH for k in range(3)]
    rail_out = bias_out[-1] + PITCH
    rows = {"wn": wn, "vp": vp, "top": top}

    straps = {"vss": [], "vosc": [], "vbn_fb": [], "vbp_fb": [], "vbn_e": [], "vbn_l": [],
              "vbp_e": [], "vbp_l": []}
    straps["vss"] += [shield_low, shield_high]
    x_end = 0.0
    extents = []
    sides = ((+1, shield_high + 1.8), (-1, shield_low - 1.8))
    for side, (sign, edge) in enumerate(sides):
        row = Row(edge, sign)
        y = row.y
        # the lower twins reach the node tracks on met3, over the upper twins' met1 stubs
        stack = None if sign > 0 else shield_low - 0.7
        y_vosc, y_vss = y(channel[0]), y(channel[1])
        bias_in = {"vbn_l": y(channel[2]), "vbn_e": y(channel[3]), "vbn_fb": y(channel[4])}
        y_local_n, y_vss_tail, y_local_p, y_vosc_tail = (y(d) for d in outer)
        bias_high = {"vbp_l": y(bias_out[0]), "vbp_e": y(bias_out[1]), "vbp_fb": y(bias_out[2])}
        low_tails = Row(y(low_tail_edge), -sign)
        high_tails = Row(y(high_tail_edge), sign)
        straps["vosc"] += [y_vosc, y_vosc_tail, y(rail_out)]
        straps["vss"] += [y_vss, y_vss_tail]
        for name, value in list(bias_in.items()) + list(bias_high.items()):
            straps[name].append(value)

        # Mode twins under their tails with free twins beside them, then the followers
        # each side gets two of the four mode groups, one strong (ab, cd) and one weak (cb, ad)
        my_mode = [item for k, item in enumerate(mode) if (k % 4 in (0, 3)) == (side == 0)]
        my_follow, my_free = follow[side::2], free[side::2]
        order = []
        for item in my_mode:
            order.append(item)
            order.extend(my_free[:1])
            del my_free[:1]
        for k, item in enumerate(my_follow):
            order.append(item)
            if k % 2 == 1 and my_free:
                order.append(my_free.pop(0))
        order.extend(my_free)

        x_twin = x_low = x_high = 0.0
        lvt_runs = []
        for item in order:
            n_dev, p_dev = devices[item["n"]], devices[item["p"]]
            x = max(x_twin, x_low, x_high) if item["tail_n"] else x_twin
            x_twin = x + 2 * STRIP + max(n_dev["l"], p_dev["l"]) + TWIN_GAP
            node = n_dev["d"] if n_dev["d"] in nodes else n_dev["s"]
            assert n_dev["g"] == p_dev["g"] and node in (p_dev["d"], p_dev["s"]), item
            if not item["tail_n"]:
                twin(row, x, n_dev, p_dev, rows, node_y[n_dev["g"]], node_y[node],
                     ("track", y_vss), ("track", y_vosc), stack)
            else:
                # NMOS tails (mode NMOS, follower NMOS) in the lower tail row, PMOS in the upper
                is_mode = item["n"].startswith("nm_")
                low = devices[item["tail_n"] if is_mode else item["tail_p"]]
                high = devices[item["tail_p"] if is_mode else item["tail_n"]]
                far_n = ("riser", y_local_n if is_mode else y_local_p)
                far_p = ("riser", y_local_p if is_mode else y_local_n)
                twin(row, x, n_dev, p_dev, rows, node_y[n_dev["g"]], node_y[node], far_n, far_p, stack)
                risers = {far_n[1]: x + 0.775, far_p[1]: x + 0.145}
                drains, right, _ = tail_device(low_tails, x, low, fingers_of(low), y_local_n,
                                               y_vss_tail, bias_in[low["g"]])
                track(y_local_n, min(risers[y_local_n] - 0.14, x), drains[-1] + 0.305)
                x_low = right + TAIL_GAP
                drains, right, _ = tail_device(high_tails, x, high, fingers_of(high), y_local_p,
                                               y_vosc_tail, bias_high[high["g"]])
                track(y_local_p, min(risers[y_local_p] - 0.14, x), drains[-1] + 0.305)
                x_high = right + TAIL_GAP
            if n_dev["model"].endswith("_lvt"):
                right = x + 2 * STRIP + n_dev["l"]
                if lvt_runs and x - lvt_runs[-1][1] < 1.0:
                    lvt_runs[-1] = (lvt_runs[-1][0], right, max(lvt_runs[-1][2], n_dev["w"]))
                else:
                    lvt_runs.append((x, right, n_dev["w"]))
        extents.append((row, low_tails, high_tails, lvt_runs))
        x_end = max(x_end, x_twin, x_low, x_high)

    # Wells, implants, threshold layers and taps of each side
    x_min = -0.6
    for row, low_tails, high_tails, lvt_runs in extents:
        y = row.y
        row.box("nsdm", x_min, -0.125, x_end, wn + 0.125)
        row.box("psdm", x_min, vp - 0.125, x_end, vp + wp + 0.125)
        row.box("lvtn", x_min, vp - 0.25, x_end, vp + wp + 0.25)
        row.box("nwell", x_min - 0.4, vp - 0.3, x_end + 0.4, ntap + STRIP + 0.3)
        for x0, x1, height in lvt_runs:
            row.box("lvtn", x0 - 0.1, -0.25, x1 + 0.1, height + 0.25)
        low_tails.box("nsdm", x_min, -0.125, x_end, TAIL_FINGER + 0.125)
        high_tails.box("psdm", x_min, -0.125, x_end, TAIL_FINGER + 0.125)
        high_tails.box("lvtn", x_min, -0.25, x_end, TAIL_FINGER + 0.25)
        high_tails.box("nwell", x_min - 0.4, -0.3, x_end + 0.4, ntap_out - high_tail_edge + STRIP + 0.3)
        shield = shield_high if row.sign > 0 else shield_low
        for kind, d, rail in (("p", -1.25, shield), ("n", ntap, y(channel[0])),
                              ("p", ptap, y(outer[1]))):
            y0 = min(y(d), y(d + STRIP))
            tap_strip(kind, x_min, x_end, y0, rail, [x_min + 0.1])
        y0 = min(y(ntap_out), y(ntap_out + STRIP))
        tap_strip("n", x_min, x_end, y0, y(rail_out), [x_min + 0.1])

    # Tracks; supplies and bias lines join on met3 straps at the left edge
    y_bottom = min(min(v) for v in straps.values()) - 0.6
    y_top = max(max(v) for v in straps.values()) + 0.6
    for k, (net, ys) in enumerate(straps.items()):
        x = -1.6 - 0.8 * k
        rect("met3", x - 0.2, y_bottom, x + 0.2, y_top)
        label("met3", net, x, y_top - 0.3)
        for y in ys:
            track(y, x - 0.185, x_end)
            rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
            rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    for name, y in node_y.items():
        track(y, x_min, x_end)
        label("met2", name, x_min + 0.2, y)

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell)
    library.write_gds(out)
    print(f"safiq_rings: {x_end + 1.6 + 0.8 * (len(straps) - 1) + 0.2:.1f} x {y_top - y_bottom:.1f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "build" / "gds" / "safiq_rings.gds"))
