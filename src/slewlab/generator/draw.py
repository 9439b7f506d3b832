"""Draw cells as GDS with gdstk: small functions that return shapes in nm, and one
function per cell kind that assembles them. Layers and names are the kit's."""
import gdstk

from .. import template as T
from .. import tech
from .place import Placement
from .route import Node, Routed, contact_rows

NM = 1e-3  # gdstk works in um


def rect(layer: tuple[int, int], x0: int, y0: int, x1: int, y1: int) -> gdstk.Polygon:
    return gdstk.rectangle((x0 * NM, y0 * NM), (x1 * NM, y1 * NM), layer=layer[0], datatype=layer[1])


def square(layer, x: int, y: int, half: int) -> gdstk.Polygon:
    return rect(layer, x - half, y - half, x + half, y + half)


def label(cell: gdstk.Cell, layer, text: str, x: int, y: int) -> None:
    cell.add(gdstk.Label(text, (x * NM, y * NM), layer=layer[0], texttype=layer[1]))


def frame(width: int) -> list[gdstk.Polygon]:
    """Boundary, rails and the power pins every cell of the template has."""
    h = T.HEIGHT
    shapes = [rect(tech.PR_BOUNDARY, 0, 0, width, h), rect(tech.AREAID_SC, 0, 0, width, h),
              rect(tech.NWELL, -tech.NWELL_OVERHANG, T.NWELL_Y, width + tech.NWELL_OVERHANG,
                   h + tech.NWELL_OVERHANG)]
    for yc in (0, h):
        shapes.append(rect(tech.MET1, 0, yc - T.RAIL_MET1_HALF, width, yc + T.RAIL_MET1_HALF))
        shapes.append(rect(tech.LI, 0, yc - T.RAIL_LI_HALF, width, yc + T.RAIL_LI_HALF))
        for k in range(width // T.SITE_W):
            shapes.append(square(tech.MCON, T.SITE_W // 2 + k * T.SITE_W, yc, tech.CONT // 2))
    return shapes


def power_labels(cell: gdstk.Cell, width: int) -> None:
    """VPWR/VGND on the met1 rails, VPB on the nwell and VNB on the substrate."""
    x = T.SITE_W // 2
    half = tech.CONT // 2
    for name, yc in (("VGND", 0), ("VPWR", T.HEIGHT)):
        cell.add(square(tech.MET1_PIN, x, yc, half))
        label(cell, tech.MET1_LABEL, name, x, yc)
    cell.add(square((64, 16), x, T.HEIGHT, half))
    label(cell, tech.NWELL_LABEL, "VPB", x, T.HEIGHT)
    cell.add(square((122, 16), x, 0, half))
    label(cell, tech.PWELL_LABEL, "VNB", x, 0)


def implants(width: int, swapped: bool = False) -> list[gdstk.Polygon]:
    """nsdm over the n half and psdm over the p half (swapped for taps), full width."""
    lo, hi = (tech.PSDM, tech.NSDM) if swapped else (tech.NSDM, tech.PSDM)
    ov = tech.NWELL_OVERHANG
    return [rect(lo, 0, -ov, width, T.NSDM_Y1), rect(hi, 0, T.PSDM_Y0, width, T.HEIGHT + ov)]


def contact_strip(x: int, rows: list[int], rail_y: int | None) -> list[gdstk.Polygon]:
    """licons on rows and the li1 over them, reaching the rail when rail_y is given.
    Magic reads li.5 as 80 nm past the licon on both sides of one axis, so the strip
    runs 80 nm past its end contacts (the router keeps other nets clear of it)."""
    half = tech.CONT // 2
    shapes = [square(tech.LICON, x, T.row_y(r), half) for r in rows]
    y0 = T.row_y(min(rows)) - half - tech.LI_LICON_ENC1
    y1 = T.row_y(max(rows)) + half + tech.LI_LICON_ENC1
    if rail_y is not None:
        y0, y1 = min(y0, rail_y), max(y1, rail_y)
    shapes.append(rect(tech.LI, x - tech.LI_W // 2, y0, x + tech.LI_W // 2, y1))
    return shapes


def diffusion(pl: Placement) -> list[gdstk.Polygon]:
    """One rectangle per finger, from contact centre to contact centre, with end caps
    where a chain starts or stops: width steps land on a contact, away from the gates."""
    shapes = []
    cap = tech.CONT // 2 + tech.LICON_DIFF_ENC1
    for i, c in enumerate(pl.cols):
        g = T.slot_x(c.gate_slot)
        for side, f in (("n", c.col.n), ("p", c.col.p)):
            if f is None:
                continue
            left = i > 0 and pl.cols[i - 1].gate_slot == c.gate_slot - 2 and getattr(pl.cols[i - 1].col, side)
            right = i + 1 < len(pl.cols) and pl.cols[i + 1].gate_slot == c.gate_slot + 2 and getattr(pl.cols[i + 1].col, side)
            x0 = g - T.SLOT - (0 if left else cap)
            x1 = g + T.SLOT + (0 if right else cap)
            y0, y1 = (T.ND0, T.ND0 + f.w) if side == "n" else (T.PD1 - f.w, T.PD1)
            shapes.append(rect(tech.DIFF, x0, y0, x1, y1))
    return shapes


def gates(pl: Placement, rt: Routed) -> list[gdstk.Polygon]:
    shapes = []
    widths = {}
    for c in pl.cols:
        widths[c.gate_slot] = (c.col.n.w if c.col.n else 0, c.col.p.w if c.col.p else 0)
    ph = tech.POLY_W // 2
    for gi, g in enumerate(rt.gates):
        x = T.slot_x(g.slot)
        yr = T.row_y(rt.gate_rows[gi])
        pad_x = tech.CONT // 2 + tech.LICON_POLY_ENC
        pad_y = tech.CONT // 2 + tech.LICON_POLY_ENC1
        pad_li = tech.CONT // 2 + tech.LI_LICON_ENC1
        lo = T.ND0 - tech.POLY_EXT if "n" in g.side else yr - pad_y
        hi = T.PD1 + tech.POLY_EXT if "p" in g.side else yr + pad_y
        shapes.append(rect(tech.POLY, x - ph, lo, x + ph, hi))
        shapes.append(rect(tech.POLY, x - pad_x, yr - pad_y, x + pad_x, yr + pad_y))
        shapes.append(square(tech.LICON, x, yr, tech.CONT // 2))
        # li pad 80 nm past the licon left and right (li.5); the slots beside it are
        # already closed to other nets by the router's same-row rule
        shapes.append(rect(tech.LI, x - pad_li, yr - tech.LI_W // 2, x + pad_li, yr + tech.LI_W // 2))
    return shapes


def _xy(v: Node) -> tuple[int, int]:
    return T.slot_x(v[1]), T.row_y(v[2])


def wires(rt: Routed) -> list[gdstk.Polygon]:
    """li1, mcon and met1 of every routed edge."""
    shapes = []
    lw, mw = tech.LI_W // 2, tech.MET1_W // 2
    for net, edges in sorted(rt.edges.items()):
        for u, v in sorted(edges):
            (x0, y0), (x1, y1) = _xy(u), _xy(v)
            if u[0] == v[0] == "m1" and y0 == y1:
                # horizontal met1 as tall as a via pad: no steps, so no notches
                h = tech.CONT // 2 + tech.MET1_MCON_ENC
                shapes.append(rect(tech.MET1, min(x0, x1) - mw, y0 - h, max(x0, x1) + mw, y0 + h))
                continue
            if u[0] != v[0]:
                shapes.append(square(tech.MCON, x0, y0, tech.CONT // 2))
                shapes.append(rect(tech.MET1, x0 - tech.CONT // 2 - tech.MET1_MCON_ENC1,
                                   y0 - tech.CONT // 2 - tech.MET1_MCON_ENC,
                                   x0 + tech.CONT // 2 + tech.MET1_MCON_ENC1,
                                   y0 + tech.CONT // 2 + tech.MET1_MCON_ENC))
                shapes.append(square(tech.LI, x0, y0, lw))
                continue
            layer, h = (tech.LI, lw) if u[0] == "li" else (tech.MET1, mw)
            shapes.append(rect(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h))
    return shapes


def pins(cell: gdstk.Cell, rt: Routed) -> None:
    mw = tech.MET1_W // 2
    for net, (j, r0, r1) in sorted(rt.pins.items()):
        x = T.slot_x(j)
        cell.add(rect(tech.MET1_PIN, x - mw, T.row_y(r0) - mw, x + mw, T.row_y(r1) + mw))
        label(cell, tech.MET1_LABEL, net, x, T.row_y((r0 + r1) // 2))


def logic_cell(name: str, pl: Placement, rt: Routed) -> gdstk.Cell:
    width = pl.sites * T.SITE_W
    cell = gdstk.Cell(name)
    cell.add(*frame(width), *implants(width))
    cell.add(rect(tech.HVTP, 0, T.HVTP_Y, width, T.HEIGHT))
    cell.add(rect(tech.NPC, 0, T.NPC_Y0, width, T.NPC_Y1))
    cell.add(*diffusion(pl), *gates(pl, rt), *wires(rt))
    for s in rt.strips:
        rail = {"VGND": 0, "VPWR": T.HEIGHT}.get(s.net)
        cell.add(*contact_strip(T.slot_x(s.slot), s.rows, rail))
    pins(cell, rt)
    power_labels(cell, width)
    return cell


def tap_cell(name: str) -> gdstk.Cell:
    """p+ tap to VGND in the substrate and n+ tap to VPWR in the nwell, one column."""
    width = T.TAP_SITES * T.SITE_W
    x = width // 2
    cell = gdstk.Cell(name)
    cell.add(*frame(width), *implants(width, swapped=True))
    for side, rail in (("n", 0), ("p", T.HEIGHT)):
        y0, y1 = (T.ND0, T.ND1_MAX) if side == "n" else (T.PD0_MIN, T.PD1)
        cell.add(rect(tech.TAP, x - T.SLOT, y0, x + T.SLOT, y1))
        cell.add(*contact_strip(x, contact_rows(side, y1 - y0), rail))
    power_labels(cell, width)
    return cell


def fill_cell(name: str, sites: int) -> gdstk.Cell:
    """Rails and nwell only: keeps wells and rails continuous across a gap."""
    width = sites * T.SITE_W
    cell = gdstk.Cell(name)
    cell.add(*frame(width))
    power_labels(cell, width)
    return cell


def write(cell: gdstk.Cell, path) -> None:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(str(path))
