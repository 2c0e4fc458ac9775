#!/usr/bin/env python3
"""Type out xschem/akagate_rnet.sch, the resistor network of the difference stage."""
import sys

UNIT_W = 1
UNIT_L = 154.5
RETURN_W = 5
OUTER_STRIP = 0.34

OUTDIR = sys.argv[1] if len(sys.argv) > 1 else "xschem"

MOS_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {typed out by scripts/schematics/akagate_rnet.py} 0 -700 0 0 0.3 0.3 {}"]
labels = 0


def num(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def pin_label(x, y, net, left):
    global labels
    labels += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {0 if left else 1} {{name=l{labels} lab={net}}}")


def text(note, x, y):
    lines.append(f"T {{{note}}} {x} {y} 0 0 0.2 0.2 {{}}")


def chain(prefix, start, end, count, x, note):
    nets = [start] + [f"{prefix}{index}" for index in range(1, count)] + [end]
    for index in range(count):
        y = -200 + 100 * index
        lines.append(
            f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name=R{prefix.upper()}{index + 1} w={num(UNIT_W)}e-6 "
            f"l={num(UNIT_L)}e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}}")
        pin_label(x, y - 30, nets[index], False)
        pin_label(x, y + 30, nets[index + 1], False)
        if index == 0:
            text(note, x + 20, y - 10)


def nmos(name, x, y, nets, note):
    area = num(OUTER_STRIP * RETURN_W) + "p"
    perimeter = num(2 * (RETURN_W + OUTER_STRIP)) + "u"
    lines.append(
        f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 {{name={name} l=0.13u w={num(RETURN_W)}u ng=1 m=1 "
        f"model=sg13_lv_nmos spiceprefix=X\nas={area} ad={area} ps={perimeter} pd={perimeter}\n"
        f"format=\"{MOS_FORMAT}\"}}")
    for (dx, dy), net, left in zip(((20, -30), (-20, 0), (20, 30), (20, 0)), nets, (False, True, False, False)):
        pin_label(x + dx, y + dy, net, left)
    text(note, x + 40, y - 10)


ports = [("VSS", "io"), ("O1", "io"), ("O2", "io"), ("P", "io"), ("N", "io"), ("OUT", "io"), ("REF", "io"),
         ("PDB", "i")]
for index, (net, kind) in enumerate(ports):
    lines.append(f"C {{{kind}pin.sym}} -400 {-300 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")

chain("pin", "O1", "P", 3, 0, "r3, 3 units of 40k, w 1u")
chain("nin", "O2", "N", 3, 150, "r3, 3 units")
chain("pref", "P", "REF", 12, 300, "r4, 12 units")
chain("nout", "N", "OUT", 12, 450, "r4, 12 units")
chain("pret", "P", "RET", 2, 600, "r5, 2 units")
chain("nret", "N", "RET", 2, 750, "r5, 2 units")

nmos("MRET", 900, -200, ("RET", "PDB", "STACK", "VSS"), "short L leaks least")
nmos("MRETLOW", 900, -50, ("STACK", "PDB", "VSS", "VSS"), "stacked for leakage")

with open(f"{OUTDIR}/akagate_rnet.sch", "w") as handle:
    handle.write("\n".join(lines) + "\n")
