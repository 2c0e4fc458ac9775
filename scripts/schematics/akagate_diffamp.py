#!/usr/bin/env python3
"""Type out the xschem leaves akagate_diffamp and akagate_rnet from the device lists below."""
import sys

OUTDIR = sys.argv[1] if len(sys.argv) > 1 else "xschem"

NMOS_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS_PINS = {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}
TWO_PINS = {"A": (0, -30), "Z": (0, 30)}
MOS_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"


def num(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text


def label(x, y, net, index, left):
    flip = 0 if left else 1
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{index} lab={net}}}"


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      "T {typed out by scripts/schematics/akagate_diffamp.py} 0 -700 0 0 0.3 0.3 {}"]
        self.labels = 0

    def pin_label(self, x, y, net, left):
        self.labels += 1
        self.lines.append(label(x, y, net, self.labels, left))

    def mos(self, kind, name, x, y, nets, w, l, ng, note):
        pins = NMOS_PINS if kind == "n" else PMOS_PINS
        area = num(0.3 * w) + "p"
        perim = num(2 * (w + 0.3)) + "u"
        self.lines.append(
            f"C {{sg13g2_pr/sg13_lv_{kind}mos.sym}} {x} {y} 0 0 {{name={name} l={num(l)}u w={num(w)}u ng={ng} m=1 "
            f"model=sg13_lv_{kind}mos spiceprefix=X\nas={area} ad={area} ps={perim} pd={perim}\n"
            f"format=\"{MOS_FORMAT}\"}}")
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.pin_label(x + dx, y + dy, net, pin == "G")
        self.text(note, x + 40, y - 10)

    def res(self, name, x, y, plus, minus, w, l, note=None):
        self.lines.append(
            f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={num(w)}e-6 l={num(l)}e-6 model=rppd body=VSS "
            f"spiceprefix=X b=0 m=1}}")
        self.pin_label(x, y - 30, plus, False)
        self.pin_label(x, y + 30, minus, False)
        if note:
            self.text(note, x + 20, y - 10)

    def cap(self, name, x, y, top, bottom, w, l, note):
        self.lines.append(
            f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={num(w)}e-6 l={num(l)}e-6 "
            f"m=1 spiceprefix=X}}")
        self.pin_label(x, y - 30, top, False)
        self.pin_label(x, y + 30, bottom, False)
        self.text(note, x + 20, y - 10)

    def ports(self, ports, x, y):
        for index, (net, kind) in enumerate(ports):
            self.lines.append(f"C {{{kind}pin.sym}} {x} {y + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    def text(self, note, x, y):
        self.lines.append(f"T {{{note}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


def diffamp(size):
    sheet = Sheet()
    sheet.ports([("VDD", "io"), ("VSS", "io"), ("INP", "i"), ("INN", "i"), ("OUT", "o"), ("VBP", "i"),
                 ("PDB", "i")], -500, -300)

    sheet.mos("p", "MTAIL", 0, -450, {"S": "VDD", "G": "VBP", "D": "TAIL", "B": "VDD"},
              2 * size["tail"], 1, size["tail"], f"{size['tail']} bias units")
    sheet.mos("p", "MINP", -150, -300, {"S": "TAIL", "G": "INP", "D": "STAGE1", "B": "TAIL"},
              size["pair_w"], size["pair_l"], size["pair_ng"], size["pair_note"])
    sheet.mos("p", "MINN", 150, -300, {"S": "TAIL", "G": "INN", "D": "MIRROR", "B": "TAIL"},
              size["pair_w"], size["pair_l"], size["pair_ng"], "matches MINP")
    sheet.mos("n", "MLOAD", -150, -100, {"D": "STAGE1", "G": "MIRROR", "S": "VSS", "B": "VSS"},
              size["mirror_w"], size["mirror_l"], size["mirror_ng"], size["mirror_note"])
    sheet.mos("n", "MDIODE", 150, -100, {"D": "MIRROR", "G": "MIRROR", "S": "VSS", "B": "VSS"},
              size["mirror_w"], size["mirror_l"], size["mirror_ng"], "matches MLOAD")

    sheet.mos("p", "MPDIODE", 450, -450, {"S": "VDD", "G": "PGATE", "D": "PGATE", "B": "VDD"},
              size["pmirror_w"], size["pmirror_l"], size["pmirror_ng"], size["pmirror_note"])
    sheet.mos("p", "MPOUT", 650, -450, {"S": "VDD", "G": "PGATE", "D": "STAGE2", "B": "VDD"},
              size["pmirror_w"], size["pmirror_l"], size["pmirror_ng"], "matches MPDIODE")
    sheet.mos("n", "MGAIN", 450, -250, {"D": "PGATE", "G": "STAGE1", "S": "FOOT2", "B": "VSS"},
              size["gain_w"], size["mirror_l"], 1, size["gain_note"])
    sheet.mos("n", "MGAINOFF", 450, -100, {"D": "FOOT2", "G": "PDB", "S": "VSS", "B": "VSS"},
              size["gainoff_w"], 0.13, 1, "blocks leakage in power-down")
    sheet.mos("n", "MSTAGE2", 650, -250, {"D": "STAGE2", "G": "MIRROR", "S": "VSS", "B": "VSS"},
              size["gain_w"], size["mirror_l"], 1, "mirror density")

    sheet.mos("p", "MSOURCE", 950, -450, {"S": "VDD", "G": "VBP", "D": "OUT", "B": "VDD"},
              2 * size["second"], 1, size["second"], f"{size['second']} bias units")
    sheet.mos("n", "MSINK", 950, -250, {"D": "OUT", "G": "STAGE2", "S": "FOOT", "B": "VSS"},
              size["sink_w"], size["sink_l"], size["sink_ng"], size["sink_note"])
    sheet.mos("n", "MOFF", 950, -100, {"D": "FOOT", "G": "PDB", "S": "VSS", "B": "VSS"},
              size["switch_w"], 0.13, size["switch_ng"], size["switch_note"])

    sheet.cap("COUTER", 300, -550, "OUT", "STAGE1", size["outer_w"], size["outer_w"], size["outer_note"])
    sheet.cap("CINNER", 800, -550, "OUT", "STAGE2", size["inner_w"], size["inner_w"], size["inner_note"])
    return sheet


def rnet(size):
    sheet = Sheet()
    sheet.ports([("VSS", "io"), ("O1", "io"), ("O2", "io"), ("P", "io"), ("N", "io"), ("OUT", "io"),
                 ("REF", "io"), ("PDB", "i")], -400, -300)

    def chain(prefix, start, end, count, x, note):
        nets = [start] + [f"{prefix}{index}" for index in range(1, count)] + [end]
        for index in range(count):
            sheet.res(f"R{prefix.upper()}{index + 1}", x, -200 + 100 * index, nets[index], nets[index + 1],
                      size["unit_w"], size["unit_l"], note if index == 0 else None)

    chain("pin", "O1", "P", 3, 0, "r3, 3 units of 40k, w 1u")
    chain("nin", "O2", "N", 3, 150, "r3, 3 units")
    chain("pref", "P", "REF", 12, 300, "r4, 12 units")
    chain("nout", "N", "OUT", 12, 450, "r4, 12 units")
    chain("pret", "P", "RET", 2, 600, "r5, 2 units")
    chain("nret", "N", "RET", 2, 750, "r5, 2 units")

    sheet.mos("n", "MRET", 900, -200, {"D": "RET", "G": "PDB", "S": "STACK", "B": "VSS"},
              size["return_w"], 0.13, 1, size["return_note"])
    sheet.mos("n", "MRETLOW", 900, -50, {"D": "STACK", "G": "PDB", "S": "VSS", "B": "VSS"},
              size["return_w"], 0.13, 1, "stacked for leakage")
    return sheet


DIFFAMP = {
    "tail": 10, "second": 30,
    "pair_w": 80, "pair_l": 4, "pair_ng": 8, "pair_note": "area for flicker, 10u fingers",
    "mirror_w": 20, "mirror_l": 8, "mirror_ng": 2, "mirror_note": "area for flicker",
    "gain_w": 8, "gain_note": "2 uA at mirror density",
    "gainoff_w": 2,
    "pmirror_w": 4, "pmirror_l": 2, "pmirror_ng": 2, "pmirror_note": "mirrors stage two current",
    "sink_w": 48, "sink_l": 2, "sink_ng": 12, "sink_note": "gm above the inner loop",
    "switch_w": 10, "switch_ng": 2, "switch_note": "off in power-down, short L leaks least",
    "outer_w": 45, "outer_note": "outer miller, about 3p, sets gbw",
    "inner_w": 20, "inner_note": "inner miller, about 0.6p",
}

RNET = {
    "unit_w": 1, "unit_l": 154.5,
    "return_w": 5, "return_note": "short L leaks least",
}

if __name__ == "__main__":
    diffamp(DIFFAMP).write(f"{OUTDIR}/akagate_diffamp.sch")
    rnet(RNET).write(f"{OUTDIR}/akagate_rnet.sch")
