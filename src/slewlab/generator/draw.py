"""Draw cells as GDS with gdstk: small functions that return shapes, and one function per
cell kind that assembles them. Layers and names are the kit's."""
import datetime

import gdstk

from .. import template as T
from .. import tech
from .geometry import Rect
from .layout import Static

NM = 1e-3  # gdstk works in um
LAYER = {"ndiff": tech.DIFF, "pdiff": tech.DIFF, "poly": tech.POLY, "dcon": tech.LICON,
         "pcon": tech.LICON, "li": tech.LI, "mcon": tech.MCON, "m1": tech.MET1}


def rect(layer: tuple[int, int], x0: int, y0: int, x1: int, y1: int) -> gdstk.Polygon:
    return gdstk.rectangle((x0 * NM, y0 * NM), (x1 * NM, y1 * NM), layer=layer[0], datatype=layer[1])


def square(layer, x: int, y: int, half: int) -> gdstk.Polygon:
    return rect(layer, x - half, y - half, x + half, y + half)


def shape(r: Rect, layer: tuple[int, int] | None = None) -> gdstk.Polygon:
    return rect(layer or LAYER[r.layer], r.x0, r.y0, r.x1, r.y1)


def label(cell: gdstk.Cell, layer, text: str, x: int, y: int) -> None:
    cell.add(gdstk.Label(text, (x * NM, y * NM), layer=layer[0], texttype=layer[1]))


def frame(width: int) -> list[gdstk.Polygon]:
    """Boundary, wells and rails every cell of the template has."""
    h, ov = T.HEIGHT, tech.NWELL_OVERHANG
    shapes = [rect(tech.PR_BOUNDARY, 0, 0, width, h), rect(tech.AREAID_SC, 0, 0, width, h),
              rect(tech.NWELL, -ov, T.NWELL_Y, width + ov, h + ov),
              rect(tech.HVTP, 0, T.HVTP_Y, width, h)]
    for yc in (0, h):
        shapes.append(rect(tech.MET1, 0, yc - T.RAIL_MET1_HALF, width, yc + T.RAIL_MET1_HALF))
        shapes.append(rect(tech.LI, 0, yc - T.RAIL_LI_HALF, width, yc + T.RAIL_LI_HALF))
        for k in range(width // T.SITE_W):
            shapes.append(square(tech.MCON, T.SITE_W // 2 + k * T.SITE_W, yc, tech.CONT // 2))
    return shapes


def implants(width: int) -> list[gdstk.Polygon]:
    """nsdm below the gate line and psdm above it, full width, past the rails like the
    kit's so that rows abutting at a rail share them."""
    ov = tech.NWELL_OVERHANG
    return [rect(tech.NSDM, 0, -ov, width, T.NSDM_Y1), rect(tech.PSDM, 0, T.PSDM_Y0, width, T.HEIGHT + ov)]


def power_labels(cell: gdstk.Cell, width: int, wells: bool = True) -> None:
    """VPWR/VGND on the met1 rails, VPB on the nwell and VNB on the substrate (wells: not in
    a self-tapped cell, whose taps join them to the rails)."""
    x = T.SITE_W // 2
    half = tech.CONT // 2
    for name, yc in (("VGND", 0), ("VPWR", T.HEIGHT)):
        cell.add(square(tech.MET1_PIN, x, yc, half))
        label(cell, tech.MET1_LABEL, name, x, yc)
    if not wells:
        return
    cell.add(square((64, 16), x, T.HEIGHT, half))
    label(cell, tech.NWELL_LABEL, "VPB", x, T.HEIGHT)
    cell.add(square((122, 16), x, 0, half))
    label(cell, tech.PWELL_LABEL, "VNB", x, 0)


PIN_PURPOSE = {"li": (tech.LI_PIN, tech.LI_LABEL), "m1": (tech.MET1_PIN, tech.MET1_LABEL)}


def pins(cell: gdstk.Cell, shapes: list[tuple[str, Rect]], access: dict) -> None:
    """A pin is all of its net's li1 (and met1, where the cell used some): every rectangle
    drawn again on the pin purpose and labelled, so that the LEF port is the whole shape,
    and none of the pin's own metal is an obstruction to the router."""
    for net in sorted(access):
        for n, r in shapes:
            if n == net and r.layer in PIN_PURPOSE:
                pin, text = PIN_PURPOSE[r.layer]
                cell.add(shape(r, pin))
                label(cell, text, net, (r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2)


def npc(width: int, shapes: list[tuple[str, Rect]] = ()) -> gdstk.Polygon:
    """One npc band over the gate line, full width, down to the lowest poly licon when a
    cell contacts gates below the line too: every poly licon is in it (npc.5)."""
    y0 = min([T.NPC_Y0] + [r.y0 - tech.NPC_LICON_ENC for _, r in shapes if r.layer == "pcon"])
    return rect(tech.NPC, 0, y0, width, T.NPC_Y1)


def net_labels(cell: gdstk.Cell, st: Static, nets) -> None:
    """Internal nets the benches name (a latch's storage nodes): one label per net, on its
    first contact strip, on li1 drawing so that Magic names the net but makes no port of
    it. One only: Magic names every labelled piece and netgen joins nets of one name, so a
    label on each strip would join a node that a missing wire had cut."""
    done = set()
    for t in st.diff_terms:
        if t.net in nets and t.net not in done:
            label(cell, tech.LI_NET_TEXT, t.net, t.x, (t.strip.y0 + t.strip.y1) // 2)
            done.add(t.net)


def logic_cell(name: str, st: Static, shapes: list[tuple[str, Rect]], access: dict,
               named: tuple[str, ...] = ()) -> gdstk.Cell:
    cell = gdstk.Cell(name)
    cell.add(*frame(st.width), *implants(st.width), npc(st.width, shapes))
    cell.add(*(shape(r) for _, r in shapes))
    pins(cell, shapes, access)
    net_labels(cell, st, named)
    power_labels(cell, st.width)
    return cell


def _tap_implants(width: int, ptap: tuple[int, int], ntap: tuple[int, int]) -> list[gdstk.Polygon]:
    """Swapped implants over the taps, but the logic cells' own implant along the top and
    bottom edges, and each swapped one kept nsdm.2/psdm.2 (0.38) off the like implant of
    a neighbour: any tap, filler and logic cell may meet at any corner."""
    ov, enc = tech.NWELL_OVERHANG, tech.IMPLANT_ENC
    band = tech.NWELL_OVERHANG          # the edge bands: 0.19 inside each edge
    return [rect(tech.NSDM, 0, -ov, width, band),
            rect(tech.PSDM, 0, band, width, ptap[1] + enc),
            rect(tech.NSDM, 0, ntap[0] - enc, width, T.HEIGHT - band),
            rect(tech.PSDM, 0, T.HEIGHT - band, width, T.HEIGHT + ov)]


TAP_X = T.SITE_W * T.TAP_SITES // 2
TAP_HALF = tech.CONT // 2           # tap as wide as its licons (licon.7 holds in y)
PTAP = (tech.NWELL_OVERHANG + tech.IMPLANT_ENC, T.NSDM_Y1 - tech.IMPLANT_SPACE - tech.IMPLANT_ENC)
NTAP = (T.PSDM_Y0 + tech.IMPLANT_SPACE + tech.IMPLANT_ENC,
        T.HEIGHT - tech.NWELL_OVERHANG - tech.IMPLANT_ENC)


def _tap_column(y0: int, y1: int, rail: int) -> list[gdstk.Polygon]:
    """Tap diffusion, licons every licon pitch (licon.7 in y) and li1 to its rail."""
    x = TAP_X
    enc = tech.CONT // 2 + tech.TAP_LICON_ENC1
    ys = range(y0 + enc, y1 - enc + 1, T.LICON_PITCH)
    out = [rect(tech.TAP, x - TAP_HALF, y0, x + TAP_HALF, y1)]
    out += [square(tech.LICON, x, y, tech.CONT // 2) for y in ys]
    lo = min(rail, min(ys) - tech.CONT // 2 - tech.LI_LICON_ENC1)
    hi = max(rail, max(ys) + tech.CONT // 2 + tech.LI_LICON_ENC1)
    out.append(rect(tech.LI, x - tech.LI_W // 2, lo, x + tech.LI_W // 2, hi))
    return out


def tap_cell(name: str) -> gdstk.Cell:
    """p+ tap to VGND in the substrate and n+ tap to VPWR in the nwell, one column."""
    width = T.TAP_SITES * T.SITE_W
    cell = gdstk.Cell(name)
    cell.add(*frame(width), *_tap_implants(width, PTAP, NTAP))
    cell.add(*_tap_column(*PTAP, 0), *_tap_column(*NTAP, T.HEIGHT))
    power_labels(cell, width)
    return cell


def fill_cell(name: str, sites: int) -> gdstk.Cell:
    """Rails, wells and implants only: keeps all of them continuous across a gap."""
    width = sites * T.SITE_W
    cell = gdstk.Cell(name)
    cell.add(*frame(width), *implants(width))
    power_labels(cell, width)
    return cell


# GDS header time: fixed, so that two builds of one source are the same bytes
STAMP = datetime.datetime(2000, 1, 1)


def write(cell: gdstk.Cell, path) -> None:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(str(path), timestamp=STAMP)
