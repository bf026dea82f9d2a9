# saat_ota: folded-cascode OTA with switched-capacitor CMFB
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as dv

# name: kind, w, l, fingers, drain, gate, source
DEVICES = {
    **{f"xmpb{k}": ("pfet_01v8", 1, 8, 1, "ib", "ib", "vdd") for k in range(1, 5)},
    "xmpr": ("pfet_01v8", 1, 8, 1, "nr", "ib", "vdd"),
    "xmpk": ("pfet_01v8", 1, 8, 1, "nk", "ib", "vdd"),
    "xmnr": ("nfet_01v8", 0.5, 8, 1, "nr", "nr", "vss"),
    "xmnq": ("nfet_01v8", 0.5, 8, 1, "nq", "nr", "vss"),
    "xmnk": ("nfet_01v8", 0.42, 20, 1, "nk", "nk", "vss"),
    "xmpq": ("pfet_01v8", 0.42, 20, 1, "nq", "nq", "vdd"),
    **{f"xmpt{k}": ("pfet_01v8", 1, 8, 1, "tail", "ib", "vdd") for k in range(1, 11)},
    **{f"xmp1{k}": ("pfet_01v8_lvt", 2.55, 4, 1, "fn", "inp", "tail") for k in "abcd"},
    **{f"xmp2{k}": ("pfet_01v8_lvt", 2.55, 4, 1, "fp", "inn", "tail") for k in "abcd"},
    **{f"xmns1_{k}": ("nfet_01v8", 0.5, 8, 1, "fp", "vctl", "vss") for k in range(1, 11)},
    **{f"xmns2_{k}": ("nfet_01v8", 0.5, 8, 1, "fn", "vctl", "vss") for k in range(1, 11)},
    "xmnc1": ("nfet_01v8_lvt", 2.5, 2.5, 4, "outp", "nk", "fp"),
    "xmnc2": ("nfet_01v8_lvt", 2.5, 2.5, 4, "outn", "nk", "fn"),
    "xmpc1": ("pfet_01v8", 2.5, 0.5, 8, "outp", "nq", "sp"),
    "xmpc2": ("pfet_01v8", 2.5, 0.5, 8, "outn", "nq", "sn"),
    **{f"xmps1_{k}": ("pfet_01v8", 1, 8, 1, "sp", "ib", "vdd") for k in range(1, 6)},
    **{f"xmps2_{k}": ("pfet_01v8", 1, 8, 1, "sn", "ib", "vdd") for k in range(1, 6)},
    "xmia": ("nfet_01v8", 0.42, 0.15, 1, "cm_ab", "cm_a", "vss"),
    "xmib": ("pfet_01v8", 0.84, 0.15, 1, "cm_ab", "cm_a", "vdd"),
    "xmic": ("nfet_01v8", 0.42, 0.15, 1, "cm_bb", "cm_b", "vss"),
    "xmid": ("pfet_01v8", 0.84, 0.15, 1, "cm_bb", "cm_b", "vdd"),
    "xmsa1": ("nfet_01v8_lvt", 0.42, 0.15, 1, "rpo", "cm_a", "vcm"),
    "xmsa2": ("pfet_01v8_lvt", 0.42, 0.35, 1, "rpo", "cm_ab", "vcm"),
    "xmsa3": ("nfet_01v8", 0.42, 0.5, 1, "rpc", "cm_a", "nr"),
    "xmsb1": ("nfet_01v8_lvt", 0.42, 0.15, 1, "rpo", "cm_b", "outp"),
    "xmsb2": ("pfet_01v8_lvt", 0.42, 0.35, 1, "rpo", "cm_bb", "outp"),
    "xmsb3": ("nfet_01v8", 0.42, 0.5, 1, "rpc", "cm_b", "vctl"),
    "xmsa4": ("nfet_01v8_lvt", 0.42, 0.15, 1, "rno", "cm_a", "vcm"),
    "xmsa5": ("pfet_01v8_lvt", 0.42, 0.35, 1, "rno", "cm_ab", "vcm"),
    "xmsa6": ("nfet_01v8", 0.42, 0.5, 1, "rnc", "cm_a", "nr"),
    "xmsb4": ("nfet_01v8_lvt", 0.42, 0.15, 1, "rno", "cm_b", "outn"),
    "xmsb5": ("pfet_01v8_lvt", 0.42, 0.35, 1, "rno", "cm_bb", "outn"),
    "xmsb6": ("nfet_01v8", 0.42, 0.5, 1, "rnc", "cm_b", "vctl"),
}

# dummies: every terminal on the body net
DUMMY_N = ("nfet_01v8", 0.5, 8, 1)
DUMMY_P = ("pfet_01v8", 1, 8, 1)
DUMMY_PAIR = ("pfet_01v8_lvt", 2.55, 4, 1)

# rows from the bottom, the pair next to the inputs' stubs; sink and source units interleaved,
# the pair as ABBAABBA
ROWS = [
    [DUMMY_PAIR, "xmp1a", "xmp2a", "xmp2b", "xmp1b", "xmp1c", "xmp2c", "xmp2d", "xmp1d", DUMMY_PAIR],
    ["xmnc1", "xmnc2", "xmnk", "xmia", "xmic", "xmsa1", "xmsb1", "xmsa4", "xmsb4", "xmsa3", "xmsb3", "xmsa6", "xmsb6"],
    [DUMMY_N, "xmns1_1", "xmns2_1", "xmns2_2", "xmns1_2", "xmns1_3", "xmns2_3", "xmns2_4", "xmns1_4", DUMMY_N],
    [DUMMY_N, "xmns2_5", "xmns1_5", "xmns1_6", "xmns2_6", "xmnr", "xmns2_7", "xmns1_7", DUMMY_N],
    [DUMMY_N, "xmns1_8", "xmns2_8", "xmns2_9", "xmnq", "xmns1_9", "xmns1_10", "xmns2_10", DUMMY_N],
    ["xmpc1", "xmpc2", "xmpq", "xmib", "xmid", "xmsa2", "xmsb2", "xmsa5", "xmsb5", DUMMY_P, "xmpb1", "xmpb2", DUMMY_P],
    [DUMMY_P, "xmps1_1", "xmps2_1", "xmps1_2", "xmps2_2", "xmpt1", "xmpt2", "xmpt3", "xmpt4", DUMMY_P],
    [DUMMY_P, "xmpt5", "xmpt6", "xmpb3", "xmpr", "xmpk", "xmpb4", "xmpt7", "xmpt8", DUMMY_P],
    [DUMMY_P, "xmpt9", "xmps2_3", "xmps1_3", "xmps2_4", "xmps1_4", "xmps2_5", "xmps1_5", "xmpt10", DUMMY_P],
]

# capacitors under the first row: top plate net, bottom plate net, side
CAPS = [("xccp", "vctl", "outp", 4.85), ("xcrp", "rpc", "rpo", 3.39), ("xcrn", "rnc", "rno", 3.39), ("xccn", "vctl", "outn", 4.85)]

# seam stubs on the left edge (saat_core), and ports on the top edge
SEAM = {"vss": (0.5, 1.5), "vdd": (2.5, 3.5), "vcm": (4.75, 5.25), "inn": (6.75, 7.25),
        "inp": (8.75, 9.25), "outp": (10.75, 11.25), "outn": (12.75, 13.25)}
TOP_PORTS = ["ib", "cm_a", "cm_b"]

# risers nearest the devices, for the shortest tracks on the nets that set the loop
CLOSE = ["vctl", "outn", "outp", "inn", "inp", "fn", "fp"]
STUB = 2.0

TRACK = 0.3
TRACK_PITCH = 0.55
RISER = 0.4
RISER_PITCH = 0.9
RISER_X0 = 2.6
GAP = 0.1


def body(kind):
    return "vss" if dv.KINDS[kind]["channel"] == "n" else "vdd"


# Each row's sources, drains and taps drop in met1 to met2 tracks in the channel below it, and its
# gates rise to the channel above. A net with tracks in more than one channel, or a port, meets
# on a met3 riser left of the rows, so no met2 or met1 wire ever crosses a row.
def main(path):
    top = gdstk.Cell("saat_ota")
    cache = {}

    def device(key):
        if key not in cache:
            kind, w, l, fingers = key
            cache[key] = dv.mosfet(kind, w, l, fingers, gate="top", tap="left")
        return cache[key]

    # rows and the nets of each channel: gates of the row below, then sources and drains of the row above
    channels = [{"low": [], "high": []} for _ in range(len(ROWS) + 1)]
    placed_rows = []
    for index, row in enumerate(ROWS):
        entries = []
        for item in row:
            if isinstance(item, tuple):
                key, nets_of = item, None
            else:
                kind, w, l, fingers, drain, gate, source = DEVICES[item]
                key, nets_of = (kind, w, l, fingers), (drain, gate, source)
            entries.append((item, key, nets_of))
        high, gates = set(), set()
        for item, key, nets_of in entries:
            b = body(key[0])
            high |= {b} | ({nets_of[0], nets_of[2]} if nets_of else set())
            gates.add(nets_of[1] if nets_of else b)
        channels[index]["high"] = sorted(high)
        channels[index + 1]["low"] = sorted(gates)
        placed_rows.append(entries)
    channels[0]["low"] = sorted({n for c in CAPS for n in c[1:3]})

    # riser columns, for nets on more than one track and for ports
    where = {}
    for index, channel in enumerate(channels):
        for group in ("low", "high"):
            for net in channel[group]:
                where.setdefault(net, set()).add((index, group))
    risers = {net for net, places in where.items() if len(places) > 1 or net in SEAM or net in TOP_PORTS}
    order = sorted(risers - set(CLOSE)) + [net for net in CLOSE if net in risers]
    riser_x = {net: RISER_X0 + k * RISER_PITCH for k, net in enumerate(order)}
    x_devices = RISER_X0 + len(order) * RISER_PITCH + 1.5

    # capacitors along the bottom, below the first channel
    first_track = 15.0
    cap_top = first_track - 1.9
    x = x_devices
    cap_links = []
    for name, top_net, bottom_net, side in CAPS:
        cap = dv.mim(side, side, name=f"mim_{name}")
        plate = cap.bbox
        origin = (x - plate[0], cap_top - plate[3])
        top.add(gdstk.Reference(cap.cell, origin))
        plate = dv.shift(plate, *origin)
        cap_links.append((plate, top_net, bottom_net))
        x = plate[2] + 1.5
    x_caps_end = x

    # vertical plan: channel tracks, then the row above
    track_y = []
    y = first_track
    row_ys = []
    for index, channel in enumerate(channels):
        names = [("low", n) for n in channel["low"]] + [("high", n) for n in channel["high"]]
        ys = {}
        for k, item in enumerate(names):
            ys[item] = round(y + k * TRACK_PITCH, 3)
        track_y.append(ys)
        last = y + (len(names) - 1) * TRACK_PITCH
        if index < len(ROWS):
            row_y = dv.snap(last + 0.6)
            row_ys.append(row_y)
            height = max(device(key).bbox[3] for _, key, _ in placed_rows[index])
            y = dv.snap(row_y + height + 0.6)
        else:
            y_top_channel = last

    # place rows and collect terminals
    points = {}  # net -> list of (channel, x) via positions

    def drop(channel, group, net, box, upward):
        """met1 from a terminal to its track, and a via onto the track."""
        ty = track_y[channel][(group, net)]
        cx = (box[0] + box[2]) / 2
        if upward:
            dv.rect(top, "met1", cx - 0.115, box[1], cx + 0.115, ty)
        else:
            dv.rect(top, "met1", cx - 0.115, ty, cx + 0.115, box[3])
        dv.via_stack(top, cx, ty, "met1", "met2")
        points.setdefault((channel, group, net), []).append(cx)

    x_right = x_caps_end
    for index, entries in enumerate(placed_rows):
        x = x_devices
        row_y = row_ys[index]
        wells = []
        for item, key, nets_of in entries:
            dev = device(key)
            ox = x - dev.bbox[0]
            terms = dv.place_at(top, dev, ox, row_y)
            b = body(key[0])
            drain, gate, source = nets_of if nets_of else (b, b, b)
            for k, box in enumerate(sorted(terms["s"] + terms["d"], key=lambda r: r[0])):
                drop(index, "high", source if k % 2 == 0 else drain, box, upward=False)
            for box in terms["b"]:
                drop(index, "high", b, box, upward=False)
            for box in terms["g"]:
                drop(index + 1, "low", gate, box, upward=True)
            if dev.well is not None:
                wells.append(dv.shift(dev.well, ox, row_y))
            x = ox + dev.bbox[2] + GAP
        x_right = max(x_right, x)
        if wells:
            dv.rect(top, "nwell", min(w[0] for w in wells), min(w[1] for w in wells), max(w[2] for w in wells), max(w[3] for w in wells))

    # capacitor plates to channel 0: bottom plate by a met3 tab, top plate by met4 to a met3 island
    for plate, top_net, bottom_net in cap_links:
        tab_x = plate[0] + 0.25
        ty = track_y[0][("low", bottom_net)]
        dv.rect(top, "met3", plate[0], plate[3] - 0.1, plate[0] + 0.5, ty + 0.25)
        dv.via_stack(top, tab_x, ty, "met2", "met3")
        points.setdefault((0, "low", bottom_net), []).append(tab_x)
        island_x = plate[2] - 0.4
        ty = track_y[0][("low", top_net)]
        dv.via_stack(top, island_x, ty, "met2", "met4")
        dv.rect(top, "met4", island_x - 0.25, plate[3] - 0.5, island_x + 0.25, ty + 0.25)
        points.setdefault((0, "low", top_net), []).append(island_x)

    # tracks
    for (channel, group, net), xs in points.items():
        ty = track_y[channel][(group, net)]
        left = riser_x[net] if net in risers else min(xs)
        dv.rect(top, "met2", left - 0.2, ty - TRACK / 2, max(xs) + 0.2, ty + TRACK / 2)
        if net in risers:
            dv.via_stack(top, riser_x[net], ty, "met2", "met3")

    # cell outline
    width = dv.snap(x_right + 1.0)
    height = dv.snap(max(y_top_channel, row_ys[-1]) + 2.5)

    # risers, seam stubs and top ports
    for net in risers:
        xs = riser_x[net]
        ys = [track_y[c][(g, net)] for (c, g) in where[net]]
        if net in SEAM:
            y0, y1 = SEAM[net]
            ys.append((y0 + y1) / 2)
            dv.rect(top, "met2", 0, y0, max(STUB, xs + 0.2), y1)
            dv.via_stack(top, xs, (y0 + y1) / 2, "met2", "met3")
            dv.label(top, "met2", net, 0.5, (y0 + y1) / 2)
        if net in TOP_PORTS:
            yt = height - 1.2
            ys.append(yt)
            dv.via_stack(top, xs, yt, "met2", "met3")
            dv.rect(top, "met2", xs - 0.15, yt, xs + 0.15, height)
            dv.label(top, "met2", net, xs, height - 0.1)
        dv.rect(top, "met3", xs - RISER / 2, min(ys) - 0.25, xs + RISER / 2, max(ys) + 0.25)

    dv.boundary(top, 0, 0, width, height)
    dv.write(path, top)


if __name__ == "__main__":
    main(sys.argv[1])
