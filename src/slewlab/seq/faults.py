"""Planted faults of the sequential cells, made by script from the reference (never drawn):

* cut_node: one storage node split in two, its pfet drains (and every gate it drives)
  on one piece, its nfet drains on the other, as a layout cut through the strap between
  the p and the n diffusion leaves it;
* swap_pins: two pins exchanged (D and GATE of a latch).

Netlist versions act on a schematic; layout versions (cut_node_gds, swap_labels_gds) on a
GDS: they find the net by its label, so they follow the layout as the generator changes it.
"""
from __future__ import annotations

NFET = "nfet"


def cut_node(text: str, cell: str, node: str, new: str | None = None) -> str:
    """`text` with `node` of subckt `cell` split: nfet drains/sources on it move to `new`."""
    new = new or f"{node}_cut"
    out, inside, moved = [], False, 0
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0].lower() == ".subckt":
            inside = w[1] == cell
        elif w and w[0].lower() == ".ends":
            inside = False
        elif inside and w and w[0].upper().startswith("X") and NFET in w[5].lower():
            if node in (w[1], w[3]):
                w = [new if (k in (1, 3) and t == node) else t for k, t in enumerate(w)]
                ln, moved = " ".join(w), moved + 1
        out.append(ln)
    if not moved:
        raise ValueError(f"{cell}: no nfet drain or source on {node}")
    return "\n".join(out) + "\n"


def swap_pins(text: str, cell: str, a: str, b: str) -> str:
    """`text` with nets a and b of subckt `cell` exchanged inside it (the port list kept):
    the pin labelled a now sits on the net that was b, as swapped labels in a layout."""
    out, inside, seen = [], False, False
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0].lower() == ".subckt":
            inside = w[1] == cell
            seen = seen or inside
            if inside and not {a, b} <= set(w[2:]):
                raise ValueError(f"{cell}: pins {a} and {b} not both ports")
        elif w and w[0].lower() == ".ends":
            inside = False
        elif inside and w and w[0].upper().startswith("X"):
            ln = " ".join(b if t == a else a if t == b else t for t in w)
        out.append(ln)
    if not seen:
        raise ValueError(f"no .subckt {cell}")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ layout versions


def _read(src, cell: str):
    import gdstk
    lib = gdstk.read_gds(str(src))
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise ValueError(f"{src}: no cell {cell}")
    return lib, cells[cell]


def swap_labels_gds(src, cell: str, a: str, b: str, out) -> int:
    """Copy of the layout with the texts of labels a and b exchanged (the pin named a
    now sits on b's net); returns the number of labels changed."""
    lib, c = _read(src, cell)
    n = 0
    for lab in c.labels:
        if lab.text in (a, b):
            lab.text = b if lab.text == a else a
            n += 1
    if not n or not {a, b} <= {lb.text for lb in c.labels}:
        raise ValueError(f"{cell}: labels {a} and {b} not both present")
    lib.write_gds(str(out))
    return n


def _overlaps(p, q) -> bool:
    import gdstk
    return bool(gdstk.boolean(p, q, "and"))


def _box(p):
    (x0, y0), (x1, y1) = p.bounding_box()
    return x0, y0, x1, y1


def _touch(a, b) -> bool:
    return a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 and b[1] <= a[3] + 1e-9


# what conducts between the wiring layers: li1 -mcon- met1 -via1- met2
_STACK = {"li": ("mcon",), "mcon": ("li", "m1"), "m1": ("mcon", "via1"),
          "via1": ("m1", "m2"), "m2": ("via1",)}


def net_li(c, net: str) -> list:
    """Every li1 shape of net `net`: from the shapes under its labels, through li1, mcon,
    met1, via1 and met2 (an assembled cell labels a net once, on one sub-cell's piece; its
    drains in the other sub-cells join through the wires)."""
    from .. import tech
    layers = {"li": tech.LI, "mcon": tech.MCON, "m1": tech.MET1, "via1": tech.VIA1, "m2": tech.MET2}
    shapes = [(k, p, _box(p)) for k, lay in layers.items() for p in c.polygons
              if (p.layer, p.datatype) == lay]
    pts = [(lab.origin, lab.layer) for lab in c.labels if lab.text == net]
    if not pts:
        raise ValueError(f"{c.name}: no label {net}")
    seen = {i for i, (k, p, _) in enumerate(shapes) if k in ("li", "m1")
            and any(layers[k][0] == lay and p.contain(q) for q, lay in pts)}
    if not seen:
        raise ValueError(f"{c.name}: label {net} is on no li1 or met1 shape")
    todo = list(seen)
    while todo:
        i = todo.pop()
        ki, _, bi = shapes[i]
        for j, (kj, _, bj) in enumerate(shapes):
            if j not in seen and (kj == ki and ki in ("li", "m1", "m2") or kj in _STACK[ki]) \
                    and _touch(bi, bj):
                seen.add(j)
                todo.append(j)
    return [shapes[i][1] for i in sorted(seen) if shapes[i][0] == "li"]


def cut_node_gds(src, cell: str, node: str, out) -> int:
    """Copy of the layout with the n-diffusion contacts of net `node` removed: the licons
    under the net's li1 (net_li) that land on n+ diffusion (the node's nfet drains are cut
    off it, as cut_node does to the netlist). Returns the number of contacts removed."""
    from .. import tech
    lib, c = _read(src, cell)
    li = net_li(c, node)
    ndiff = [d for d in c.polygons if (d.layer, d.datatype) == tech.DIFF
             and any(_overlaps(d, s) for s in c.polygons if (s.layer, s.datatype) == tech.NSDM)]
    victims = [k for k in c.polygons if (k.layer, k.datatype) == tech.LICON
               and any(_overlaps(k, s) for s in li) and any(_overlaps(k, d) for d in ndiff)]
    if not victims:
        raise ValueError(f"{cell}: net {node} has no contact to n+ diffusion")
    c.remove(*victims)
    lib.write_gds(str(out))
    return len(victims)
