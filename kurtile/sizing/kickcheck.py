"""Kickback second reading."""

import argparse
import sys
from pathlib import Path

from kurtile import circuit, equations, netlist
from kurtile.cells import comparator
from kurtile.primitives.shapes import DrawError
from kurtile.sizing import decks, runner, space

STOP_NS = 2.0

# bench nets of the comparator ports that every cell shares
FIXED = {"VDD": "vdd", "VSS": "0", "CLK": "clk", "PHIC": "phic", "VUP": "plate", "VUN": "cm", "VLP": "cm",
         "VLN": "cm"}


def _net(port, index):
    """Bench net of one comparator port in the kickback deck."""
    upper = port.upper()
    if upper in FIXED:
        return FIXED[upper]
    if upper in ("OUTP", "OUTN"):
        return f"{upper.lower()}{index}"
    if upper.startswith(("TP", "TN")) and upper[2:].isdigit():
        return "0"
    raise runner.RunError(f"kickback deck: unknown comparator port {port}")


def cells_deck(texts, plate_pf, corner="ff", temp=125, gate_v=equations.VDD, mim_unit_ff=None):
    """Deck of seven pre-layout comparators with VUP on one floating plate and VUN, VLP and VLN at the common mode."""
    if len(texts) != 7:
        raise runner.RunError(f"the plate needs the seven comparators, got {len(texts)}")
    common = equations.common_mode(equations.K)
    lines = [f"* kurtile kickback of one plate on the VUP inputs of seven comparators at {corner} {temp:g} C",
             *runner.models_header(corner, temp)]
    for text in texts:
        lines.append(text)
    lines += ["Vdd vdd 0 1.8", "Vclk clk 0 pulse(0 1.8 0.5n 30p 30p 1.22n 2.5n)",
              "Vphic phic 0 pulse(0 1.8 0.5n 30p 30p 0.2n 2.5n)", f"Vcm cm 0 {common:g}",
              *decks.plate_lines(plate_pf, mim_unit_ff), f".ic v(plate)={gate_v:g}"]
    # wire each comparator by port name
    for index, text in enumerate(texts, start=1):
        name = f"kt_kick_q{index}"
        nets = [_net(port, index) for port in decks.subckt_ports(text, name)]
        lines.append(f"X{index} {' '.join(nets)} {name}")
    lines += [".control", "set num_threads=1", f"tran 2p {STOP_NS}n",
              "meas tran plate_level find v(plate) at=0.5n",
              f"meas tran plate_low min v(plate) from=0.5n to={STOP_NS}n",
              f"meas tran plate_high max v(plate) from=0.5n to={STOP_NS}n", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compare(point, folder):
    """Kickback of the one-plate bench and of seven drawn comparators on the same plate, in mV."""
    folder = Path(folder)
    sizes = space.sizes(point)
    plate = space.plate_pf(point)
    unit = point["cdac_unit_ff"]

    # Run the one-plate bench first, because drawing the seven comparators takes over a minute.
    print("running the one-plate bench", flush=True)
    bench = decks.kickback_figure(runner.run(
        decks.kickback_deck(point["unit_w"], point["unit_l"], plate_pf=plate, mim_unit_ff=unit),
        folder / "bench", "kickback"))

    # draw the seven comparators
    texts = []
    for index in range(1, 8):
        circ = circuit.comparator(index, sizes=sizes, name=f"kt_kick_q{index}")
        print(f"drawing {circ.name}", flush=True)
        _, report = comparator.draw(circ, sizes=sizes)
        texts.append(netlist.prelayout(circ, report))

    # run them on one plate
    print("running the seven comparators on one plate", flush=True)
    cells = decks.kickback_figure(runner.run(cells_deck(texts, plate, mim_unit_ff=unit), folder / "cells", "kickback"))
    return bench, cells


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the one-plate kickback bench with seven drawn comparators.")
    parser.add_argument("--out", default="build/kickcheck")
    args = parser.parse_args(argv)
    try:
        bench, cells = compare(space.DEFAULT, args.out)
    except (runner.RunError, DrawError) as error:
        print(f"kickcheck: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"kickback at ff 125 C, the library's sizes: one-plate bench {bench:.2f} mV, "
          f"seven comparators {cells:.2f} mV", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
