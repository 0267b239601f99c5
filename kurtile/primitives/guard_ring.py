"""Guard rings."""

import klayout.db as kdb

from kurtile.primitives.shapes import DrawError, snap

# clearance from the enclosed shapes to the ring's tap, in nm
CLEARANCE = 200


def ring_width(tech):
    """Width of tap, li1 and met1 in the ring."""
    return tech.nm("licon.3") + 2 * 85


def _contacts(cv, layer, size, space, x1, y1, x2, y2):
    """Fill a rectangle with a centred row or column of contacts."""
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = (length + space) // (size + space)
    if count < 1:
        return
    used = count * size + (count - 1) * space
    start = snap((length - used) // 2)
    for k in range(count):
        a = start + k * (size + space)
        if horizontal:
            cv.box(layer, x1 + a, (y1 + y2) // 2 - size // 2, x1 + a + size, (y1 + y2) // 2 + size // 2)
        else:
            cv.box(layer, (x1 + x2) // 2 - size // 2, y1 + a, (x1 + x2) // 2 + size // 2, y1 + a + size)


def outline(tech, inner):
    """Outer and inner edges of the tap ring around a box."""
    rw = ring_width(tech)
    x1, y1 = inner.left - CLEARANCE - rw, inner.bottom - CLEARANCE - rw
    x2, y2 = inner.right + CLEARANCE + rw, inner.top + CLEARANCE + rw
    return kdb.Box(snap(x1), snap(y1), snap(x2, up=True), snap(y2, up=True)), rw


def draw(cv, inner, model, net, label=True, label_text=None):
    """Draw a p-tap ring (nfet) or an n-well ring with n-tap (pfet) around a box."""
    if model not in ("nfet", "pfet"):
        raise DrawError(f"no guard ring for model {model!r}")
    t = cv.tech
    outer, rw = outline(t, inner)
    x1, y1, x2, y2 = outer.left, outer.bottom, outer.right, outer.top
    sides = [(x1, y1, x2, y1 + rw), (x1, y2 - rw, x2, y2),
             (x1, y1 + rw, x1 + rw, y2 - rw), (x2 - rw, y1 + rw, x2, y2 - rw)]

    # tap, li1 and met1 on every side
    for layer in ("tap", "li1", "met1"):
        for box in sides:
            cv.box(layer, *box, net=net if layer != "tap" else None)

    # contacts, kept clear of the corners
    licon, mcon = t.nm("licon.3"), t.nm("ct.1_a")
    for layer, space in (("licon1", t.nm("licon.2")), ("mcon", t.nm("ct.2"))):
        for i, box in enumerate(sides):
            bx1, by1, bx2, by2 = box
            if i >= 2:
                by1 += space
                by2 -= space
            else:
                bx1 += space
                bx2 -= space
            _contacts(cv, layer, licon if layer == "licon1" else mcon, space, bx1, by1, bx2, by2)

    # implant over the tap and the well for a pfet ring
    enc = t.nm("psd.5b")
    implant = "psdm" if model == "nfet" else "nsdm"
    for bx1, by1, bx2, by2 in sides:
        cv.box(implant, bx1 - enc, by1 - enc, bx2 + enc, by2 + enc)
    if model == "pfet":
        well = t.nm("difftap.10")
        cv.box("nwell", x1 - well, y1 - well, x2 + well, y2 + well)

    if label:
        cv.label("met1", x1, y1, x2, y1 + rw, label_text or net)
    return outer
