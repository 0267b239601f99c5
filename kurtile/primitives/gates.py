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


def inverter_island(device, gate, supply, output, fingers):
    """One inverter transistor in one island: supply strip first, then output and supply in turn."""
    strips = [supply if k % 2 == 0 else output for k in range(fingers + 1)]
    return Row(fingers=[(device, gate)] * fingers, strips=strips, levels={})


def nand2_island(model, devices, inputs, supply, middle, output):
    """One finger of each NAND2 input in one island.

    The nfet pair is a series stack from the supply through middle to the
    output; the pfet pair shares its supply strip between two output strips.
    devices and inputs list the first finger's device and gate, then the second's.
    """
    strips = [supply, middle, output] if model == "nfet" else [output, supply, output]
    return Row(fingers=list(zip(devices, inputs)), strips=strips, levels={})
