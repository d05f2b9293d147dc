import os
import sys

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "trim_mirror.sch")

FIXED_UNITS = 30
BITS = 6
UNIT = (3.75, 8)
CASCODE = (7.5, 0.3)
ICAS_FINGERS = 4

# copy, output, unit fingers per unit, extra fingers for the rounding half unit
COPIES = [("rep", "rep_out", 1, 0), ("lna1", "ilna1", 8, 4), ("lna2", "ilna2", 1, 0)]
DUMP_DIODES = {"rep": (100, 1, 20), "lna1": (100, 0.35, 20), "lna2": (15, 0.35, 3)}

PR = "sg13g2_pr/"
MOS_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
}
TRIM = ",".join("trim%d" % k for k in reversed(range(BITS)))


def bus(name):
    return ",".join("%s%d" % (name, k) for k in reversed(range(BITS)))


def junctions(w, ng, z1=0.34, z2=0.38):
    """Source and drain areas (um2) and perimeters (um) as the kit's model computes them."""
    wf = w / ng
    if ng % 2:
        a = wf * (z1 + (ng - 1) / 2 * z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
        return a, a, p, p
    a_s = wf * (2 * z1 + max(0, (ng - 2) / 2) * z2)
    a_d = wf * z2 / 2 * ng
    p_s = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2)
    p_d = (wf + z2) * ng
    return a_s, a_d, p_s, p_d


class Sheet:
    def __init__(self, ports):
        self.lines = []
        self.ports = dict.fromkeys(ports)
        self.count = 0

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append("N %g %g %g %g {}" % (x1, y1, x2, y2))

    def rail(self, y, xs):
        """A horizontal line broken at every tap, so each tap is a wire end."""
        self.wire(*[(x, y) for x in sorted(set(xs))])

    def label(self, x, y, net, left=False):
        self.count += 1
        self.lines.append("C {lab_pin.sym} %g %g %d 0 {name=l%d sig_type=std_logic lab=%s}"
                          % (x, y, 0 if left else 2, self.count, net))

    def port(self, kind, x, y, net, left=True):
        self.ports[net] = "C {%s.sym} %g %g %d 0 {name=p%d lab=%s}" % (
            kind, x, y, 0 if left else 2, list(self.ports).index(net) + 1, net)

    def text(self, x, y, words, size=0.2):
        self.lines.append("T {%s} %g %g 0 0 %g %g {}" % (words, x, y, size, size))

    def mos(self, kind, x, y, name, w, l, ng=1, count=1):
        """Places a device, or an instance array of identical devices, and returns its pin points."""
        a_s, a_d, p_s, p_d = junctions(w, ng)
        if count > 1:
            name = "%s[%d:0]" % (name, count - 1)
        self.lines.append(
            "C {%ssg13_lv_%s.sym} %g %g 0 0 {name=%s l=%gu w=%gu ng=%d m=1 model=sg13_lv_%s spiceprefix=X\n"
            "as=%.6gp ad=%.6gp ps=%.6gu pd=%.6gu\nformat=\"%s\"}"
            % (PR, kind, x, y, name, l, w, ng, kind, a_s, a_d, p_s, p_d, MOS_FORMAT))
        pins = {pin: (x + dx, y + dy) for pin, (dx, dy) in PINS[kind].items()}
        self.label(*pins["b"], "vdd" if kind == "pmos" else "vss")
        return pins

    def res(self, x, y, name, l, count=1):
        if count > 1:
            name = "%s[%d:0]" % (name, count - 1)
        self.lines.append("C {%srppd.sym} %g %g 0 0 {name=%s w=1e-6 l=%ge-6 model=rppd body=vss spiceprefix=X b=0 m=1}"
                          % (PR, x, y, name, l))
        return (x, y - 30), (x, y + 30)

    def cmim(self, x, y, name, side):
        self.lines.append("C {%scap_cmim.sym} %g %g 0 0 {name=%s model=cap_cmim w=%ge-6 l=%ge-6 m=1 spiceprefix=X}"
                          % (PR, x, y, name, side, side))
        return (x, y - 30), (x, y + 30)

    def write(self, path):
        missing = [net for net, line in self.ports.items() if line is None]
        if missing:
            raise SystemExit("no port drawn for " + " ".join(missing))
        head = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        with open(path, "w") as out:
            out.write("\n".join(head + list(self.ports.values()) + self.lines) + "\n")


def copy_row(s, y0, copy, per_unit, extra, x_end):
    """One steered copy: the fixed units, then bits 0 to 5, each a unit array over its switch arrays."""
    name = copy.upper()
    rail, pbias_y, out_y, dump_y = y0 - 100, y0 + 60, y0 + 260, y0 + 300
    taps, gates, outs, dumps = [-140], [-200], [], []
    for j in range(BITS + 1):
        x = 300 * j
        fixed = j == 0
        fingers = FIXED_UNITS * per_unit + extra if fixed else per_unit << (j - 1)
        suffix = "F" if fixed else str(j - 1)
        unit = s.mos("pmos", x, y0, "M%s%s" % (name, suffix), *UNIT, count=fingers)
        s.wire(unit["s"], (x + 20, rail))
        taps.append(x + 20)
        s.wire(unit["g"], (x - 40, y0), (x - 40, pbias_y))
        gates.append(x - 40)
        top = (x + 20, y0 + 100)
        switch_name = "M%sFC" % name if fixed else "MS%s%s" % (name, suffix)
        switch = s.mos("pmos", x, y0 + 170, switch_name, *CASCODE, count=fingers)
        s.wire(unit["d"], top, switch["s"])
        s.label(*top, "%s_u%s" % (copy, "" if fixed else j - 1), left=True)
        s.label(*switch["g"], "pcas" if fixed else "on%d" % (j - 1), left=True)
        s.wire(switch["d"], (x + 20, out_y))
        outs.append(x + 20)
        if fixed:
            continue
        dump = s.mos("pmos", x + 120, y0 + 170, "MD%s%s" % (name, suffix), *CASCODE, count=fingers)
        s.wire(top, (x + 140, y0 + 100), dump["s"])
        s.label(*dump["g"], "off%d" % (j - 1), left=True)
        s.wire(dump["d"], (x + 140, dump_y))
        dumps.append(x + 140)
    s.rail(rail, taps + [x_end])
    s.label(-140, rail, "vdd", left=True)
    s.rail(pbias_y, gates)
    s.rail(out_y, outs + [x_end])

    # dump diode near the output's voltage
    w, l, ng = DUMP_DIODES[copy]
    xd = x_end - 220
    diode = s.mos("nmos", xd, y0 + 400, "MN%sDUMP" % name, w, l, ng)
    s.rail(dump_y, dumps + [xd + 20])
    s.label(xd + 20, dump_y, copy + "_dump")
    s.wire(diode["d"], (xd + 20, dump_y))
    s.wire(diode["g"], (xd - 40, y0 + 400), (xd - 40, y0 + 340), (xd + 20, y0 + 340))
    s.label(*diode["s"], "vss", left=True)
    return pbias_y, out_y


def steering(s, y0):
    """Gate drivers of the six bit switches, one instance array each, indexed by bit."""
    rail, ground = y0 - 100, y0 + 380

    # inverter for the complement
    p = s.mos("pmos", 0, y0, "MPTI", 0.6, 0.13, count=BITS)
    n = s.mos("nmos", 0, y0 + 130, "MNTI", 0.3, 0.13, count=BITS)
    s.wire(p["s"], (20, rail))
    s.wire(n["s"], (20, ground))
    s.wire(p["g"], (-60, y0), (-60, y0 + 65), (-60, y0 + 130), n["g"])
    s.wire((-200, y0 + 65), (-60, y0 + 65))
    s.label(-200, y0 + 65, TRIM, left=True)
    s.wire(p["d"], (20, y0 + 65), n["d"])
    s.wire((20, y0 + 65), (120, y0 + 65), (120, y0 + 300), (330, y0 + 300))
    s.label(120, y0 + 300, bus("trim_b"), left=True)
    s.text(-180, y0 + 400, "minimum inverter")

    # on driver
    p = s.mos("pmos", 250, y0, "MPON", 0.3, 0.5, count=BITS)
    n = s.mos("nmos", 250, y0 + 130, "MNON", 8, 0.13, 2, count=BITS)
    s.wire(p["s"], (270, rail))
    s.label(*n["s"], "pcas", left=True)
    s.wire(p["g"], (190, y0), (190, y0 + 130), n["g"])
    s.wire((-60, y0 + 130), (-60, y0 + 200), (190, y0 + 200), (190, y0 + 130))
    s.wire(p["d"], (270, y0 + 65), n["d"])
    s.wire((270, y0 + 65), (380, y0 + 65))
    s.label(380, y0 + 65, bus("on"))
    s.text(150, y0 - 170, "weak pull-ups and strong pull-downs, so the new path turns on before the old one")
    s.text(150, y0 - 150, "turns off, which keeps each unit's drain off vdd and pbias still")

    # off driver, also off whenever rep_en is low, so an unselected unit is cut after the search
    p = s.mos("pmos", 550, y0, "MPOFF", 0.3, 0.5, count=BITS)
    pe = s.mos("pmos", 700, y0, "MPOFFE", 0.3, 0.5, count=BITS)
    n = s.mos("nmos", 550, y0 + 130, "MNOFF", 16, 0.13, 4, count=BITS)
    ne = s.mos("nmos", 550, y0 + 260, "MNOFFE", 16, 0.13, 4, count=BITS)
    s.wire(p["s"], (570, rail))
    s.wire(pe["s"], (720, rail))
    s.wire(p["d"], (570, y0 + 65), n["d"])
    s.wire(pe["d"], (720, y0 + 65), (570, y0 + 65))
    s.wire((720, y0 + 65), (820, y0 + 65))
    s.label(820, y0 + 65, bus("off"))
    s.wire(n["s"], (570, y0 + 195), ne["d"])
    s.label(570, y0 + 195, bus("offs"))
    s.label(*ne["s"], "pcas", left=True)
    s.wire(p["g"], (490, y0), (490, y0 + 130), n["g"])
    s.wire((330, y0 + 300), (490, y0 + 300), (490, y0 + 130))
    s.label(*pe["g"], "rep_en", left=True)
    s.label(*ne["g"], "rep_en", left=True)
    s.text(600, y0 + 400, "stacked pull-down pair, twice as wide as the on pull-down")

    # rep_en complement for the replica's off switch
    p = s.mos("pmos", 900, y0, "MPREN", 0.6, 0.13)
    n = s.mos("nmos", 900, y0 + 130, "MNREN", 0.3, 0.13)
    s.wire(p["s"], (920, rail))
    s.wire(n["s"], (920, ground))
    s.wire(p["g"], (860, y0), (860, y0 + 65), (860, y0 + 130), n["g"])
    s.label(860, y0 + 65, "rep_en", left=True)
    s.wire(p["d"], (920, y0 + 65), n["d"])
    s.wire((920, y0 + 65), (1000, y0 + 65))
    s.label(1000, y0 + 65, "rep_en_b")

    s.rail(rail, [-140, 20, 270, 570, 720, 920, 980])
    s.label(-140, rail, "vdd", left=True)
    s.rail(ground, [-140, 20, 920, 980])
    s.label(-140, ground, "vss", left=True)


def comparator_inputs(s, x0, rep_y, ref_y):
    """Replica and reference switches, the 25:1 resistor pair, node filters and the kickback sections."""
    for side, y in (("rep", rep_y), ("ref", ref_y)):
        sw = s.mos("nmos", x0, y + 90, "MN%s" % side.upper(), *((100, 0.13, 20) if side == "rep" else (4, 0.13)))
        s.label(*sw["g"], "%s_en" % side, left=True)
        node_y = y + 180
        s.wire(sw["s"], (x0 + 20, node_y))
        s.rail(node_y, [x0 + 20, x0 + 100, x0 + 300, x0 + 600] + ([x0 + 150] if side == "rep" else []))
        s.label(x0 + 100, node_y, "%s_node" % side)
        if side == "rep":
            off = s.mos("nmos", x0 + 300, y + 90, "MNREPOFF", 4, 0.13)
            s.wire((x0 - 200, y), (x0 + 20, y), sw["d"])
            s.wire((x0 + 20, y), (x0 + 320, y), off["d"])
            s.label(*off["g"], "rep_en_b", left=True)
            s.label(*off["s"], "vss", left=True)
            s.text(x0 + 40, y + 130, "wide, its gate drive is least at code 63, 1.08 V and hot")
            top, bottom = s.res(x0 + 150, y + 240, "Rrep", 19.4, count=5)
            s.wire((x0 + 150, node_y), top)
            s.label(*bottom, "vss", left=True)
            s.text(x0 + 170, y + 290, "R_rep: five units in parallel")
        else:
            s.port("iopin", x0 - 200, y, "iref")
            s.wire((x0 - 200, y), (x0 + 20, y), sw["d"])
            s.text(x0 + 40, y + 130, "10 uA only")
            top, bottom = s.res(x0 + 150, y + 240, "Rref", 19.4, count=5)
            s.label(*top, "ref_node,ref1,ref2,ref3,ref4")
            s.label(*bottom, "ref1,ref2,ref3,ref4,vss")
            s.text(x0 + 170, y + 290, "R_ref: the same units in series, chained by the bus, so the replica")
            s.text(x0 + 170, y + 310, "runs at 25 x iref; 5.1 kohm units, interdigitated with R_rep")
        top, bottom = s.cmim(x0 + 300, y + 240, "C%s" % side, 25)
        s.wire((x0 + 300, node_y), top)
        s.label(*bottom, "vss", left=True)
        top, bottom = s.res(x0 + 600, y + 240, "Ri%s" % side, 76.7)
        s.wire((x0 + 600, node_y), top)
        s.wire(bottom, (x0 + 600, y + 320), (x0 + 750, y + 320), (x0 + 900, y + 320))
        top, bottom = s.cmim(x0 + 750, y + 380, "Ci%s" % side, 18)
        s.wire((x0 + 750, y + 320), top)
        s.label(*bottom, "vss", left=True)
        s.port("opin", x0 + 900, y + 320, "v%s" % side, left=False)
    s.text(x0 + 320, ref_y + 220, "holds the node against kickback")
    s.text(x0 + 620, ref_y + 440, "equal rc sections, so the comparator's kickback stays common mode")
    s.text(x0 + 620, ref_y + 460, "whatever loads the iref pin, tau near 10 ns with the input pair")


def trim_mirror():
    ports = ["vdd", "vss", "pbias", "pcas"] + TRIM.split(",") + ["ref_en", "rep_en", "iref", "vref", "vrep",
                                                                "ilna1", "ilna2", "icas"]
    s = Sheet(ports)
    s.text(-700, -1800, "generated by xschem/trim_mirror.py, which types out the arrays: edit it, not this file")
    x_end = 2400

    # supplies and controls
    for i, (kind, net) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "pcas"), ("ipin", "ref_en"),
                                     ("ipin", "rep_en")]):
        s.port(kind, -600, -1700 + 40 * i, net)
        s.label(-600, -1700 + 40 * i, net)

    # steered copies
    rows = [(-1400, "replica copy, one unit finger a unit, 25 x iref at the trip"),
            (-750, "first lna copy, eight unit fingers a unit and half a unit more, so the search rounds"),
            (-100, "second lna copy, one unit finger a unit")]
    bus_points = []
    outs = {}
    for (y0, words), (copy, out, per_unit, extra) in zip(rows, COPIES):
        s.text(-140, y0 - 180, words, 0.3)
        pbias_y, out_y = copy_row(s, y0, copy, per_unit, extra, x_end)
        bus_points.append(pbias_y)
        outs[out] = out_y

    # cascode copy for the lna cascode bias
    y0 = 550
    s.text(-140, y0 - 180, "cascode copy for the lna cascode bias", 0.3)
    unit = s.mos("pmos", 0, y0, "MICAS", *UNIT, count=ICAS_FINGERS)
    s.wire(unit["s"], (20, y0 - 100))
    s.rail(y0 - 100, [-140, 20, 200])
    s.label(-140, y0 - 100, "vdd", left=True)
    s.wire(unit["g"], (-40, y0), (-40, y0 + 60), (-200, y0 + 60))
    bus_points.append(y0 + 60)
    s.wire(unit["d"], (20, y0 + 150), (2500, y0 + 150))
    s.port("opin", 2500, y0 + 150, "icas", left=False)
    s.text(60, y0 + 40, "no cascode, to leave icas the most compliance")

    # pbias to every gate line
    s.wire(*[(-200, y) for y in bus_points])
    s.wire((-300, bus_points[1]), (-200, bus_points[1]))
    s.port("ipin", -300, bus_points[1], "pbias")

    # outputs
    s.wire((x_end, outs["ilna1"]), (2500, outs["ilna1"]))
    s.port("opin", 2500, outs["ilna1"], "ilna1", left=False)
    s.wire((x_end, outs["ilna2"]), (2500, outs["ilna2"]))
    s.port("opin", 2500, outs["ilna2"], "ilna2", left=False)
    s.wire((x_end, outs["rep_out"]), (2700, outs["rep_out"]))
    s.label(2600, outs["rep_out"], "rep_out")

    # bit switch drivers
    y0 = 1200
    s.text(-140, y0 - 230, "gate drivers of the bit switches, one element a bit, bit 5 first", 0.3)
    s.text(-140, y0 - 195, "the switches are the cascodes of their units, so their low level is pcas")
    steering(s, y0)
    for i, net in enumerate(TRIM.split(",")):
        s.port("ipin", -600, y0 - 40 + 40 * i, net)
        s.label(-600, y0 - 40 + 40 * i, net)

    # comparator inputs
    s.text(2700, -1400, "replica and reference", 0.3)
    comparator_inputs(s, 2900, outs["rep_out"], -600)
    return s


if __name__ == "__main__":
    trim_mirror().write(OUT)
