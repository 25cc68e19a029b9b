#!/usr/bin/env python3
"""Draws the bias from the kit's layers and writes build/gds/bias.gds."""

import pathlib
import sys


from core import STRIP, Drawing, clashes, island, nudge, resistor, snap, tap, wire, write

ROOT = pathlib.Path(__file__).resolve().parents[1]

PORTS = "VDD VSS PD VBN".split()
BASE = 1.0
NFET, PFET, PFET_LVT = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"
RS_WIDTH, RS_LENGTH = 1, 60


def device(d, model, x, width, length, nets, gates, bar=None, pads="up"):
    """One diffusion from x: nets are (net, side) for each strip, gates the gate nets. Gates sharing
    one net are joined by a poly bar when bar is that net. Returns the diffusion's right edge."""
    pitch = length + STRIP
    strips = [(snap(x + k * pitch), net, side) for k, (net, side) in enumerate(nets)]
    centres = [snap(x + (k + 0.5) * pitch) for k in range(len(gates))]
    if bar:
        return island(d, model, BASE, width, length, strips, [(g, bar, None, None) for g in centres], pads,
                      (bar, centres[0], pads))[1]
    return island(d, model, BASE, width, length, strips, [(g, net, g, pads) for g, net in zip(centres, gates)], pads)[1]


def dummy(d, model, x, width, length, net, side):
    """A device with gate, source and drain on one net, which LVS drops."""
    return device(d, model, x, width, length, [(net, side), (net, side)], [net], pads=side)


def nmos_row():
    """M1 between the four copies of M2, two on each side, then the output diodes M6, with a dummy
    at each end; then the start-up and power-down NMOS."""
    d = Drawing()
    x = 2.0
    tap(d, x, BASE, BASE + 2, "p", "VSS", "down")
    x += 1.2
    x = dummy(d, NFET, x, 2, 2, "VSS", "down") + 0.48
    pair = [("RS", "down"), ("VBP", "up"), ("RS", "down")]
    x = device(d, NFET, x, 2, 2, pair, ["VBLOOP"] * 2, bar="VBLOOP") + 0.48
    x = device(d, NFET, x, 2, 2, [("VSS", "down"), ("VBLOOP", "up")], ["VBLOOP"], bar="VBLOOP") + 0.48
    x = device(d, NFET, x, 2, 2, pair, ["VBLOOP"] * 2, bar="VBLOOP") + 0.48
    x = device(d, NFET, x, 2, 2, [("VSS", "down"), ("VBN", "up"), ("VSS", "down")], ["VBN"] * 2, bar="VBN") + 0.48
    x = dummy(d, NFET, x, 2, 2, "VSS", "down") + 1.2
    tap(d, x, BASE, BASE + 2, "p", "VSS", "down")

    # detector pull-down, clamps, kick and power-down inverter, with SENSE's pins together
    x += 1.2
    x = device(d, NFET, x, 1, 1, [("VSS", "down"), ("SENSE", "up")], ["VBLOOP"]) + 0.9
    x = device(d, NFET, x, 0.42, 0.5, [("SENSE", "up"), ("VSS", "down"), ("VBLOOP", "up")], ["PD"] * 2, bar="PD") + 0.9
    x = device(d, NFET, x, 0.42, 1, [("VBLOOP", "up"), ("VBP", "up")], ["SENSE"]) + 0.9
    x = device(d, NFET, x, 0.42, 0.5, [("VSS", "down"), ("VBN", "up")], ["PD"]) + 0.9
    x = device(d, NFET, x, 0.42, 0.5, [("VSS", "down"), ("PDB", "up")], ["PD"]) + 1.2
    tap(d, x, BASE, BASE + 2, "p", "VSS", "down")
    return d


def pmos_row():
    """M3 and M4 side by side between the two copies M5, all in one orientation between dummies; then
    the detector, its enable, the VBP clamp and the power-down inverter's PMOS, under one well. The
    detector's SENSE end comes first, so that it can sit over the NMOS that share its drain."""
    d = Drawing()
    x = 2.0
    tap(d, x, BASE, BASE + 8, "n", "VDD", "up")
    x += 1.2
    x = dummy(d, PFET_LVT, x, 8, 1, "VDD", "up") + 0.48
    for drain in ("VBN", "VBP", "VBLOOP", "VBN"):
        x = device(d, PFET_LVT, x, 8, 1, [("VDD", "up"), (drain, "down")], ["VBP"], pads="down") + 0.48
    x = dummy(d, PFET_LVT, x, 8, 1, "VDD", "up") + 1.2
    tap(d, x, BASE, BASE + 8, "n", "VDD", "up")

    x += 1.2
    x = device(d, PFET, x, 0.42, 20, [("SENSE", "down"), ("SUP", "down")], ["VBLOOP"], pads="down") + 0.9
    x = device(d, PFET, x, 0.42, 0.5, [("SUP", "down"), ("VDD", "up"), ("VBP", "down")], ["PD", "PDB"], pads="down")
    x += 0.9
    x = device(d, PFET, x, 0.84, 0.5, [("VDD", "up"), ("PDB", "down")], ["PD"], pads="down") + 1.2
    tap(d, x, BASE, BASE + 8, "n", "VDD", "up")
    d.box("nwell", 1.5, BASE - 0.35, x + 0.5, BASE + 8.35)
    return d


def resistor_row():
    """RS straight along the row, its RS end at the left under the matched NMOS."""
    d = Drawing()
    centre = 2.3 + RS_LENGTH / 2 + 2.08
    resistor(d, centre, BASE + 0.5, RS_WIDTH, RS_LENGTH, ("RS", "VSS"), ("up", "up"), horizontal=True)
    return d


def place(row, below):
    """nudge, then further right while two pins of one net from either side land almost on one spot
    of their track, where their via2 cuts would merge into one too long."""
    theirs = [(pin.x, pin.net) for pin in below.pins if pin.side == "up"]
    for _ in range(400):
        nudge(row, below)
        if not any(0 < abs(pin.x - x) < 0.42 and pin.net == net
                   for pin in row.pins if pin.side == "down" for x, net in theirs):
            return
        row.shift(0.05)
    raise SystemExit("no place for the PMOS row clear of the NMOS row's pins")


def build():
    low, nmos, pmos = resistor_row(), nmos_row(), pmos_row()
    nudge(low, None, nmos)

    # SENSE is weakly driven, so every fF on it delays the start-up. Its PMOS pin starts over the first
    # of its NMOS pins.
    sense = [[pin.x for pin in row.pins if pin.net == "SENSE"] for row in (nmos, pmos)]
    pmos.shift(snap(min(sense[0]) - min(sense[1])))
    place(pmos, nmos)
    rows = [low, nmos, pmos]
    whole, tracks = wire(rows)
    problems = clashes(whole, "met2", 0.14) + clashes(whole, "met4", 0.3)
    for layer, net, other, box in problems[:20]:
        print(f"{layer}: {net} and {other} too close near ({box[0]:.2f}, {box[1]:.2f})", file=sys.stderr)
    for net in PORTS:
        candidates = [(right - left, left, right, y) for (k, name), ((left, right), y) in tracks.items() if name == net]
        if not candidates:
            print(f"{net} has no track to carry its label", file=sys.stderr)
            problems.append(net)
            continue
        _, left, right, y = max(candidates)
        whole.labels.append((net, "met3", snap((left + right) / 2), y))
    return whole, problems


def main():
    out = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "bias.gds"
    whole, problems = build()
    write(whole, out, "bias")
    if problems:
        sys.exit(f"{len(problems)} wiring problems; the GDS was written for inspection")


if __name__ == "__main__":
    main()
