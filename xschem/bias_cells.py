import sys
import os

from typeout import Sheet

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))

# unit finger of the trim copies and of the pbias diode, and its cascode finger
UNIT_W, UNIT_L = 3.75, 8
CAS_W, CAS_L = 7.5, 0.3

P = dict(
    fixed_units=40, bits=6,
    copies=[("rep", "rep_out", 1, 0), ("lna1", "ilna1", 8, 0.5), ("lna2", "ilna2", 1, 0)],
    dump=dict(rep=(100, 1, 20), lna1=(100, 0.35, 20), lna2=(15, 0.35, 3)),
    icas_fingers=5, r_unit_l=19.4, r_units=5, c_filter=25, r_iso_l=76.7, c_input=18,
)


def ports(s, entries):
    for i, (kind, net) in enumerate(entries):
        s.port(-400, -1000 + 40 * i, kind, net)
        s.label(-400, -1000 + 40 * i, net)


def mirror(s, x, y, name, drain, fingers, note=""):
    s.mos(x, y, "pmos", name, drain, "pbias", "vdd", "vdd", UNIT_W * fingers, UNIT_L, fingers, note)


def trim_mirror(p):
    s = Sheet()
    trims = ["trim%d" % k for k in range(p["bits"] - 1, -1, -1)]
    ports(s, [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "pbias"), ("ipin", "pcas")]
          + [("ipin", t) for t in trims]
          + [("ipin", "ref_en"), ("ipin", "rep_en"), ("iopin", "iref"), ("opin", "vref"), ("opin", "vrep"),
             ("opin", "ilna1"), ("opin", "ilna2"), ("opin", "icas")])

    # steered copies
    y = -300
    for copy, out, per_unit, extra in p["copies"]:
        s.text(0, y - 100, "%s copy, %d unit fingers per unit" % (copy, per_unit))
        name = copy.upper()
        fingers = round((p["fixed_units"] + extra) * per_unit)
        mirror(s, 0, y, "M%sF" % name, copy + "_u", fingers,
               "%d fixed units%s" % (p["fixed_units"], " and the half unit" if extra else ""))
        s.mos(160, y, "pmos", "M%sFC" % name, out, "pcas", copy + "_u", "vdd", CAS_W * fingers, CAS_L, fingers,
              "one cascode finger per unit finger, as on the switches")
        for k in range(p["bits"]):
            x = 400 + 480 * k
            fingers = per_unit << k
            node = "%s_u%d" % (copy, k)
            mirror(s, x, y, "M%s%d" % (name, k), node, fingers, "bit %d" % k)
            s.mos(x + 160, y, "pmos", "MS%s%d" % (name, k), out, "on%d" % k, node, "vdd",
                  CAS_W * fingers, CAS_L, fingers, "output switch, the unit's cascode" if k == 0 else "")
            s.mos(x + 320, y, "pmos", "MD%s%d" % (name, k), copy + "_dump", "off%d" % k, node, "vdd",
                  CAS_W * fingers, CAS_L, fingers, "dump switch, equal to the output switch" if k == 0 else "")
        y += 300

    # dump loads
    s.text(0, y - 100, "dump loads near the output voltages")
    for i, (copy, _, _, _) in enumerate(p["copies"]):
        w, l, ng = p["dump"][copy]
        node = copy + "_dump"
        s.mos(160 * i, y, "nmos", "MN%sDUMP" % copy.upper(), node, node, "vss", "vss", w, l, ng,
              "diode that holds the dump near the %s output voltage" % copy)
    y += 300

    # cascode copy
    s.text(0, y - 100, "cascode copy for the lna cascode bias")
    mirror(s, 0, y, "MICAS", "icas", p["icas_fingers"], "no cascode, to leave icas the most compliance")
    y += 300

    # cascode gate steering
    s.text(0, y - 100, "cascode gate steering")
    s.text(0, y - 140, "the switches are the cascodes of their units, so their low level is pcas")
    s.text(0, y - 180, "dump switches conduct only while rep_en is high, so an unselected unit is cut after the search")
    for k in range(p["bits"]):
        x = 1280 * k
        t, tb, off = "trim%d" % k, "trim%d_b" % k, "off%d" % k
        s.mos(x, y, "pmos", "MPTI%d" % k, tb, t, "vdd", "vdd", 0.6, 0.13, 1,
              "minimum inverter for the complement" if k == 0 else "")
        s.mos(x + 160, y, "nmos", "MNTI%d" % k, tb, t, "vss", "vss", 0.3, 0.13, 1)
        s.mos(x + 320, y, "pmos", "MPON%d" % k, "on%d" % k, t, "vdd", "vdd", 0.3, 0.5, 1,
              "weak pull-ups and strong pull-downs: the new path turns on before the old one turns off, "
              "or the unit's drain flies to vdd and kicks pbias" if k == 0 else "")
        s.mos(x + 480, y, "nmos", "MNON%d" % k, "on%d" % k, t, "pcas", "vss", 8, 0.13, 2)
        s.mos(x + 640, y, "pmos", "MPOFF%d" % k, off, tb, "vdd", "vdd", 0.3, 0.5, 1)
        s.mos(x + 800, y, "pmos", "MPOFFE%d" % k, off, "rep_en", "vdd", "vdd", 0.3, 0.5, 1)
        s.mos(x + 960, y, "nmos", "MNOFF%d" % k, off, tb, "offs%d" % k, "vss", 16, 0.13, 4,
              "stacked pair twice as wide as the on pull-down" if k == 0 else "")
        s.mos(x + 1120, y, "nmos", "MNOFFE%d" % k, "offs%d" % k, "rep_en", "pcas", "vss", 16, 0.13, 4)
    y += 300

    # replica and reference switches
    s.text(0, y - 100, "replica and reference switches")
    s.mos(0, y, "pmos", "MPREN", "rep_en_b", "rep_en", "vdd", "vdd", 0.6, 0.13, 1, "minimum inverter")
    s.mos(160, y, "nmos", "MNREN", "rep_en_b", "rep_en", "vss", "vss", 0.3, 0.13, 1)
    s.mos(320, y, "nmos", "MNREP", "rep_out", "rep_en", "rep_node", "vss", 100, 0.13, 20,
          "wide, because its gate drive is smallest at code 63, 1.08 V and hot, with 400 uA")
    s.mos(480, y, "nmos", "MNREPOFF", "rep_out", "rep_en_b", "vss", "vss", 4, 0.13, 1,
          "takes the replica current once the search ends")
    s.mos(640, y, "nmos", "MNREF", "iref", "ref_en", "ref_node", "vss", 4, 0.13, 1, "10 uA only")
    y += 300

    # comparator inputs
    s.text(0, y - 100, "comparator inputs")
    s.text(0, y - 140, "R_ref is five units in series and R_rep the same five units in parallel, so the replica runs at 25 x iref")
    units = p["r_units"]
    ohms = 260 * p["r_unit_l"] + 70
    for i in range(units):
        top = "ref_node" if i == 0 else "ref%d" % i
        bottom = "vss" if i == units - 1 else "ref%d" % (i + 1)
        s.res(160 * i, y, "rppd", "Rref%d" % (i + 1), top, bottom, 1, p["r_unit_l"],
              "unit of %.2f kohm, interdigitated with the R_rep units" % (ohms / 1e3) if i == 0 else "")
        s.res(160 * i, y + 150, "rppd", "Rrep%d" % (i + 1), "rep_node", "vss", 1, p["r_unit_l"])
    y += 300
    c = p["c_filter"]
    s.cmim(0, y, "Cref", "ref_node", "vss", c, c, "holds the node against the comparator's kickback")
    s.cmim(160, y, "Crep", "rep_node", "vss", c, c)
    y += 300

    # kickback isolation
    s.text(0, y - 100, "kickback isolation")
    s.text(0, y - 140, "the comparator sees two equal rc sections, so its kickback is common mode whatever loads the iref pin")
    ohms = 260 * p["r_iso_l"] + 70
    s.res(0, y, "rppd", "Riref", "ref_node", "vref", 1, p["r_iso_l"],
          "%.1f kohm, far above the node impedances at the kickback's edges" % (ohms / 1e3))
    s.res(160, y, "rppd", "Rirep", "rep_node", "vrep", 1, p["r_iso_l"])
    c = p["c_input"]
    s.cmim(320, y, "Ciref", "vref", "vss", c, c, "with the input pair's gates, tau near 10 ns")
    s.cmim(480, y, "Cirep", "vrep", "vss", c, c)
    return s


if __name__ == "__main__":
    trim_mirror(P).write(OUT + "/trim_mirror.sch", "xschem/bias_cells.py")
