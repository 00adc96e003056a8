#!/usr/bin/env python3
"""Type out the comparator core schematics (comparator, trim_array, core) and their symbols."""
import os
import sys

HEADER = "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
FET_TAIL = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


def size(value):
    """A size as xschem should write it: a number, or a quoted expression."""
    if isinstance(value, str):
        return "\"'%s'\"" % value
    return ("%.3f" % value).rstrip("0").rstrip(".")


class Sheet:
    def __init__(self):
        self.lines = [HEADER.rstrip("\n")]
        self.labels = 0

    def label(self, x, y, net, right):
        self.labels += 1
        self.lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, 1 if right else 0, self.labels, net))

    def text(self, x, y, words, scale=0.2):
        self.lines.append("T {%s} %d %d 0 0 %s %s {}" % (words, x, y, scale, scale))

    def fet(self, name, model, x, y, drain, gate, source, body, width, length, reason):
        pmos = model.startswith("pfet")
        self.lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s W=%s nf=1 mult=1\n%s model=%s spiceprefix=X}"
                          % (model, x, y, name, size(length), size(width), FET_TAIL, model))
        top, bottom = (source, drain) if pmos else (drain, source)
        self.label(x + 20, y - 30, top, True)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x + 20, y, body, True)
        self.label(x - 20, y, gate, False)
        self.text(x - 60, y + 40, reason, 0.15)

    def mim(self, name, x, y, top, bottom, width, length, count, reason):
        self.lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=%d spiceprefix=X}"
                          % (x, y, name, size(width), size(length), count))
        self.label(x, y - 30, top, True)
        self.label(x, y + 30, bottom, True)
        self.text(x - 60, y + 40, reason, 0.15)

    def resistor(self, name, x, y, plus, minus, body, width, length, reason):
        self.lines.append("C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=%s W=%s L=%s model=res_high_po spiceprefix=X mult=1}"
                          % (x, y, name, size(width), size(length)))
        self.label(x, y - 30, plus, True)
        self.label(x, y + 30, minus, True)
        self.label(x - 20, y, body, False)
        self.text(x - 60, y + 40, reason, 0.15)

    def code(self, x, y, name, value):
        self.lines.append("C {code_shown.sym} %d %d 0 0 {name=%s only_toplevel=false value=\"%s\"}" % (x, y, name, value))

    def ports(self, x, y, pins):
        for index, (net, kind) in enumerate(pins):
            symbol = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[kind]
            self.lines.append("C {%s} %d %d 0 0 {name=p%d lab=%s}" % (symbol, x, y + 30 * index, index + 1, net))

    def instance(self, symbol, name, x, y, pins):
        self.lines.append("C {%s} %d %d 0 0 {name=%s}" % (symbol, x, y, name))
        for net, (dx, dy, right) in pins.items():
            self.label(x + dx, y + dy, net, right)

    def write(self, path):
        # mark the sheet as generated, so that edits go into this script
        self.text(-200, -1200, "Typed out by xschem/core_schematics.py; edit the script, not this sheet", 0.3)
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


def symbol(path, name, order, left):
    """A box symbol with inputs on the left and the rest on the right, pins in port order."""
    right = [pin for pin in order if pin not in left]
    left = [pin for pin in order if pin in left]
    rows = max(len(left), len(right))
    height = 20 * rows + 20
    lines = [HEADER.replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}').rstrip("\n")]
    lines.append("L 4 -60 -20 60 -20 {}")
    lines.append("L 4 60 -20 60 %d {}" % (height - 20))
    lines.append("L 4 60 %d -60 %d {}" % (height - 20, height - 20))
    lines.append("L 4 -60 %d -60 -20 {}" % (height - 20))
    pins = {}
    placed = [(pin, "left", i) for i, pin in enumerate(left)] + [(pin, "right", i) for i, pin in enumerate(right)]
    ports = order
    for pin, side, i in placed:
        y = 20 * i
        if side == "left":
            x = -80
            lines.append("L 4 -80 %d -60 %d {}" % (y, y))
            lines.append("T {%s} -55 %d 0 0 0.2 0.2 {}" % (pin, y - 6))
        else:
            x = 80
            lines.append("L 4 60 %d 80 %d {}" % (y, y))
            lines.append("T {%s} 55 %d 0 1 0.2 0.2 {}" % (pin, y - 6))
        pins[pin] = (x, y, side == "right")
    body = []
    for pin in ports:
        x, y, _ = pins[pin]
        direction = "in" if pin in INPUTS else ("out" if pin in OUTPUTS else "inout")
        body.append("B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s}" % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, pin, direction))
    lines[1:1] = body
    lines.append("T {@symname} -50 %d 0 0 0.25 0.25 {}" % (height - 15))
    lines.append("T {@name} -50 -40 0 0 0.25 0.25 {}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return pins


INPUTS = {"INP", "INN", "CLK", "SIGN", "MAG4", "MAG3", "MAG2", "MAG1", "MAG0", "HALF", "VREF"}
OUTPUTS = {"OUTP", "OUTN"}

# unit device and pair size
# A 0.42 x 0.6 um unit keeps one unit's current sigma near 0.15 LSB at ss. Read through the mux in
# calibration, 60 units a side gave an LSB of only 1.14 mV at ss on the drawn core (range 35 mV), and
# 48 gave 1.50 mV there (range 46.4 mV) but a largest step of 2.46 mV at ff; 50 share the margin.
UNIT_W, UNIT_L, PAIR_UNITS = 0.42, 0.6, 50


def comparator(path):
    sheet = Sheet()
    sheet.ports(-600, -400, [("INP", "in"), ("INN", "in"), ("CLK", "in"), ("OUTP", "out"), ("OUTN", "out"),
                             ("DIP", "io"), ("DIN", "io"), ("TAIL", "io"), ("VDD", "io"), ("VSS", "io")])
    sheet.code(-600, -600, "unit", ".param wu=%s lu=%s" % (UNIT_W, UNIT_L))
    sheet.text(-600, -660, "Unit device, the same as in the trim array", 0.25)

    # tail, reset and clock inverter
    sheet.text(-300, -460, "tail and reset", 0.3)
    sheet.fet("MTAIL", "nfet_01v8", -200, -300, "TAIL", "CLK", "VSS", "VSS", 4, 0.15, "FLAG at ss 30 ps sooner than at 6 um, on the extracted core")
    sheet.fet("MRSTP", "pfet_01v8", 40, -300, "DIP", "CLK", "VDD", "VDD", 3, 0.15, "full reset of the drawn DIP at ss")
    sheet.fet("MRSTN", "pfet_01v8", 280, -300, "DIN", "CLK", "VDD", "VDD", 3, 0.15, "full reset of the drawn DIN at ss")
    sheet.fet("MCKP", "pfet_01v8", 520, -360, "CLKB", "CLK", "VDD", "VDD", 2, 0.15, "local clock inverter, scaled with MLT")
    sheet.fet("MCKN", "nfet_01v8", 520, -220, "CLKB", "CLK", "VSS", "VSS", 1.5, 0.15, "fast fall: CLKB starts the latch")

    # latch
    sheet.text(800, -460, "latch", 0.3)
    sheet.fet("MLT", "pfet_01v8", 900, -360, "LT", "CLKB", "VDD", "VDD", 8, 0.15, "latch tail, feeds both sides; larger costs power for little speed")
    sheet.fet("MLPP", "pfet_01v8", 800, -180, "OUTP", "OUTN", "LT", "VDD", 6, 0.15, "L 0.15: at L 0.2 the drawn core takes 1 ns at ss")
    sheet.fet("MLPN", "pfet_01v8", 1040, -180, "OUTN", "OUTP", "LT", "VDD", 6, 0.15, "L 0.15: at L 0.2 the drawn core takes 1 ns at ss")
    sheet.fet("MLNP", "nfet_01v8", 800, -20, "OUTP", "OUTN", "VSS", "VSS", 2, 0.15, "pulls the losing side down; at 1 um the latch hung near 0.9 V at tt")
    sheet.fet("MLNN", "nfet_01v8", 1040, -20, "OUTN", "OUTP", "VSS", "VSS", 2, 0.15, "pulls the losing side down; at 1 um the latch hung near 0.9 V at tt")
    sheet.fet("MDP", "nfet_01v8", 1280, -180, "OUTP", "DIP", "VSS", "VSS", 2, 0.3, "holds OUTP low until DIP falls, area for about 3 mV of offset at ss")
    sheet.fet("MDN", "nfet_01v8", 1520, -180, "OUTN", "DIN", "VSS", "VSS", 2, 0.3, "holds OUTN low until DIN falls, area for about 3 mV of offset at ss")

    # input pair, one unit per instance
    sheet.text(-300, 140, "input pair: %d units a side, each its own instance" % PAIR_UNITS, 0.3)
    for index in range(PAIR_UNITS):
        column, row = index % 12, index // 12
        x, y = -200 + 240 * column, 300 + 200 * row
        sheet.fet("MINP%d" % index, "nfet_01v8_lvt", x, y, "DIP", "INP", "TAIL", "VSS", "wu", "lu",
                  "unit: lvt for overdrive at ss")
        sheet.fet("MINN%d" % index, "nfet_01v8_lvt", x, y + 900, "DIN", "INN", "TAIL", "VSS", "wu", "lu",
                  "unit: lvt for overdrive at ss")
    sheet.write(path)


# gate drivers and trim reference
SWITCH_W, PULL_W, LOGIC_W = 1.6, 0.105, 0.42
COMPENSATION_AREA, HOLD_AREA = 3.9, 2.9
HALF_L = 0.9
FILTER_R_W, FILTER_R_L, FILTER_C = 1.41, 1, 11


def driver(sheet, x, y, tag, first, second, line, weight, title):
    """The line follows VREFF when first and second are high, else VSS."""
    off = "%s_OFF" % tag
    on = "%s_ON" % tag
    stack = "%s_X" % tag
    logic = max(1, weight // 4)
    inverter = max(1, weight // 2)
    sheet.text(x - 100, y - 160, title, 0.25)

    # decode the select
    sheet.fet("M%sAP" % tag, "pfet_01v8", x, y, off, first, "VDD", "VDD", LOGIC_W * logic, 0.15, "nand")
    sheet.fet("M%sBP" % tag, "pfet_01v8", x + 240, y, off, second, "VDD", "VDD", LOGIC_W * logic, 0.15, "nand")
    sheet.fet("M%sAN" % tag, "nfet_01v8", x, y + 200, off, first, stack, "VSS", LOGIC_W * logic, 0.15, "nand")
    sheet.fet("M%sBN" % tag, "nfet_01v8", x + 240, y + 200, stack, second, "VSS", "VSS", LOGIC_W * logic, 0.15, "nand")
    sheet.fet("M%sIP" % tag, "pfet_01v8", x + 480, y, on, off, "VDD", "VDD", LOGIC_W * inverter, 0.15,
              "scaled with CK, ON rises in under 1 ns at ss")
    sheet.fet("M%sIN" % tag, "nfet_01v8", x + 480, y + 200, on, off, "VSS", "VSS", LOGIC_W * inverter, 0.15, "drives CK")

    # switch the line
    # The PMOS well sits on VREFF, so no junction of the line faces VDD while it ramps. With its
    # source at VREFF the PMOS turns on only below VREFF - |Vtp|, after the pull-down has let go.
    sheet.fet("M%sTP" % tag, "pfet_01v8_lvt", x + 720, y, line, off, "VREFF", "VREFF",
              "%d*wsw" % weight, 0.35, "lvt: 0.85 V of drive at ss; settles the held line")
    sheet.fet("M%sPD" % tag, "nfet_01v8", x + 720, y + 200, line, off, "VSS", "VSS",
              "max(0.42, %d*wpd)" % weight, 0.15, "idle line to VSS")

    # lend the line its charge from VDD
    # ON rises as the line connects and pushes most of the line's charge into it, so the 1 kOhm
    # source has little to replace. ON falls after the PMOS is off, into a line held at VSS.
    side = max(2, round((COMPENSATION_AREA * weight) ** 0.5, 1))
    sheet.mim("C%sK" % tag, x + 960, y + 100, line, on, side, side, 1, "with CxH, ON's swing brings the line near 0.85 V at ss")

    # hold the line through evaluation
    # The falling TAIL pulls every line down through the units' gate capacitance. Both capacitors
    # scale with the weight, so that the sag is the same fraction for every bit and the wiring's
    # fixed load no longer favours the small bits.
    side = max(2, round((HOLD_AREA * weight) ** 0.5, 1))
    sheet.mim("C%sH" % tag, x + 1200, y + 100, line, "VSS", side, side, 1, "about 14 fF a unit with CxK, 2 um sides at least")


def trim_array(path):
    sheet = Sheet()
    sheet.ports(-700, -400, [("DIP", "io"), ("DIN", "io"), ("TAIL", "io"), ("VREF", "in"), ("SIGN", "in"),
                             ("MAG4", "in"), ("MAG3", "in"), ("MAG2", "in"), ("MAG1", "in"), ("MAG0", "in"),
                             ("HALF", "in"), ("VDD", "io"), ("VSS", "io")])
    sheet.code(-700, -640, "unit", ".param wu=%s lu=%s lh=%s wsw=%s wpd=%s"
               % (UNIT_W, UNIT_L, HALF_L, SWITCH_W, PULL_W))
    sheet.text(-700, -700, "Unit device, the same as in the comparator pair; line switches per unit of weight", 0.25)

    # filter the trim reference
    sheet.text(-300, -520, "trim reference", 0.3)
    sheet.resistor("RF", -200, -360, "VREF", "VREFF", "VSS", FILTER_R_W, FILTER_R_L,
                   "about 0.5 kOhm, tau near 0.2 ns with CF")
    sheet.mim("CF", 40, -360, "VREFF", "VSS", FILTER_C, FILTER_C, 1,
              "0.25 pF: kept small, because a large CF holds a line's kick for longer than a decision")
    sheet.fet("MSIP", "pfet_01v8", 320, -420, "SIGNB", "SIGN", "VDD", "VDD", 0.84, 0.15, "sign inverter")
    sheet.fet("MSIN", "nfet_01v8", 320, -280, "SIGNB", "SIGN", "VSS", "VSS", 0.42, 0.15, "sign inverter")

    # place the trim units, one per instance
    y = 0
    sheet.text(-300, y - 60, "trim units: 2^b units a side for MAG b, drain on DIP or DIN, source on TAIL", 0.3)
    for bit in range(5):
        for index in range(2 ** bit):
            column = index
            sheet.fet("MUP%d_%d" % (bit, index), "nfet_01v8_lvt", -200 + 240 * column, y + 100, "DIP", "GP%d" % bit,
                      "TAIL", "VSS", "wu", "lu", "trim unit, same as a pair unit")
            sheet.fet("MUN%d_%d" % (bit, index), "nfet_01v8_lvt", -200 + 240 * column, y + 300, "DIN", "GN%d" % bit,
                      "TAIL", "VSS", "wu", "lu", "trim unit, same as a pair unit")
        y += 500
    sheet.text(-300, y - 60, "half-LSB branches", 0.3)
    sheet.fet("MHP", "nfet_01v8_lvt", -200, y + 100, "DIP", "GHP", "TAIL", "VSS", "wu", "lh",
              "unit width; L 1.0 gave 0.29 LSB and L 0.8 gave 0.77 LSB at ss")
    sheet.fet("MHN", "nfet_01v8_lvt", -200, y + 300, "DIN", "GHN", "TAIL", "VSS", "wu", "lh",
              "unit width; L 1.0 gave 0.29 LSB and L 0.8 gave 0.77 LSB at ss")

    # drive the gates, the half lines as weight 2 for their gate area
    x0, y0 = 4400, 0
    row = 0
    for bit in range(5):
        driver(sheet, x0, y0 + 600 * row, "P%d" % bit, "MAG%d" % bit, "SIGNB", "GP%d" % bit, 2 ** bit,
               "GP%d: MAG%d and not SIGN" % (bit, bit))
        row += 1
        driver(sheet, x0, y0 + 600 * row, "N%d" % bit, "MAG%d" % bit, "SIGN", "GN%d" % bit, 2 ** bit,
               "GN%d: MAG%d and SIGN" % (bit, bit))
        row += 1
    driver(sheet, x0, y0 + 600 * row, "HP", "HALF", "SIGN", "GHP", 2, "GHP: HALF and SIGN, opposite to the magnitude side")
    row += 1
    driver(sheet, x0, y0 + 600 * row, "HN", "HALF", "SIGNB", "GHN", 2, "GHN: HALF and not SIGN, opposite to the magnitude side")
    sheet.write(path)


def core(path, comparator_pins, trim_pins):
    sheet = Sheet()
    sheet.ports(-600, -300, [("INP", "in"), ("INN", "in"), ("CLK", "in"), ("VREF", "in"), ("SIGN", "in"),
                             ("MAG4", "in"), ("MAG3", "in"), ("MAG2", "in"), ("MAG1", "in"), ("MAG0", "in"),
                             ("HALF", "in"), ("OUTP", "out"), ("OUTN", "out"), ("VDD", "io"), ("VSS", "io")])
    sheet.instance("comparator.sym", "xcmp", 0, 0, {p: v for p, v in comparator_pins.items()})
    sheet.instance("trim_array.sym", "xtrim", 400, 0, {p: v for p, v in trim_pins.items()})
    sheet.write(path)


def main(folder):
    comparator_pins = symbol(os.path.join(folder, "comparator.sym"), "comparator",
                             ["INP", "INN", "CLK", "OUTP", "OUTN", "DIP", "DIN", "TAIL", "VDD", "VSS"],
                             {"INP", "INN", "CLK"})
    trim_pins = symbol(os.path.join(folder, "trim_array.sym"), "trim_array",
                       ["DIP", "DIN", "TAIL", "VREF", "SIGN", "MAG4", "MAG3", "MAG2", "MAG1", "MAG0", "HALF", "VDD", "VSS"],
                       {"VREF", "SIGN", "MAG4", "MAG3", "MAG2", "MAG1", "MAG0", "HALF"})
    comparator(os.path.join(folder, "comparator.sch"))
    trim_array(os.path.join(folder, "trim_array.sch"))
    core(os.path.join(folder, "core.sch"), comparator_pins, trim_pins)


if __name__ == "__main__":
    main(sys.argv[1])
