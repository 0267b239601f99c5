"""Logic gates."""

from kurtile.primitives.rows import Row


def inverter_halves(device, gate, supply, output, fingers):
    """Islands of one inverter transistor split over both ends of a row, outputs outward.

    An inverter in a mirror-symmetric row keeps the row symmetric by taking
    half its fingers at each end.
    """
    half = fingers // 2
    left = Row(fingers=[(device, gate)] * half, strips=[output, supply] * (half // 2 + 1), levels={})
    left.strips = left.strips[:half + 1]
    right = Row(fingers=[(device, gate)] * half, strips=list(reversed(left.strips)), levels={})
    return left, right
