"""Spacing of the critical pair in the drawn cell, from its GDS.

The weak pair of the 13T cell is d (primary) with a2 (secondary). Charge that one strike
leaves on two nodes is shared by lateral diffusion, and the share falls as the collecting
junctions move apart (Liu, Hao and Chen, "Multiple Node Upset in SEU Hardened Storage Cells",
Sections 3 and 4; Lin, Kim and Lombardi, "Analysis and Design of Nanoscale CMOS Storage
Elements for Single Event Hardening with Multiple Node Upset", Section V). Neither paper gives
a closed law for the share, only that it depends on the distance between the junctions, so a
DICE cell collects the same share on its critical pair (x1, x4) when that pair is drawn at the
same spacing. Lin, Kim and Lombardi, Section V and Fig. 8, also give the proportion of their
own layouts: the 13T pair lies 14 % farther apart than the DICE pair, with 9 % more cell area.
"""

import math
import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
LABELS = [(8, 25), (10, 25)]
LADDER = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
          "topvia1", "topmetal1"]

# DICE against 13T in the source's layouts (Lin, Kim and Lombardi, Section V)
SOURCE_PAIR_RATIO = 1.14
SOURCE_AREA_RATIO = 1.09


def segment_distance(a, b):
    def point_segment(p, s):
        dx, dy = s.p2.x - s.p1.x, s.p2.y - s.p1.y
        length2 = dx * dx + dy * dy
        t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((p.x - s.p1.x) * dx + (p.y - s.p1.y) * dy) / length2))
        return math.hypot(p.x - (s.p1.x + t * dx), p.y - (s.p1.y + t * dy))
    return min(point_segment(a.p1, b), point_segment(a.p2, b), point_segment(b.p1, a), point_segment(b.p2, a))


def region_distance(first, second):
    best = math.inf
    for p in first.each():
        for q in second.each():
            if p.touches(q):
                return 0.0
            for e in p.each_edge():
                for f in q.each_edge():
                    best = min(best, segment_distance(e, f))
    return best


def main(gds, cell_name):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell_name)
    dbu = layout.dbu
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}

    # source and drain diffusion is active outside the gates, split by implant
    diffusion = layer["activ"] - layer["poly"]
    p_diffusion = diffusion & layer["psd"]
    n_diffusion = diffusion - layer["psd"]
    l2n.register(p_diffusion, "p_diffusion")
    l2n.register(n_diffusion, "n_diffusion")
    for conductor in (p_diffusion, n_diffusion, layer["poly"]):
        l2n.connect(conductor)
        l2n.connect(conductor, layer["cont"])
    l2n.connect(layer["cont"], layer["metal1"])
    for lower, upper in zip(LADDER, LADDER[1:]):
        l2n.connect(layer[lower])
        l2n.connect(layer[lower], layer[upper])
    l2n.connect(layer["topmetal1"])
    l2n.extract_netlist()

    labels = []
    for spec in LABELS:
        for shape in top.shapes(layout.layer(*spec)).each():
            if shape.is_text():
                labels.append(shape.text.trans.disp)

    def shapes(net, region):
        return l2n.shapes_of_net(net, region, True)

    circuit = l2n.netlist().circuit_by_name(cell_name)
    d_net = a2_net = None
    for net in circuit.each_net():
        metal = shapes(net, layer["metal1"]) + shapes(net, layer["metal2"])
        labelled = any(metal.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).count()
                       for p in labels)
        n_drains = shapes(net, n_diffusion)
        p_drains = shapes(net, p_diffusion)
        # d is the one net on the mim's top plate
        if not shapes(net, layer["topmetal1"]).is_empty():
            d_net = net
        # a2 touches n drains alone and one gate, and carries no port label
        elif (not labelled and not n_drains.is_empty() and p_drains.is_empty()
              and not shapes(net, layer["poly"]).is_empty()):
            a2_net = net
    if d_net is None or a2_net is None:
        sys.exit("layout_report: d or a2 not found in the layout")

    d_n, d_p = shapes(d_net, n_diffusion), shapes(d_net, p_diffusion)
    a2_n = shapes(a2_net, n_diffusion)
    spacing_n = region_distance(d_n, a2_n) * dbu
    spacing_all = min(spacing_n, region_distance(d_p, a2_n) * dbu)
    box = top.dbbox()
    area = box.width() * box.height()

    print(f"cell = {cell_name}, {box.width():.3f} x {box.height():.3f} um, {area:.2f} um2")
    print(f"d_a2_spacing_um = {spacing_all:.3f}")
    print(f"d_a2_n_spacing_um = {spacing_n:.3f}")
    print(f"dice_pair_spacing_um = {spacing_all:.3f}")
    print(f"dice_source_layout_pair_um = {spacing_all / SOURCE_PAIR_RATIO:.3f}")
    print(f"dice_source_layout_area_um2 = {area / SOURCE_AREA_RATIO:.2f}")
    print(f"dice_area_for_same_share_um2 = {area / SOURCE_AREA_RATIO * SOURCE_PAIR_RATIO ** 2:.2f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/cell13t.gds",
         sys.argv[2] if len(sys.argv) > 2 else "cell13t")
