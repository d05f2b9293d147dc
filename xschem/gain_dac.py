import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from trim_mirror import MOS_FORMAT, PINS, PR, Sheet, junctions  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "gain_dac.sch")

CODE = ["gcode%d" % k for k in reversed(range(8))]
RPPD_SHEET = 260.0

# bias
PEAK = (72, 1, 16)
DROP_RPPD = 3100
DROP_RSIL = 2300
SET = 100e3
STRING_FEED = (104, 1, 26)
FOLLOWER_FEED = (216, 1, 54)

# string, trees and fine chain
BOTTOM = 3.0e3
SEGMENT = 3.43e3
SWITCH = (2, 0.13)
UNIT = 30e3
FIX = 22e3
FINE_SWITCH = (2, 0.13)

# follower
FOLLOWER = (172, 0.48, 43)


def rppd_length(ohms, w=0.5):
    return ohms / RPPD_SHEET * w


def rsil_length(ohms, w=0.5):
    return ohms / 7.0 * w


class DacSheet(Sheet):
    def device(self, kind, x, y, name, w, l, ng=1, body=None, count=1):
        """A transistor or an instance array of them, its body on the rail unless given."""
        a_s, a_d, p_s, p_d = junctions(w, ng)
        if count > 1:
            name = "%s[%d:0]" % (name, count - 1)
        self.lines.append(
            "C {%ssg13_lv_%s.sym} %g %g 0 0 {name=%s l=%gu w=%gu ng=%d m=1 model=sg13_lv_%s spiceprefix=X\n"
            "as=%.6gp ad=%.6gp ps=%.6gu pd=%.6gu\nformat=\"%s\"}"
            % (PR, kind, x, y, name, l, w, ng, kind, a_s, a_d, p_s, p_d, MOS_FORMAT))
        pins = {pin: (x + dx, y + dy) for pin, (dx, dy) in PINS[kind].items()}
        self.label(*pins["b"], body or ("vdd" if kind == "pmos" else "vss"))
        return pins

    def resistor(self, x, y, name, ohms, model="rppd", count=1):
        if count > 1:
            name = "%s[%d:0]" % (name, count - 1)
        length = rppd_length(ohms) if model == "rppd" else rsil_length(ohms)
        self.lines.append("C {%s%s.sym} %g %g 0 0 {name=%s w=0.5e-6 l=%.6ge-6 model=%s body=vss spiceprefix=X b=0 m=1}"
                          % (PR, model, x, y, name, length, model))
        return (x, y - 30), (x, y + 30)


def inverters(s, x0, y0):
    """Complements of the eight code bits for the switches that close on a 0."""
    p = s.device("pmos", x0, y0, "MPINV", 0.6, 0.13, count=8)
    n = s.device("nmos", x0, y0 + 130, "MNINV", 0.3, 0.13, count=8)
    s.wire(p["s"], (x0 + 20, y0 - 80))
    s.label(x0 + 20, y0 - 80, "vdd")
    s.wire(n["s"], (x0 + 20, y0 + 210))
    s.label(x0 + 20, y0 + 210, "vss", left=True)
    s.wire(p["g"], (x0 - 60, y0), (x0 - 60, y0 + 65), (x0 - 60, y0 + 130), n["g"])
    s.wire((x0 - 160, y0 + 65), (x0 - 60, y0 + 65))
    s.label(x0 - 160, y0 + 65, ",".join(CODE), left=True)
    s.wire(p["d"], (x0 + 20, y0 + 65), n["d"])
    s.wire((x0 + 20, y0 + 65), (x0 + 160, y0 + 65))
    s.label(x0 + 160, y0 + 65, ",".join(c.replace("gcode", "gcodeb") for c in CODE))
    s.text(x0 - 160, y0 - 150, "code complements", 0.3)
    s.text(x0 + 60, y0 + 250, "minimum inverters, they only drive switch gates")


def bias(s, x0, y0):
    """Peaking current source and its two copies, one for the string and one for the follower."""
    s.text(x0 - 100, y0 - 200, "peaking current source", 0.3)
    s.text(x0 - 100, y0 - 165, "the copies sit near the peak of their current against the MPEAK current,")
    s.text(x0 - 100, y0 - 145, "so they follow neither vdd nor the process much")
    peak = s.device("pmos", x0, y0, "MPEAK", *PEAK)
    s.wire(peak["s"], (x0 + 20, y0 - 90))
    s.text(x0 + 50, y0 - 20, "72/1, near weak inversion at 8 to 10 uA")
    top, bottom = s.resistor(x0 + 20, y0 + 100, "RDROP1", DROP_RPPD)
    s.wire(peak["d"], (x0 + 20, y0 + 50), top)
    s.label(x0 + 20, y0 + 50, "peak")
    s.text(x0 + 50, y0 + 80, "%.2g kohm rppd and %.2g kohm rsil drop about 50 mV;" % (DROP_RPPD / 1e3, DROP_RSIL / 1e3))
    s.text(x0 + 50, y0 + 100, "the rsil share sets how fast the string current rises with temperature,")
    s.text(x0 + 50, y0 + 120, "chosen for the least step error with the codes of the other temperature end")
    top2, bottom2 = s.resistor(x0 + 20, y0 + 220, "RDROP2", DROP_RSIL, model="rsil")
    s.wire(bottom, (x0 + 20, y0 + 160), top2)
    s.label(x0 + 20, y0 + 160, "drop")
    top3, bottom3 = s.resistor(x0 + 20, y0 + 360, "RSET", SET)
    s.wire(bottom2, (x0 + 20, y0 + 290), top3)
    s.label(x0 + 20, y0 + 290, "sense")
    s.wire(peak["g"], (x0 - 60, y0), (x0 - 60, y0 + 290), (x0 + 20, y0 + 290))
    s.label(*bottom3, "vss", left=True)
    s.text(x0 + 50, y0 + 360, "100 kohm sets the MPEAK current")

    for i, (name, feed, net, words) in enumerate([
            ("MSTR", STRING_FEED, "t16", "104/1, about 4 uA into the string"),
            ("MFOLB", FOLLOWER_FEED, "vctrl", "216/1, about 8 uA, so the follower slews the gate filter in under 100 ns")]):
        x = x0 + 450 + 350 * i
        copy = s.device("pmos", x, y0, name, *feed)
        s.wire(copy["s"], (x + 20, y0 - 90))
        s.wire(copy["g"], (x - 40, y0), (x - 40, y0 + 50))
        s.label(x - 40, y0 + 50, "peak", left=True)
        s.wire(copy["d"], (x + 20, y0 + 110))
        s.label(x + 20, y0 + 110, net)
        s.text(x + 40, y0 + 140, words)
    s.rail(y0 - 90, [x0 - 100, x0 + 20, x0 + 470, x0 + 820])
    s.label(x0 - 100, y0 - 90, "vdd", left=True)


def string(s, x0, y0):
    """Sixteen equal segments over a bottom resistor, fed from the top by MSTR."""
    s.text(x0 - 100, y0 - 200, "coarse string", 0.3)
    s.text(x0 - 100, y0 - 165, "taps t0 to t16 sit between 10 and 300 mV, where single nmos switches conduct well")
    top, bottom = s.resistor(x0, y0, "RSEG", SEGMENT, count=16)
    s.label(*top, ",".join("t%d" % k for k in range(16, 0, -1)))
    s.label(*bottom, ",".join("t%d" % k for k in range(15, -1, -1)))
    s.text(x0 + 30, y0 - 10, "%.3g kohm each, about 14 mV at 4 uA and 27 C" % (SEGMENT / 1e3))
    top, bottom = s.resistor(x0, y0 + 200, "RBOTTOM", BOTTOM)
    s.label(*top, "t0")
    s.label(*bottom, "vss", left=True)
    s.text(x0 + 30, y0 + 190, "%.2g kohm lifts code 0 about 12 mV off vss, so the lowest step finds a code near 30" % (BOTTOM / 1e3))


def tree(s, x0, y0, side, taps):
    """Binary tree of nmos switches from 16 taps to one node, gcode4 at the taps and gcode7 at the root."""
    nodes = taps
    x = x0
    for level in range(4):
        pairs = len(nodes) // 2
        outs = [side if level == 3 else "%s%d_%d" % (side, level, m) for m in range(pairs)]
        bit = 4 + level
        gates = []
        for m in reversed(range(pairs)):
            gates += ["gcode%d" % bit, "gcodeb%d" % bit]
        sources = []
        for m in reversed(range(pairs)):
            sources += [outs[m], outs[m]]
        drains = list(reversed(nodes))
        sw = s.device("nmos", x, y0, "M%s%d" % (side.upper(), level), *SWITCH, count=len(nodes))
        s.label(*sw["d"], ",".join(drains), left=True)
        s.label(*sw["g"], ",".join(gates), left=True)
        s.label(*sw["s"], ",".join(sources))
        nodes = outs
        x += 260
    return nodes[0]


def fine(s, x0, y0):
    """Fine chain across the selected segment: A below z, B above it, each a binary set of units."""
    s.text(x0 - 100, y0 - 200, "fine chain", 0.3)
    s.text(x0 - 100, y0 - 165, "A is f units and B is 15 - f units, so z steps by a sixteenth of the segment")
    s.text(x0 - 100, y0 - 145, "and the chain keeps its 15 units and four closed switches at every code")
    below = "lo"
    x = x0
    for chain, name in (("a", "A"), ("b", "B")):
        for bit in range(4):
            units = 1 << bit
            node = "z" if (chain == "a" and bit == 3) else "%s%d" % (chain, bit)
            if units > 1:
                inner = ["%s%d_%d" % (chain, bit, k) for k in range(units - 1)]
                tops = [node] + list(reversed(inner))
                bottoms = list(reversed(inner)) + [below]
            else:
                tops, bottoms = [node], [below]
            top, bottom = s.resistor(x, y0, "R%s%d" % (name, bit), UNIT, count=units)
            s.label(*top, ",".join(tops))
            s.label(*bottom, ",".join(bottoms), left=True)
            sw = s.device("nmos", x + 130, y0, "M%s%d" % (name, bit), *FINE_SWITCH)
            s.label(*sw["d"], node)
            s.label(*sw["s"], below, left=True)
            s.label(*sw["g"], ("gcodeb%d" if chain == "a" else "gcode%d") % bit, left=True)
            below = node
            x += 300
    top, bottom = s.resistor(x, y0, "RFIX", FIX)
    s.label(*bottom, below, left=True)
    s.label(*top, "hi")
    s.text(x0 + 30, y0 + 60, "%.3g kohm units, far above a segment and the tree's switches" % (UNIT / 1e3))
    s.text(x0 + 30, y0 + 80, "A shorts a unit group whose bit is 0, B one whose bit is 1")
    s.text(x + 30, y0 + 60, "%.3g kohm, one unit less the two tree paths," % (FIX / 1e3))
    s.text(x + 30, y0 + 80, "so the step from code 15 to 16 of a segment stays one step")


def output(s, x0, y0):
    """PMOS follower from z onto vctrl, and the gzero pull-down."""
    s.text(x0 - 100, y0 - 200, "follower", 0.3)
    s.text(x0 - 100, y0 - 165, "lifts z by the source-gate voltage of a wide pmos in its own well;")
    s.text(x0 - 100, y0 - 145, "that voltage falls with temperature against the rising string current")
    fol = s.device("pmos", x0, y0, "MFOL", *FOLLOWER, body="vctrl")
    s.label(*fol["g"], "z", left=True)
    s.wire(fol["s"], (x0 + 20, y0 - 80), (x0 + 320, y0 - 80))
    s.label(*fol["d"], "vss", left=True)
    s.text(x0 + 50, y0 + 40, "wide and long for a low source-gate voltage that tracks the gain device over temperature")
    s.text(x0 + 50, y0 + 20, "%.4g/%.3g in its own well tied to vctrl, so no body effect;" % FOLLOWER[:2])
    zero = s.device("nmos", x0 + 300, y0 + 100, "MZERO", 1, 0.13)
    s.wire(zero["d"], (x0 + 320, y0 - 80))
    s.wire((x0 + 320, y0 - 80), (x0 + 500, y0 - 80))
    s.label(*zero["g"], "gzero", left=True)
    s.label(*zero["s"], "vss", left=True)
    s.text(x0 + 350, y0 + 120, "1/0.13 holds vctrl within a few mV of vss")
    s.text(x0 + 350, y0 + 140, "against the follower's feed while gzero is high")
    s.port("opin", x0 + 500, y0 - 80, "vctrl", left=False)


def gain_dac():
    ports = ["vdd", "vss", "gzero"] + CODE + ["vctrl"]
    s = DacSheet(ports)
    s.text(-700, -1300, "generated by xschem/gain_dac.py, which types out the arrays: edit it, not this file")
    s.port("iopin", -600, -1200, "vdd")
    s.label(-600, -1200, "vdd")
    s.port("iopin", -600, 1400, "vss")
    s.label(-600, 1400, "vss")
    s.port("ipin", -600, 800, "gzero")
    s.label(-600, 800, "gzero")
    for i, net in enumerate(CODE):
        s.port("ipin", -600, -200 + 40 * i, net)
        s.label(-600, -200 + 40 * i, net)

    inverters(s, -200, 300)
    bias(s, 400, -800)
    string(s, 1800, -100)

    s.text(2300, -300, "coarse trees", 0.3)
    s.text(2300, -265, "lo takes tap t(c) and hi tap t(c+1) for coarse code c = gcode7..4;")
    s.text(2300, -245, "2/0.13 switches, a few kohm each, carry only the fine chain's current")
    tree(s, 2400, 0, "lo", ["t%d" % k for k in range(16)])
    tree(s, 2400, 400, "hi", ["t%d" % k for k in range(1, 17)])

    fine(s, 3700, 800)
    output(s, 6400, 200)
    return s


if __name__ == "__main__":
    gain_dac().write(OUT)
