"""Common-centroid differential pair."""

from kurtile.primitives.rows import Row
from kurtile.primitives.shapes import DrawError


def strips_of(source, drain, fingers, start_with_source=True):
    """Alternating source and drain strips of one island."""
    first, second = (source, drain) if start_with_source else (drain, source)
    return [first if k % 2 == 0 else second for k in range(fingers + 1)]


def islands(a, b, fingers):
    """Row 0 of an ABBA/BAAB pair: A, then B twice with a shared strip, then A mirrored.

    a and b are (device, gate, source, drain). Row 1 is drawn as the mirror of
    row 0 with A and B exchanged, so each device has fingers / 4 fingers in
    every quarter and both centroids lie on the pair's centre.
    """
    if fingers % 4:
        raise DrawError(f"a common-centroid pair needs a multiple of 4 fingers, not {fingers}")
    quarter = fingers // 4
    (name_a, gate_a, source_a, drain_a), (name_b, gate_b, source_b, drain_b) = a, b
    left = Row(fingers=[(name_a, gate_a)] * quarter, strips=strips_of(source_a, drain_a, quarter), levels={})
    middle = Row(fingers=[(name_b, gate_b)] * (2 * quarter),
                 strips=strips_of(source_b, drain_b, 2 * quarter), levels={})
    right = Row(fingers=[(name_a, gate_a)] * quarter,
                strips=list(reversed(strips_of(source_a, drain_a, quarter))), levels={})
    return [left, middle, right]
