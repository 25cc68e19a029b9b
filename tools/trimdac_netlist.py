#!/usr/bin/env python3
"""Writes cells/trimdac.spice: the trim DAC netlist, with its repeated string and trees spelled out."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

# switch sizes (pfet w, nfet w) of each tree level, leaf first, and of the crossbar
SWITCH = {"trimdac_tg": (8, 1)}
LEVELS = ["trimdac_tg"] * 2
CROSSBAR = "trimdac_tg"
# tree radix of each level, leaf first; a level of radix 4 or 8 takes one-hot select lines
RADIX = [8, 4]

# string unit: res_high_po w=1 is about 380 ohm + 325 ohm/um at tt in the kit's model
UNIT_L = 6.0
DECAP = 10.8


def fet(name, d, g, s, b, model, w, l, reason, m=1):
    area, perimeter = round(0.29 * w, 4), round(2 * (w + 0.29), 4)
    mult = f" m={m}" if m > 1 else ""
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w:g} l={l:g} nf=1{mult} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} $ {reason}")


def helpers():
    lines = []

    lines += ["", ".subckt trimdac_inv A Y VDD VSS",
              fet("XMN", "Y", "A", "VSS", "VSS", "nfet_01v8", 1, 0.35, "light load, L=0.35 for leakage at ff_hot"),
              fet("XMP", "Y", "A", "VDD", "VDD", "pfet_01v8", 3, 0.35, "pfet has a seventh of nfet current at L=0.35, tables/gmid_pfet_01v8.csv"),
              ".ends trimdac_inv",
              "",
              ".subckt trimdac_invw A Y VDD VSS",
              fet("XMN", "Y", "A", "VSS", "VSS", "nfet_01v8", 5, 0.35, "five times trimdac_inv for five times its fanout"),
              fet("XMP", "Y", "A", "VDD", "VDD", "pfet_01v8", 15, 0.35, "five times trimdac_inv for five times its fanout"),
              ".ends trimdac_invw"]

    lines += ["", "* select line driver, about 0.25 pF of gates",
              ".subckt trimdac_buf A Y VDD VSS",
              fet("XMN1", "mid", "A", "VSS", "VSS", "nfet_01v8", 1, 0.35, "fanout 5 into the output stage"),
              fet("XMP1", "mid", "A", "VDD", "VDD", "pfet_01v8", 4, 0.35, "fanout 5 into the output stage"),
              fet("XMN2", "Y", "mid", "VSS", "VSS", "nfet_01v8", 5, 0.35, "edge under 1 ns into 0.25 pF, 216 uA/um ss_cold L=0.35, tables/gmid_nfet_01v8.csv"),
              fet("XMP2", "Y", "mid", "VDD", "VDD", "pfet_01v8", 20, 0.35, "edge under 1 ns into 0.25 pF, 30 uA/um ss_cold L=0.35, tables/gmid_pfet_01v8.csv"),
              ".ends trimdac_buf"]

    lines += ["", "* Y = !(A1 A2 + B1 B2)",
              ".subckt trimdac_aoi A1 A2 B1 B2 Y VDD VSS",
              fet("XMNA1", "Y", "A1", "na", "VSS", "nfet_01v8", 2, 0.35, "two in series"),
              fet("XMNA2", "na", "A2", "VSS", "VSS", "nfet_01v8", 2, 0.35, "two in series"),
              fet("XMNB1", "Y", "B1", "nb", "VSS", "nfet_01v8", 2, 0.35, "two in series"),
              fet("XMNB2", "nb", "B2", "VSS", "VSS", "nfet_01v8", 2, 0.35, "two in series"),
              fet("XMPA1", "pa", "A1", "VDD", "VDD", "pfet_01v8", 4, 0.35, "two in series, drives one buffer input"),
              fet("XMPA2", "pa", "A2", "VDD", "VDD", "pfet_01v8", 4, 0.35, "two in series, drives one buffer input"),
              fet("XMPB1", "Y", "B1", "pa", "VDD", "pfet_01v8", 4, 0.35, "two in series, drives one buffer input"),
              fet("XMPB2", "Y", "B2", "pa", "VDD", "pfet_01v8", 4, 0.35, "two in series, drives one buffer input"),
              ".ends trimdac_aoi"]

    # near VCM at ss_cold the pfet carries the gate: 22.4 kohm*um against 134 kohm*um for the nfet
    for name, (wp, wn) in SWITCH.items():
        why = f"{22.4 / wp:.2g} kohm at ss_cold"
        lines += ["", f".subckt {name} A Y G GB VDD VSS",
                  fet("XMN", "A", "G", "Y", "VSS", "nfet_01v8_lvt", wn, 0.15, "3.3 kohm*um at 0.9 V tt, tables/switch_ron.csv"),
                  fet("XMP", "A", "GB", "Y", "VDD", "pfet_01v8_lvt", wp, 0.35, f"{why}, 22.4 kohm*um at 0.9 V, tables/switch_ron.csv"),
                  f".ends {name}"]

    for bits in (2, 3):
        inputs = [f"A{i}" for i in range(bits)]
        nand = ["", f".subckt trimdac_nand{bits} {' '.join(inputs)} Y VDD VSS"]
        nor = ["", f".subckt trimdac_nor{bits} {' '.join(inputs)} Y VDD VSS"]
        for i, name in enumerate(inputs):
            below = "VSS" if i == bits - 1 else f"n{i + 1}"
            above = "Y" if i == 0 else f"n{i}"
            nand.append(fet(f"XMN{i}", above, name, below, "VSS", "nfet_01v8", 2, 0.35, "series stack, one buffer load"))
            nand.append(fet(f"XMP{i}", "Y", name, "VDD", "VDD", "pfet_01v8", 3, 0.35, "one buffer load"))
            top = "VDD" if i == 0 else f"p{i}"
            under = "Y" if i == bits - 1 else f"p{i + 1}"
            nor.append(fet(f"XMP{i}", under, name, top, "VDD", "pfet_01v8", 4 * bits, 0.35, "series stack, one buffer load"))
            nor.append(fet(f"XMN{i}", "Y", name, "VSS", "VSS", "nfet_01v8", 1, 0.35, "one buffer load"))
        lines += nand + [f".ends trimdac_nand{bits}"] + nor + [f".ends trimdac_nor{bits}"]
    return lines


def body():
    lines = [".subckt trimdac VDD VSS VREFP VREFN PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 AUXP AUXN"]

    lines += ["", "* power-down switches",
              "XPDB PD pdb VDD VSS trimdac_inv",
              "XPDD pdb pdd VDD VSS trimdac_inv",
              fet("XMTOP", "top", "pdd", "VREFP", "VDD", "pfet_01v8", 10, 0.15,
                  "130 ohm at 1.3 V tt, 6.6 kohm*um, tables/switch_ron.csv", m=5),
              fet("XMBOT", "bot", "pdb", "VREFN", "VSS", "nfet_01v8", 13, 0.15,
                  "100 ohm at 0.5 V tt, 1.3 kohm*um, tables/switch_ron.csv")]
    lines.append("* We leave the top switch about 30 ohm above the bottom one, so that its drop pulls the")
    lines.append("* midpoint down by about the half fine unit that the two trees sit above tap 32.")

    coarse = ["bot", *(f"coarse{n}" for n in range(1, 10)), "tap0", "tap64", *(f"coarse{n}" for n in range(12, 21)), "top"]
    lines += ["", "* coarse string"]
    for n in range(21):
        lines.append(f"XRC{n} {coarse[n]} {coarse[n + 1]} VSS sky130_fd_pr__res_high_po w=1 l={UNIT_L:g} "
                     f"$ 2.33 kohm, 16 uA at tt and 18 uA at ff_hot")
    lines += ["", "* fine string across the middle coarse unit"]
    for n in range(64):
        lines.append(f"XRF{n} tap{n} tap{n + 1} VSS sky130_fd_pr__res_high_po w=1 l={UNIT_L:g} "
                     f"$ same unit as the coarse string")

    # Every bit reaches the XNOR gates through the same two inverters, with bit 5 scaled to its
    # fanout of ten, so that k[i] and k[5] switch together. A skew between them makes all five
    # select lines glitch when the polarity flips (codes 31 to 32, 24 to 40).
    lines += ["", "* code decoder"]
    for bit in range(6):
        cell = "trimdac_invw" if bit == 5 else "trimdac_inv"
        lines += [f"XKB{bit} TRIM{bit} kb{bit} VDD VSS {cell}",
                  f"XK{bit} kb{bit} k{bit} VDD VSS {cell}"]
    lines += ["XP k5 p VDD VSS trimdac_buf",
              "XPB kb5 pb VDD VSS trimdac_buf"]
    for bit in range(5):
        lines += [f"XAM{bit} k{bit} kb5 kb{bit} k5 mx{bit} VDD VSS trimdac_aoi",
                  f"XAMB{bit} k{bit} k5 kb{bit} kb5 mbx{bit} VDD VSS trimdac_aoi",
                  f"XM{bit} mx{bit} m{bit} VDD VSS trimdac_buf",
                  f"XMB{bit} mbx{bit} mb{bit} VDD VSS trimdac_buf"]
    for bit in range(5):
        lines.append(f"Cwirem{bit} m{bit} VSS 15f $ wire estimate")
        lines.append(f"Cwiremb{bit} mb{bit} VSS 15f $ wire estimate")

    lines += ["", "* Each tree is one level of radix 8 and one of radix 4. A binary tree puts six switches",
              "* in series with the crossbar and settled to about 0.17 step at ss_cold 62.5 ns after a",
              "* 16-code move. This one has three switches in series and less capacitance on the fine string."]
    selects, low = [], 0
    for level, radix in enumerate(RADIX):
        bits = radix.bit_length() - 1
        if radix == 2:
            selects.append([(f"mb{low}", f"m{low}"), (f"m{low}", f"mb{low}")])
        else:
            lines += ["", f"* one-hot selects of tree level {level}"]
            group = []
            for value in range(radix):
                true = [f"m{low + i}" if value >> i & 1 else f"mb{low + i}" for i in range(bits)]
                false = [f"mb{low + i}" if value >> i & 1 else f"m{low + i}" for i in range(bits)]
                name = f"s{level}_{value}"
                lines += [f"XN{name} {' '.join(true)} {name}nx VDD VSS trimdac_nand{bits}",
                          f"XO{name} {' '.join(false)} {name}ox VDD VSS trimdac_nor{bits}",
                          f"XB{name} {name}nx {name}b VDD VSS trimdac_buf",
                          f"XT{name} {name}ox {name} VDD VSS trimdac_buf",
                          f"Cwire{name} {name} VSS 15f $ wire estimate",
                          f"Cwire{name}b {name}b VSS 15f $ wire estimate"]
                group.append((name, f"{name}b"))
            selects.append(group)
        low += bits

    for tree, tap in (("a", lambda offset: 33 + offset), ("b", lambda offset: 32 - offset)):
        lines += ["", f"* tree {tree.upper()}, tap {'33 + m' if tree == 'a' else '32 - m'}"]
        nodes = [f"tap{tap(offset)}" for offset in range(32)]
        for level, radix in enumerate(RADIX):
            last = level == len(RADIX) - 1
            out = [f"tree{tree}"] if last else [f"{tree}{level + 1}_{j}" for j in range(len(nodes) // radix)]
            for j, node in enumerate(out):
                for value in range(radix):
                    gate, gate_b = selects[level][value]
                    lines.append(f"X{tree.upper()}{level}_{j}_{value} {nodes[radix * j + value]} {node} {gate} {gate_b} VDD VSS {LEVELS[level]}")
            nodes = out
        lines.append(f"Cwiretree{tree} tree{tree} VSS 10f $ wire estimate")

    lines += ["", "* polarity crossbar",
              f"XXP0 treeb AUXP pb p VDD VSS {CROSSBAR}",
              f"XXP1 treea AUXP p pb VDD VSS {CROSSBAR}",
              f"XXN0 treea AUXN pb p VDD VSS {CROSSBAR}",
              f"XXN1 treeb AUXN p pb VDD VSS {CROSSBAR}"]

    lines += ["", "* aux gate decoupling",
              f"XCP AUXP VSS sky130_fd_pr__cap_mim_m3_1 w={DECAP:g} l={DECAP:g} $ 0.24 pF at tt, 0.21 pF at ff_hot",
              f"XCN AUXN VSS sky130_fd_pr__cap_mim_m3_1 w={DECAP:g} l={DECAP:g} $ 0.24 pF at tt, 0.21 pF at ff_hot",
              "Cwireauxp AUXP VSS 10f $ wire estimate",
              "Cwireauxn AUXN VSS 10f $ wire estimate"]
    lines.append(".ends trimdac")
    return lines


def netlist():
    text = ["* trim DAC: reference ladder, two 32:1 trees and a polarity crossbar",
            "* generated by tools/trimdac_netlist.py: edit the generator, not this file", *body(), *helpers()]
    return "\n".join(text) + "\n"


def main():
    out = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "cells" / "trimdac.spice"
    out.write_text(netlist())


if __name__ == "__main__":
    main()
