"""Unit MOS."""

from kurtile.primitives import guard_ring
from kurtile.primitives.rows import (Row, check_size, device_tallies, draw_row, finish_report,
                                     head_y, row_rules, strip_x)
from kurtile.primitives.shapes import Canvas


def draw(circuit, tech=None):
    """Draw a unit MOS cell: one device of nf fingers in its guard ring."""
    cv = Canvas(circuit.name, tech)
    t = cv.tech
    (dev,) = [d for d in circuit.devices]
    w, l = round(dev.w * 1000), round(dev.l * 1000)
    check_size(t, w, l, dev.fingers)
    rules = row_rules(t, w, l)
    nf = dev.fingers

    # strips alternate source and drain, starting with source
    strips = [dev.s if k % 2 == 0 else dev.d for k in range(nf + 1)]
    track_pitch = rules.track_pitch
    y_drain = -rules.endcap - 2 * track_pitch // 2
    y_source = y_drain - track_pitch
    targets = {s: (y_source if net == dev.s else y_drain) for s, net in enumerate(strips)}
    row = Row(fingers=[(dev.name, dev.g)] * nf, strips=strips, levels={dev.g: 0}, targets=targets)
    tallies = device_tallies(circuit)
    x_left, x_right = draw_row(cv, rules, row, dev.model, tallies)

    # gate bus and the two strip tracks
    yg = head_y(rules, 0)
    reach = t.nm("via.1a_a") // 2 + t.nm("m2.5")
    x_lo = strip_x(rules, row, 0) - reach
    x_hi = strip_x(rules, row, nf) + reach
    cv.box("met1", x_lo, yg - rules.bus_h // 2, x_hi, yg + rules.bus_h // 2, dev.g)
    for y, net in ((y_drain, dev.d), (y_source, dev.s)):
        cv.box("met2", x_lo, y - rules.strip_w // 2, x_hi, y + rules.strip_w // 2, net)

    # ports
    for y, net, layer, h in ((yg, dev.g, "met1", rules.bus_h), (y_drain, dev.d, "met2", rules.strip_w),
                             (y_source, dev.s, "met2", rules.strip_w)):
        cv.label(layer, x_lo, y - h // 2, x_lo + rules.strip_w, y + h // 2, net)

    # guard ring around everything drawn
    inner = cv.bbox()
    guard_ring.draw(cv, inner, dev.model, dev.b, label=True)
    return cv, finish_report(cv, circuit.name, tallies)
