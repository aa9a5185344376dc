# Pilnoa stage 1 layout: places IHP SG13G2 PCells (library SG13_dev) and draws every wire by
# coordinates. Run from the project's root: `make layout` (klayout -zz -r layout/stage1.py) writes
# build/layout/stage1.gds. Units are um.
#
# Floorplan (bottom to top): rows of transistors, each with substrate or well tap strips below and
# above it and a wiring channel above it; then the capacitor array.
# - Wiring: each device terminal (every source/drain strip, one gate pad) rises on Metal2 to its net's
#   Metal3 track in the channel over its row; a net used in several channels has one Metal4 spine
#   that joins its tracks. Tracks and spines are fixed per net in the tables below (no router).
# - Capacitor array: 8 active rows of 20 Cu1 units plus a centre column, in a ring of dummy units
#   (both plates on VSS). Rows alternate sides as P N N P N P P N (equal centroids of the two sides,
#   row-wise interleaving); the two Cf1 units sit at the centre (row 3: Cf1 P, row 4: Cf1 N) and the
#   other centre slots are left empty. Top plates (VG1P, VG1N) join on TopMetal1 only: a bar along
#   each row into a strap in the gap left (VG1P) or right (VG1N) of the array. Bottom plates (INP,
#   INN) join on Metal4 under each row's lower border (lower half) or over its upper border (upper
#   half) into a Metal4 strap in the same gap. The Cf1 bottom plates (X1N, X1P) leave through the
#   border between them and down the centre column on Metal3.
import os
import pya

# ---- Device sizes: schematic instance -> PCell, total W (um), L (um), units, fingers per unit ------
# Instances of ota1 are xota1/..., of the two dcfb1 xdcp/... (holds VG1P) and xdcn/... (VG1N).
# Units are parallel pieces of one schematic device (LVS merges them); their widths add up to W.
# Every finger keeps the schematic's width W/ng: the kit's models scale with the finger's width, and
# 28 um fingers in place of the sinks' 4 um ones left the first stage's outputs at ground (design notes).
SIZES = {
    # ota1: tail, input pair (hv PMOS), sinks, cascodes, folded sources, bias branch
    "XMT":   ("pmos",   52.0,  8.0, 1, 4),
    "XMTC":  ("pmos",    1.4,  4.0, 1, 1),
    "XMP1":  ("pmosHV", 800.0, 3.0, 8, 2),    # common centroid ABBAABBA over BAABBAAB
    "XMP2":  ("pmosHV", 800.0, 3.0, 8, 2),
    "XMSN":  ("nmos",   56.0, 40.0, 14, 1),   # interdigitated ABAB over BABA, dummies at the ends
    "XMSP":  ("nmos",   56.0, 40.0, 14, 1),
    "XMNCN": ("nmosHV", 20.0, 10.0, 1, 1),
    "XMNCP": ("nmosHV", 20.0, 10.0, 1, 1),
    "XMPCN": ("pmos",    4.0,  2.0, 1, 1),
    "XMPCP": ("pmos",    4.0,  2.0, 1, 1),
    "XMTN":  ("pmos",    3.0, 40.0, 1, 1),    # folded sources, AB with dummies
    "XMTP":  ("pmos",    3.0, 40.0, 1, 1),
    "XMBTD": ("pmos",    0.6, 40.0, 1, 1),
    "XMBTN": ("nmos",    1.6, 40.0, 1, 1),
    "XMBNP": ("pmos",    0.8,  8.0, 1, 1),
    "XMBNH": ("nmosHV",  5.4, 10.0, 1, 1),
    "XMBND": ("nmos",    2.0, 40.0, 1, 1),
    "XMBNE": ("nmos",    0.3, 200.0, 1, 1),
    "XMBPD": ("pmos",   0.15, 20.0, 1, 1),
    "XMBPN": ("nmos",    1.6, 40.0, 1, 1),
    # ota1: common-mode feedback, PMOS pairs each in its own well (design review, R13); the rows
    # re-place themselves when these sizes change
    "XMCT1": ("pmos",    1.6,  8.0, 1, 1),
    "XMCT2": ("pmos",    1.6,  8.0, 1, 1),
    "XMD1":  ("pmos",    1.0,  4.0, 1, 1),
    "XMD2":  ("pmos",    1.0,  4.0, 1, 1),
    "XMD3":  ("pmos",    1.0,  4.0, 1, 1),
    "XMD4":  ("pmos",    1.0,  4.0, 1, 1),
    "XMDA":  ("nmos",    1.0,  4.0, 1, 1),
    "XMDB":  ("nmos",    1.0,  4.0, 1, 1),
    "XMDM":  ("nmos",    1.0,  4.0, 1, 1),
    "XMDP":  ("pmos",    0.4,  4.0, 1, 1),
    "XCFF1": ("cmim",   11.6, 11.6, 1, 1),    # feedforward lead, outputs to VCMFB (W and L), 200 fF
    "XCFF2": ("cmim",   11.6, 11.6, 1, 1),
    # ota1: the CM loop's slow path (MDB a mirror at DC, MNS on cmb through a low-pass)
    "XMNS":  ("nmos",    2.0,  4.0, 1, 1),
    "XRCH":  ("rhigh",   0.5, 41.6, 1, 39),   # w, l of a segment, b bends: 5 MOhm
    "XRCI":  ("rhigh",   0.5, 41.6, 1, 39),
    "XCCH":  ("cmim",   25.8, 25.8, 4, 1),    # four 1 pF units
    "XCCI":  ("cmim",   25.8, 25.8, 2, 1),
    # dcfb1 (each of xdcp, xdcn): follower, pseudo-resistor chain, replica, fast replica (XMRF, XMQF), switches, boost follower
    "XMF":   ("nmos",    0.5,  4.0, 1, 1),
    "XMFS":  ("nmos",    4.2,  4.0, 1, 1),
    "XMR":   ("pmosHV",  0.3, 40.0, 1, 1),    # XMR1 ... XMR8
    "XMRR":  ("pmosHV", 34.0,  2.0, 1, 10),   # ten 3.4 um fingers
    "XMRF":  ("pmosHV",  3.4,  2.0, 1, 1),    # fast replica: one finger of XMRR's, in its well (LS)
    "XMQS":  ("nmosHV",  0.3, 30.0, 1, 1),
    "XMQF":  ("nmosHV",  3.0, 30.0, 1, 10),   # the fast replica's sink: ten XMQS units, beside it
    "XMSW":  ("nmosHV",  0.3,  0.5, 1, 1),
    "XMPRS": ("nmosHV",  0.3,  0.5, 1, 1),
    "XMFB":  ("nmos",    5.0,  4.0, 1, 10),
    "XMFBS": ("nmos",   42.0,  4.0, 1, 10),
    "XMFBE": ("nmosHV",  2.0,  0.5, 1, 1),
    # output switch (two mirrored units each: one source and one drain strip, X1P and X1N alike) and
    # the inverters that make its phases S1, S1B
    "XMON":  ("nmos",    4.0,  0.5, 2, 1),
    "XMOP":  ("pmos",    4.0,  0.5, 2, 1),
    "XMIAP": ("pmosHV",  0.3, 20.0, 1, 1),
    "XMIBP": ("pmosHV",  0.3, 20.0, 1, 1),
    "XMIAN": ("nmosHV",  0.3, 20.0, 1, 1),
    "XMIBN": ("nmosHV",  0.3, 20.0, 1, 1),
    # stage1's local bias devices
    "XMPREF": ("pmos",   2.0,  8.0, 1, 1),
    "XMNREF": ("nmos",   4.0, 40.0, 1, 1),
    "XMWP1":  ("pmos",   0.4, 16.0, 1, 1),
    "XMWN1":  ("nmos",   4.0,  4.0, 1, 1),
    "XMWP2":  ("pmos",  0.16, 16.0, 1, 1),
    "XMQN":   ("nmosHV", 120.0, 4.0, 1, 8),
    # dummies (all terminals on the bulk net, so LVS drops them)
    "DSINK": ("nmos",    4.0, 40.0, 1, 1),
    "DTOP":  ("pmos",    3.0, 40.0, 1, 1),
    "DCP":   ("pmos",    1.0,  4.0, 1, 1),
    "DCN":   ("nmos",    1.0,  4.0, 1, 1),
    "DCT":   ("pmos",    1.6,  8.0, 1, 1),
    "DPAIR": ("pmosHV", 50.0,  3.0, 1, 1),
    "DRR":   ("pmosHV",  3.4,  2.0, 1, 1),    # one XMRR finger, at both ends of the replica pair
}
CU_W = "14.09u"           # Cu1 = cap_cmim 14.09 x 14.09 um (300 fF)

# ---- Connections (drain, gate, source, bulk), from build/netlists/stage1.spice ------------------------
O = "xota1_"
NETS = {
    "XMT": (O+"tail", "IBP1", "VDD", "VDD"), "XMTC": (O+"tail", O+"VCMFB", "VDD", "VDD"),
    "XMP1": (O+"fn", "VG1P", O+"tail", O+"tail"), "XMP2": (O+"fp", "VG1N", O+"tail", O+"tail"),
    "XMSN": (O+"fn", "IBN1", "VSS", "VSS"), "XMSP": (O+"fp", "IBN1", "VSS", "VSS"),
    "XMNCN": ("X1N", O+"VBNC", O+"fn", "VSS"), "XMNCP": ("X1P", O+"VBNC", O+"fp", "VSS"),
    "XMPCN": ("X1N", O+"VBPC", O+"topn", "VDD"), "XMPCP": ("X1P", O+"VBPC", O+"topp", "VDD"),
    "XMTN": (O+"topn", O+"VBT", "VDD", "VDD"), "XMTP": (O+"topp", O+"VBT", "VDD", "VDD"),
    "XMBTD": (O+"VBT", O+"VBT", "VDD", "VDD"), "XMBTN": (O+"VBT", "IBN1", "VSS", "VSS"),
    "XMBNP": (O+"VBNC", "IBP1", "VDD", "VDD"), "XMBNH": (O+"VBNC", O+"VBNC", O+"nb1", "VSS"),
    "XMBND": (O+"nb1", O+"nb1", "VSS", "VSS"), "XMBNE": (O+"nb1", O+"VBNC", "VSS", "VSS"), "XMBPD": (O+"VBPC", O+"VBPC", "VDD", "VDD"),
    "XMBPN": (O+"VBPC", "IBN1", "VSS", "VSS"),
    "XMCT1": (O+"cs1", "IBP1", "VDD", "VDD"), "XMCT2": (O+"cs2", "IBP1", "VDD", "VDD"),
    "XMD1": (O+"cma", "X1P", O+"cs1", O+"cs1"), "XMD2": (O+"cmb", "VCM1", O+"cs1", O+"cs1"),
    "XMD3": (O+"cma", "X1N", O+"cs2", O+"cs2"), "XMD4": (O+"cmb", "VCM1", O+"cs2", O+"cs2"),
    "XMDA": (O+"cma", O+"cma", "VSS", "VSS"), "XMDB": (O+"cmb", O+"cmh", "VSS", "VSS"),
    "XMDM": (O+"VCMFB", O+"cma", "VSS", "VSS"), "XMDP": (O+"VCMFB", O+"VCMFB", "VDD", "VDD"),
    "XCFF1": (O+"VCMFB", "X1P"), "XCFF2": (O+"VCMFB", "X1N"),        # (top plate, bottom plate)
    "XMNS": (O+"tail", O+"cmi", "VSS", "VSS"),
    "XRCH": (O+"cma", O+"cmh"), "XRCI": (O+"cmb", O+"cmi"),            # (first, second terminal)
    "XCCH": (O+"cmh", O+"cmb"), "XCCI": (O+"cmi", "VSS"),
    "XMPREF": ("IBP1", "IBP1", "VDD", "VDD"), "XMNREF": ("IBN1", "IBN1", "VSS", "VSS"),
    "XMWP1": ("VBW", "IBP1", "VDD", "VDD"), "XMWN1": ("VBW", "VBW", "VSS", "VSS"),
    "XMWP2": ("VBQ", "IBP1", "VDD", "VDD"), "XMQN": ("VBQ", "VBQ", "VSS", "VSS"),
    "XMON": ("X1P", "S1", "X1N", "VSS"), "XMOP": ("X1P", "S1B", "X1N", "VDD"),
    "XMIAP": ("S1", "PORB", "VDD", "VDD"), "XMIAN": ("S1", "PORB", "VSS", "VSS"),
    "XMIBP": ("S1B", "POR", "VDD", "VDD"), "XMIBN": ("S1B", "POR", "VSS", "VSS"),
}
for side, x, vg, ls in (("p", "X1N", "VG1P", "LS1N"), ("n", "X1P", "VG1N", "LS1P")):
    D = "xdc%s_" % side
    NETS.update({side+k: v for k, v in {
        "XMF": ("VDD", x, ls, "VSS"), "XMFS": (ls, "VBW", "VSS", "VSS"),
        "XMRR": (D+"PRG", D+"PRG", ls, ls), "XMQS": (D+"PRG", "VBQ", "VSS", "VSS"),
        "XMSW": (vg, "POR", "LSB1", "VSS"), "XMPRS": (D+"PRG", "POR", D+"PRF", "VSS"),
        "XMRF": (D+"PRF", D+"PRF", ls, ls), "XMQF": (D+"PRF", "VBQ", "VSS", "VSS"),
        "XMFB": ("VDD", x, "LSB1", "VSS"), "XMFBS": ("LSB1", "VBW", D+"bsx", "VSS"),
        "XMFBE": (D+"bsx", "POR", "VSS", "VSS")}.items()})
    chain = [ls] + [D+"m%d" % i for i in range(1, 8)] + [vg]
    for i in range(1, 9):
        NETS[side+"XMR%d" % i] = (chain[i], D+"PRG", chain[i-1], ls)

# ---- Rows, bottom to top: groups of (kind n/p, bulk net, thick oxide, devices) ----------------------
# A device is "NAME" or "NAME.k" (unit k); "D:TYPE" is a dummy on the group's bulk net.
A, B = "XMP1.%d", "XMP2.%d"
def common_centroid(pattern, base, names=(A, B), ends="D:DPAIR", tap_every=0):
    """Units of two devices in the order of pattern (A, B), dummies at both ends, and a vertical
    well tap "T" after every tap_every units."""
    out, n = [ends], {"A": base[0], "B": base[1]}
    for i, ch in enumerate(pattern):
        if tap_every and i % tap_every == 0:
            out.append("T")
        out.append(names["AB".index(ch)] % n[ch]); n[ch] += 1
    return out + (["T"] if tap_every else []) + [ends]
S = ("XMSN.%d", "XMSP.%d")
CMFB_N = ["XCFF1", "D:DCN", "XMDB", "XMDA", "XMDM", "D:DCN", "XCFF2"]
ROWS = [
    [("n", "VSS", False, common_centroid("ABABABA", (0, 0), S, "D:DSINK") + ["XMBTN"])],
    [("n", "VSS", False, common_centroid("BABABAB", (4, 3), S, "D:DSINK") + ["XMBND"])],
    [("n", "VSS", False, common_centroid("BABABAB", (7, 7), S, "D:DSINK") + ["XMBPN"])],
    [("n", "VSS", False, common_centroid("ABABABA", (10, 11), S, "D:DSINK") + ["XMNREF"])],
    # the output switch's inverters at both ends, in a channel with no VG1 track
    [("n", "VSS", True, ["XMIAN"]),
     ("n", "VSS", False, ["pXMFBS", "pXMFB", "pXMFS", "pXMF", "XMON.0"] + CMFB_N + ["XMWN1"] +
                         ["XMON.1", "nXMF", "nXMFS", "nXMFB", "nXMFBS"]),
     ("n", "VSS", True, ["XMIBN"])],
    # the fast replica's sink XMQF, ten XMQS units (0.3 x 30 um each), beside XMQS: some 340 um a
    # side, so each dcfb1 has a row of its own; XMQS on the side of its spines, so that PRG's track
    # does not run along PRF's over XMQF
    # the slow path of CMFB1, its resistors at the centre, clear of the X1 spines' line
    [("n", "VSS", False, ["XCCH.0", "XCCH.1", "XRCH", "XMNS", "XRCI", "XCCH.2", "XCCH.3", "XCCI.0", "XCCI.1"])],
    [("n", "VSS", True, ["pXMQS", "pXMQF"])],
    [("n", "VSS", True, ["nXMQF", "nXMQS"])],
    [("n", "VSS", True, ["pXMSW", "pXMPRS", "pXMFBE", "XMNCN", "XMNCP", "XMBNH",
                         "XMQN", "nXMFBE", "nXMPRS", "nXMSW"]),
     ("n", "VSS", False, ["XMBNE"])],                                 # beside XMBNH
    [("p", "VDD", False, ["XMPREF", "XMWP1", "XMWP2", "XMT", "D:DTOP", "XMTN", "XMTP", "D:DTOP",
                          "XMBTD", "XMBPD", "XMBNP", "XMOP.0", "XMPCN", "XMPCP", "XMOP.1"]),
     ("p", "VDD", True, ["XMIAP", "XMIBP"])],
    [("p", O+"cs1", False, ["D:DCP", "XMD1", "XMD2", "D:DCP"]),       # CMFB pairs, one well each
     ("p", "VDD", False, ["D:DCT", "XMCT1", "XMCT2", "D:DCT", "XMTC", "XMDP"]),
     ("p", O+"cs2", False, ["D:DCP", "XMD4", "XMD3", "D:DCP"])],
    [("p", O+"tail", True, common_centroid("ABBAABBA", (0, 0), tap_every=2))],
    [("p", O+"tail", True, common_centroid("BAABBAAB", (4, 4), tap_every=2))],
    # replicas: XMRF beside XMRR's fingers, on the side of its dcfb1's spines, so that the PRF
    # track does not run along PRG's over XMRR
    [("p", "LS1N", True, ["D:DRR", "pXMRF", "pXMRR", "D:DRR"]),
     ("p", "LS1P", True, ["D:DRR", "nXMRR", "nXMRF", "D:DRR"])],
    [("p", "LS1N", True, ["pXMR1", "pXMR2", "pXMR3", "pXMR4"]),
     ("p", "LS1P", True, ["nXMR4", "nXMR3", "nXMR2", "nXMR1"])],
    [("p", "LS1N", True, ["pXMR8", "pXMR7", "pXMR6", "pXMR5"]),       # XMR8 (drain VG) outermost,
     ("p", "LS1P", True, ["nXMR5", "nXMR6", "nXMR7", "nXMR8"])],      # next to its VG spine
]
PORTS = ["VDD", "VSS", "INP", "INN", "X1P", "X1N", "VCM1", "POR", "PORB", "IBP1", "IBN1"]
# track order in a channel, top first: the VG nodes away from the outputs and from the followers'
# outputs (LS1N, LS1P), shielded by VSS
# VCMFB right under VSS, so that its other neighbour is the channel's first net by name, a DC bias
# (VBW, IBP1), never cma: 49 fF from cma to VCMFB cost the common-mode loop some 7 deg (design notes)
TRACK_FIRST = ["VG1P", "VG1N", "VSS", O+"VCMFB"]
TRACK_LAST = ["VDD", "LS1N", "LS1P", "X1P", "X1N"]
# pairs that never take neighbouring tracks: an empty track goes between them
APART = [{O+"cma", O+"VCMFB"}, {"VCM1", O+"VCMFB"}, {"VCM1", O+"cma"}, {O+"cma", O+"cmb"}, {O+"cma", O+"cmh"},
         {"xdcp_PRF", "xdcp_PRG"}, {"xdcn_PRF", "xdcn_PRG"}]
# spine order (sort names): VCMFB between the VSS and VBNC spines, each follower output (LS1N, LS1P)
# between its PRF and PRG spines, the DC node nb1 between cma and cmb (59 fF from cma to cmb cost the
# CM loop some 4 deg)
SPINE_KEY = {O+"VCMFB": "VSS~", O+"VBNC": "VSS~~", "LS1N": "xdcp_PRF~", "LS1P": "xdcn_PRF~",
             O+"nb1": O+"cma~"}

def track_order(nets):
    """A channel's tracks, bottom first; None is an empty track between two nets kept APART."""
    nets = sorted(nets, key=lambda n: (n not in TRACK_FIRST, n in TRACK_LAST,
                                       TRACK_FIRST.index(n) if n in TRACK_FIRST else 0,
                                       TRACK_LAST.index(n) if n in TRACK_LAST else 0, n))
    nets.reverse()                                  # first in the list = top track
    for d, ls in (("xdcp_", "LS1N"), ("xdcn_", "LS1P")):
        # a shield track between PRF and PRG: the follower output where the channel has it, else
        # VSS where no VG1 track needs VSS beside it
        if d+"PRF" in nets and d+"PRG" in nets:
            sh = ls if ls in nets else ("VSS" if "VSS" in nets and not {"VG1P", "VG1N"} & set(nets) else None)
            if sh:
                nets.remove(sh)
                nets.insert(max(nets.index(d+"PRF"), nets.index(d+"PRG")), sh)
    # VG1P and VG1N side by side between two VSS tracks (VSS#2 a second VSS track, above them):
    # each VG node then has one VSS neighbour and the other VG node, mirror images of each other;
    # VG1N alone next to fn put 38 fF of CM-to-DM imbalance on it (design notes)
    if "VG1P" in nets and "VG1N" in nets:
        for n in ("VG1P", "VG1N", "VSS"):
            if n in nets:
                nets.remove(n)
        nets += ["VSS", "VG1N", "VG1P", "VSS#2"]          # bottom first: VSS#2 on top
    # likewise X1P and X1N at the bottom between two VSS tracks: X1P alone beside VDD had 14 fF more
    # to VDD than X1N
    if "X1P" in nets and "X1N" in nets:
        nets.remove("X1P"); nets.remove("X1N")
        nets[:0] = ["VSS#3", "X1N", "X1P", "VSS#4"]
    out = []
    for n in nets:
        if out and {out[-1], n} in APART:
            out.append(None)
        out.append(n)
    return out
LEFT = ("LS1N", "xdcp_")     # the nets of xdcp have their spines left of the rows, the rest right

# ---- Layers and drawing helpers ------------------------------------------------------------------
ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("stage1")
L = {n: ly.layer(a, b) for n, (a, b) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "pSD": (14, 0), "V1": (19, 0),
    "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0),
    "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0), "NWell": (31, 0), "TGO": (44, 0)}.items()}
PIN = {"M3": (30, 2, 30, 25), "M4": (50, 2, 50, 25), "M5": (67, 2, 67, 25), "TM1": (126, 2, 126, 25)}

target = top         # the cell that box() and pcell() draw into (each row has its own)

def box(layer, x0, y0, x1, y1):
    target.shapes(L[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

def via(lower, x, y):
    """A single via from metal `lower` (1..4) up one level, with 0.4 um pads (M3.d, M4.d: 0.144 um2)."""
    m = ["M1", "M2", "M3", "M4", "M5"]
    for lay in (m[lower-1], m[lower]):
        box(lay, x-0.2, y-0.2, x+0.2, y+0.2)
    box("V%d" % lower, x-0.095, y-0.095, x+0.095, y+0.095)

def via_stack(lower, upper, x, y):
    for k in range(lower, upper+1):
        via(k, x, y)

def label(layer, net, x0, y0, x1, y1):
    pa, pd, ta, td = PIN[layer]
    top.shapes(ly.layer(pa, pd)).insert(pya.DBox(x0, y0, x1, y1))
    top.shapes(ly.layer(ta, td)).insert(pya.DText(net, (x0+x1)/2, (y0+y1)/2))

def pcell(name, params, x, y):
    c = ly.create_cell(name, "SG13_dev", params)
    if c is None:
        raise RuntimeError("error: the kit has no PCell %s" % name)
    target.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x, y)))
    return c

def boxes_of(c, layer):
    """The boxes of one layer in a PCell, left to right."""
    out, it = set(), c.begin_shapes_rec(L[layer])
    while not it.at_end():
        if not it.shape().is_text():
            b = it.shape().dbbox().transformed(it.dtrans())
            out.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
        it.next()
    return sorted(out)

def shapes_of(c):
    """Gate fingers (x0, x1, top), source/drain strip centres and the active's top, from the PCell."""
    gates = sorted({(b[0], b[2], b[3]) for b in boxes_of(c, "GatPoly")})
    strips = sorted({round((b[0]+b[2])/2, 3) for b in boxes_of(c, "M1")})
    return gates, strips, max(b[3] for b in boxes_of(c, "Activ"))

def height(key):
    """A device's height in its row: a finger's width, a capacitor's side, a bent resistor's segment."""
    kind, W, Lg, units, ng = SIZES[key]
    if kind == "cmim":
        return Lg + 0.6
    if kind == "rhigh":
        return Lg + 2.0
    return W / units / ng

def um(v):
    return "%gu" % v

def check_finger(dev, w_finger):
    """The kit draws no contacts on a finger under 0.3 um that is no multiple of 10 nm."""
    if w_finger < 0.3 - 1e-9 and abs(w_finger*100 - round(w_finger*100)) > 1e-6:
        raise RuntimeError("error: %s: finger width %.4g um under 0.3 um is no multiple of 10 nm" % (dev, w_finger))

# ---- Transistor rows --------------------------------------------------------------------------------
GAP = 3.0           # between devices in a row
terms = []          # (row, net, x, y): every terminal's via point on Metal2
caps_x = []         # x of the capacitors' via stacks, which no Metal4 spine may cross
rows_y = []         # (row, y of its channel's first track)
PX, PY, G = 16.5, 16.5, 6.0                # capacitor unit pitch; extra gap left and right of the array
AX = 0.0                                   # array origin (the bottom-left dummy)
u = 14.09
XC = AX + 11*PX + G + u/2                  # the centre line: every row is centred on it
x_min, x_max = 0.0, 0.0
ls_wells = {}       # the follower outputs' wells (x0, x1) of the pseudo-resistor groups
y = 0.0
for ri, groups in enumerate(ROWS):
    target = ly.create_cell("row%d" % ri)
    t0, c0 = len(terms), len(caps_x)
    gdevs = []
    for kind, bulk, hv, items in groups:
        devs = []
        for it in ["R"] + items + ["R"]:          # a tie ring: taps at both ends join the strips
            if it in ("T", "R"):
                key, nets = it, (bulk,)*4
            elif it.startswith("D:"):
                key, nets = it[2:], (bulk,)*4
            else:
                base = it.split(".")[0]
                key = base[1:] if base[0] in "pn" and base not in SIZES else base
                key = "XMR" if key[:3] == "XMR" and key[3:].isdigit() else key
                nets = NETS[base]
            devs.append((it, key, nets))
        gdevs.append(devs)
    hmax = max(height(k)
               for devs in gdevs for _, k, _ in devs if k in SIZES)
    x = 0.0
    for gi, (kind, bulk, hv, items) in enumerate(groups):
        gx0 = x
        for it, key, nets in gdevs[gi]:
            if key in ("T", "R"):                    # a vertical tap strip; "R" closes the ring
                x += 0.5
                y0t, y1t = (y-2.0, y+hmax+1.8) if key == "R" else (y, y+hmax)
                box("Activ", x, y0t, x+0.6, y1t)
                if kind == "n":
                    box("pSD", x-0.18, y0t-0.18, x+0.78, y1t+0.18)
                k = y + 0.22
                while k < y + hmax - 0.38:
                    box("Cont", x+0.22, k, x+0.38, k+0.16)
                    k += 0.5
                box("M1", x+0.12, y0t+0.12 if key == "R" else y, x+0.48, y1t-0.12 if key == "R" else y+hmax)
                via(1, x+0.3, y+hmax-0.3)
                terms.append((ri, nets[0], x+0.3, y+hmax-0.3))
                x += 0.6 + GAP
                continue
            cellname, W, Lg, units, ng = SIZES[key]
            if cellname == "cmim":                   # a MIM capacitor: both plates down to Metal2
                pcell("cmim", {"w": um(W), "l": um(Lg)}, x, y)
                via_stack(2, 4, x+1.0, y-0.3)          # bottom plate, from its lower border
                terms.append((ri, nets[1], x+1.0, y-0.3))
                box("TM1", x+W-1.0, y+Lg/2-1.0, x+W+3.2, y+Lg/2+1.0)   # top plate out to the right
                box("M5", x+W+1.0, y+Lg/2-1.0, x+W+3.2, y+Lg/2+1.0)
                box("TV1", x+W+2.3, y+Lg/2-0.21, x+W+2.72, y+Lg/2+0.21)
                via_stack(2, 4, x+W+1.5, y+Lg/2)
                terms.append((ri, nets[0], x+W+1.5, y+Lg/2))
                caps_x.extend([x+1.0, x+W+1.5])
                x += W + 3.2 + GAP
                continue
            if cellname == "rhigh":                  # b bends; both contacts end at the bottom
                c = pcell("rhigh", {"w": um(W), "l": um(Lg), "b": str(ng), "ps": "0.18u"}, x+0.2, y+1.0)
                pads = boxes_of(c, "M1")
                if len(pads) != 2:
                    raise RuntimeError("error: %s: the rhigh PCell drew %d contacts" % (it, len(pads)))
                for (p0, q0, p1, q1), net in zip(pads, nets[:2]):
                    px, py = x+0.2+(p0+p1)/2, y+1.0+(q0+q1)/2
                    via(1, px, py)
                    terms.append((ri, net, px, py))
                x += 0.2 + c.dbbox().right + GAP
                continue
            w = W / units
            check_finger(it, w / ng)
            wf = w / ng
            x += 1.1
            c = pcell(cellname, {"w": um(w), "l": um(Lg), "ng": str(ng)}, x, y)
            gates, strips, atop = shapes_of(c)
            if len(gates) != ng or len(strips) != ng+1:
                raise RuntimeError("error: %s: the PCell drew %d gates and %d strips" % (it, len(gates), len(strips)))
            yb = y + atop + 0.25                      # poly bar over the device, one contact
            for g0, g1, gt in gates:
                box("GatPoly", x+g0, y+gt-0.05, x+g1, yb+0.4)
            box("GatPoly", x-1.1, yb, x+gates[-1][1], yb+0.4)
            box("Cont", x-0.88, yb+0.12, x-0.72, yb+0.28)
            via(1, x-0.8, yb+0.2)
            terms.append((ri, nets[1], x-0.8, yb+0.2))
            vy = y + max(wf/2, wf-0.25)               # via near the strip's top: short Metal2
            # source/drain strips, alternately S and D; xdcp's pseudo-resistors (one finger each)
            # drain first, the mirror image of xdcn's, so that VG1P's and VG1N's tracks match
            b = it.split(".")[0]
            flip = b[:4] == "pXMR" and b[4:].isdigit()
            for s, sx in enumerate(strips):
                via(1, x+sx, vy)
                terms.append((ri, nets[2] if (s % 2 == 0) != flip else nets[0], x+sx, vy))
            x += strips[-1] + 0.15 + GAP
        gx1 = x - GAP
        # tap strips below and above, each with one terminal at the group's right end
        for ty, tx in ((y-2.0, gx1+0.8), (y+hmax+1.2, gx1+1.8)):
            box("Activ", gx0-0.5, ty, gx1+2.3, ty+0.6)
            if kind == "n":
                box("pSD", gx0-0.68, ty-0.18, gx1+2.48, ty+0.78)
            k = gx0 - 0.3
            while k < gx1 + 2.0:
                box("Cont", k, ty+0.22, k+0.16, ty+0.38)
                k += 0.5
            box("M1", gx0-0.4, ty+0.12, gx1+2.2, ty+0.48)
            via(1, tx, ty+0.3)
            terms.append((ri, bulk, tx, ty+0.3))
        if kind == "p":
            box("NWell", gx0-1.6, y-2.6, gx1+3.1, y+hmax+2.4)
            if bulk in ("LS1N", "LS1P"):
                ls_wells.setdefault(bulk, []).append((ri, gx0-1.6, gx1+3.1))
        if hv:
            box("TGO", gx0-1.6, y-0.9, gx1+0.9, y+hmax+0.8)
        x = gx1 + 2.3 + (8.0 if gi < len(groups)-1 else 0)
    dx = round(XC - x/2, 3)                # centre the row: move its cell and its terminals
    top.insert(pya.DCellInstArray(target.cell_index(), pya.DTrans(dx, 0)))
    terms[t0:] = [(r, n, tx+dx, ty) for r, n, tx, ty in terms[t0:]]
    caps_x[:] = [cx+dx if i >= c0 else cx for i, cx in enumerate(caps_x)]
    x_max = max(x_max, x+dx)
    x_min = min(x_min, dx)
    for b in ls_wells:
        ls_wells[b] = [(r, a+dx, c+dx) if r == ri else (r, a, c) for r, a, c in ls_wells[b]]
    rows_y.append(y+hmax+3.2)
    y += hmax + 3.2 + 0.8*len(track_order({t[1] for t in terms if t[0] == ri})) + 3.6

# ---- Capacitor array ---------------------------------------------------------------------------------
SIDE = "PNNPNPPN"                          # active rows 0..7, bottom to top
target = top
AY = y + 12.0
def ux(c):
    return AX + c*PX + (G if c >= 1 else 0) + (G if c >= 22 else 0)
def uy(r):
    return AY + r*PY
def bar_y(r):
    """The Metal4 bar of active row r: under its lower border in the lower half, over its upper
    border in the upper half, so that the array is its own mirror image with P and N swapped (a bar
    at every lower border left INP's lowest bar alone beside the dummy row: 4 fF more to VSS)."""
    return uy(r)-0.3 if r <= 4 else uy(r)+u+0.3
gl = (ux(0)+u+0.6, ux(1)-0.6)              # left gap (Metal5 edges)
gr = (ux(21)+u+0.6, ux(22)-0.6)
vg1p_x, inp_x = gl[0]+4.6, gl[0]+1.0       # VG1P strap / spine and INP strap, left gap
vg1n_x, inn_x = gr[0]+2.6, gr[0]+6.2       # right gap
x1n_x, x1p_x = ux(11)+u/2-2.5, ux(11)+u/2+2.5
cells = {}
for r in range(10):
    for c in range(23):
        if r in (0, 9) or c in (0, 22):
            cells[(r, c)] = "dummy"
        elif c == 11:
            cells[(r, c)] = {4: "CfP", 5: "CfN"}.get(r, None)
        else:
            cells[(r, c)] = "Cin" + SIDE[r-1]
for (r, c), kind in cells.items():
    if kind is None:
        continue
    x0, y0 = ux(c), uy(r)
    pcell("cmim", {"w": CU_W, "l": CU_W}, x0, y0)
    if kind == "dummy":                            # outward tab: TopMetal1 joined to Metal5, VSS
        dx = -1 if c == 0 else (1 if c == 22 else 0)
        dy = -1 if r == 0 else (1 if r == 9 else 0)
        for ddx, ddy in ((dx, 0), (0, dy)):
            if ddx == 0 and ddy == 0:
                continue
            if ddx:
                tx0 = x0-3.6 if ddx < 0 else x0+u+0.6
                box("M5", tx0-0.6 if ddx < 0 else tx0, y0-0.6, tx0+3.0 if ddx < 0 else tx0+3.6, y0+u+0.6)
                box("TM1", min(tx0, x0+0.115), y0+0.115, max(tx0+3.0, x0+u-0.115), y0+u-0.115)
                for k in range(3):
                    vx = tx0 + 1.29
                    vy = y0 + 4.6 + k*1.7
                    box("TV1", vx, vy, vx+0.42, vy+0.42)
            else:
                ty0 = y0-3.6 if ddy < 0 else y0+u+0.6
                box("M5", x0-0.6, ty0-0.6 if ddy < 0 else ty0, x0+u+0.6, ty0+3.0 if ddy < 0 else ty0+3.6)
                box("TM1", x0+0.115, min(ty0, y0+0.115), x0+u-0.115, max(ty0+3.0, y0+u-0.115))
                for k in range(3):
                    vx = x0 + 4.6 + k*1.7
                    box("TV1", vx, ty0+1.29, vx+0.42, ty0+1.71)
    elif kind in ("CfP", "CfN"):                   # bottom plate out through the border at the centre
        yb = y0+u+0.3 if kind == "CfP" else y0-0.3
        box("M4", x0-0.6, yb-0.25, x0+u+0.6, yb+0.25)
        for k in range(6):
            via(4, x0+1.0+k*2.4, yb)
        sx = x1n_x if kind == "CfP" else x1p_x
        via(3, sx, yb)
        box("M3", sx-0.5, yb, sx+0.5, uy(0)-6.5)
    else:                                          # Cin: bottom plate to the row's Metal4 bar
        for k in range(6):
            via(4, x0+1.0+k*2.4, bar_y(r))
# dummy ring: Metal5 around the outside, VSS
ring = (ux(0)-4.2, uy(0)-4.2, ux(22)+u+4.2, uy(9)+u+4.2)
box("M5", ring[0], ring[1], ring[2], ring[1]+0.6)
box("M5", ring[0], ring[3]-0.6, ring[2], ring[3])
box("M5", ring[0], ring[1], ring[0]+0.6, ring[3])
box("M5", ring[2]-0.6, ring[1], ring[2], ring[3])
# active rows: TopMetal1 bars (top plates), Metal4 bars at bar_y (bottom plates)
for r in range(1, 9):
    s = SIDE[r-1]
    xa, xb = (vg1p_x-1.0, ux(21)+u-0.115) if s == "P" else (ux(1)+0.115, vg1n_x+1.0)
    box("TM1", xa, uy(r)+6.045, xb, uy(r)+8.045)
    xa, xb = (inp_x-0.5, ux(21)+u+0.6) if s == "P" else (ux(1)-0.6, inn_x+0.5)
    box("M4", xa, bar_y(r)-0.25, xb, bar_y(r)+0.25)
# straps in the gaps, leaving the array at the bottom
ybot = ring[1] - 6.0
box("TM1", vg1p_x-1.0, ybot, vg1p_x+1.0, uy(8)+8.045)
box("TM1", vg1n_x-1.0, ybot, vg1n_x+1.0, uy(8)+8.045)
box("M4", inp_x-0.5, ybot+2.0, inp_x+0.5, bar_y(8)+0.25)     # both up to the top bar
box("M4", inn_x-0.5, ybot+2.0, inn_x+0.5, bar_y(8)+0.25)
label("M4", "INP", inp_x-0.5, ybot+2.0, inp_x+0.5, ybot+3.0)
label("M4", "INN", inn_x-0.5, ybot+2.0, inn_x+0.5, ybot+3.0)
# TopMetal1 down to Metal4, then over to spines that pass outside the pseudo-resistors' wells
# (Metal4 over the LS1 well put 7 fF from VG1 onto its follower's output, an extra Cf)
vg1p_sx = min(a for _, a, _ in ls_wells["LS1N"]) - 3.0
vg1n_sx = max(c for _, _, c in ls_wells["LS1P"]) + 3.0
m = max(XC - vg1p_sx, vg1n_sx - XC)       # the two spines the same distance from the centre line
vg1p_sx, vg1n_sx = XC - m, XC + m
for vx, sx in ((vg1p_x, vg1p_sx), (vg1n_x, vg1n_sx)):
    box("M5", vx-1.0, ybot, vx+1.0, ybot+2.0)
    box("TV1", vx-0.21, ybot+0.79, vx+0.21, ybot+1.21)
    via(4, vx, ybot+1.0)
    box("M4", min(vx, sx)-0.3, ybot+0.7, max(vx, sx)+0.3, ybot+1.3)

# ---- Channels: one Metal3 track per net over each row; Metal4 spines join a net's tracks -----------
special_x = {"VG1P": vg1p_sx, "VG1N": vg1n_sx, "X1N": x1n_x, "X1P": x1p_x}
special_top = {"VG1P": ybot+1.0, "VG1N": ybot+1.0, "X1N": uy(0)-6.0, "X1P": uy(0)-6.0,
               "VSS": ring[1]+0.3}
chan = {}
for ri, ty0 in enumerate(rows_y):
    for k, net in enumerate(track_order({t[1] for t in terms if t[0] == ri})):
        if net is not None:
            chan[(ri, net)] = ty0 + 0.5 + 0.8*k
# shield tracks: a second VSS track (VSS#k) keyed (row, "VSS", k), and the VG1 and X1 tracks that
# they shield, whose span they cover
shielded = {}
for (ri, net), ty in list(chan.items()):
    if "#" in net:
        del chan[(ri, net)]
        chan[(ri, "VSS", int(net[4:]))] = ty
        shielded.setdefault(ri, set()).update(("VG1P", "VG1N") if net == "VSS#2" else ("X1P", "X1N"))
all_nets = sorted({k[1] for k in chan})
spined = sorted([n for n in all_nets if n in PORTS or n in special_x or sum(1 for k in chan if k[1] == n) > 1],
                key=lambda n: SPINE_KEY.get(n, n))
xs, xl = x_max + 3.0, x_min - 3.0
spine_x = {}
for n in spined:
    if n in special_x:
        spine_x[n] = special_x[n]
    elif n.startswith(LEFT):
        spine_x[n] = xl
        xl -= 1.2
    else:
        spine_x[n] = xs
        xs += 1.2
for n, sx in spine_x.items():
    if any(abs(sx - cx) < 1.2 for cx in caps_x):
        raise RuntimeError("error: the Metal4 spine of %s crosses a capacitor's via stack" % n)
# the VSS tracks of a row with shields run past both ends of the tracks they shield, to the VSS spine
for key, ty in chan.items():
    ri, net = key[0], key[1]
    tx = [t[2] for t in terms if t[0] == ri and t[1] == net and len(key) == 2]
    if net == "VSS" and ri in shielded:
        sh = [t[2] for t in terms if t[0] == ri and t[1] in shielded[ri]]
        sh += [special_x[n] for n in shielded[ri]]
        tx += [min(sh) - 3.0, max(sh) + 3.0]
    for t in terms:
        if t[0] == ri and t[1] == net and len(key) == 2:
            box("M2", t[2]-0.1, t[3], t[2]+0.1, ty)
            via(2, t[2], ty)
    if net in spine_x:
        tx.append(spine_x[net])
        via(3, spine_x[net], ty)
    if net in ("VG1P", "VG1N"):      # each VG1 track covers the mirror image of the other's too
        other = "VG1N" if net == "VG1P" else "VG1P"
        tx += [2*XC - t[2] for t in terms if t[0] == ri and t[1] == other] + [2*XC - spine_x[other]]
    box("M3", min(tx)-0.18, ty-0.15, max(tx)+0.18, ty+0.15)
for n in spined:
    ys = [ty for k, ty in chan.items() if k[1] == n]
    y0s = min(ys) - 4.0
    y1s = max(ys + [special_top.get(n, max(ys))])
    box("M4", spine_x[n]-0.3, y0s, spine_x[n]+0.3, y1s)
    if n in PORTS:
        label("M4", n, spine_x[n]-0.3, y0s, spine_x[n]+0.3, y0s+1.0)
# VSS spine meets the dummy ring's Metal5 through a Metal5 tab
vx = spine_x["VSS"]
box("M5", min(vx, ring[2])-0.6, ring[1], max(vx, ring[2])+0.6, ring[1]+0.6)
via(4, vx, ring[1]+0.3)
# X1N, X1P: the centre-column Metal3 escapes meet their spines
for n in ("X1N", "X1P"):
    via(3, spine_x[n], uy(0)-6.3)

out = os.environ.get("STAGE1_GDS", "build/layout/stage1.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
print("wrote %s: %d terminals, %d tracks, %d spines, bbox %s" %
      (out, len(terms), len(chan), len(spine_x), top.dbbox()))
