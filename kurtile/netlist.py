"""SPICE writer."""

from kurtile.circuit import MODELS


def _device_line(dev, report=None):
    """One subcircuit call for all fingers of a device.

    m repeats the finger, and mult, which the kit's models read only in the
    mismatch term, scales the threshold spread to that of all fingers together;
    with m alone every finger would share one draw of a single finger's spread.
    """
    line = (f"X{dev.name} {dev.d} {dev.g} {dev.s} {dev.b} {MODELS[dev.model]} "
            f"w={dev.w:g} l={dev.l:g} m={dev.fingers} mult={dev.fingers}")
    if report is not None:
        rep = report.devices[dev.name]
        per = 1.0 / dev.fingers
        line += (f" ad={rep.ad * per:.6g} as={rep.as_ * per:.6g}"
                 f" pd={rep.pd * per:.6g} ps={rep.ps * per:.6g}")
    return line


def schematic(circuit):
    """The schematic that LVS compares the drawing with: devices and sizes only."""
    lines = [f"* {circuit.name}: schematic written by kurtile.netlist from its circuit description",
             f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    lines += [_device_line(d) for d in circuit.devices]
    lines += [".ends", ""]
    return "\n".join(lines)


# twin nets of a mirror-symmetric drawing
TWINS = (("OP", "ON"), ("DP", "DN"))


def prelayout(circuit, report, twins=TWINS):
    """The pre-layout netlist: drawn diffusion on every device and estimated wiring on every net.

    Capacitance to substrate goes to the body net of the first device, and
    coupling between two nets stays between them. Twin nets take the mean of
    their substrate estimates, as the drawing is mirror-symmetric and Magic's
    extraction balances them within a few aF.
    """
    ground = circuit.devices[0].b
    estimates = dict(report.ground_ff)
    for first, second in twins:
        if first in estimates and second in estimates:
            mean = (estimates[first] + estimates[second]) / 2
            estimates[first] = estimates[second] = mean
    lines = [f"* {circuit.name}: pre-layout netlist written by kurtile.netlist with the drawing's report",
             f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    lines += [_device_line(d, report) for d in circuit.devices]
    count = 0
    for net, cap in sorted(estimates.items()):
        if net != ground and cap > 0:
            lines.append(f"Cw{count} {net} {ground} {cap:.4g}f")
            count += 1
    for pair, cap in sorted(report.coupling_ff.items()):
        if cap > 0:
            lines.append(f"Cw{count} {pair} {cap:.4g}f")
            count += 1
    lines += [".ends", ""]
    return "\n".join(lines)
