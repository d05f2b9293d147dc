import math
import sys
import os

from typeout import Sheet

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
F0 = 2.44e9
LS = 1.4e-9

P = dict(
    m1_w=17.5, m1_ng=7, m1_l=0.35,
    m2_w=100, m2_ng=20, m2_l=0.13, md2_w=160, md2_ng=32, ci_w=1.4, cp_w=20, cp_ng=4, c1_w=4.2, c2_w=3, cex=13,
    m3_w=10, m3_ng=2, m3_count=8, m4_w=80, m4_ng=16,
    cin=58, cc=22, ct1=22.1, ct2=20.8, rq1=444, rq2=330,
    vg_w=80, vg_ng=16,
)


def rppd_length(ohms, w):
    # rppd: 260 ohm/sq plus 70 ohm um end resistance
    return (ohms - 70e-6 / (w * 1e-6)) / 260 * w


def rsil_length(ohms, w):
    return (ohms - 9e-6 / (w * 1e-6)) / 7 * w


def lna_core(p):
    s = Sheet()
    ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "rf_in"), ("opin", "lg_in"), ("iopin", "g1"),
             ("iopin", "s1"), ("iopin", "d1"), ("opin", "out"), ("ipin", "ilna1"), ("ipin", "ilna2"),
             ("ipin", "icas")]
    for i, (kind, net) in enumerate(ports):
        s.port(-400, -800 + 40 * i, kind, net)
        s.label(-400, -800 + 40 * i, net)

    # input dc block
    s.text(0, -900, "input dc block")
    s.cmim(0, -800, "Cin", "rf_in", "lg_in", p["cin"], p["cin"],
           "5 pF, its 13 ohm is absorbed by Lg")

    # stage 1
    s.text(300, -900, "stage 1")
    for i in range(8):
        s.mos(300 + 160 * i, -500, "nmos", "M1" + "ABCDEFGH"[i], "n1", "g1", "s1", "vss",
              p["m1_w"], p["m1_l"], p["m1_ng"],
              "8 x 17.5/0.35, gm near 20 mS at 2 mA for the match" if i == 0 else "")
    s.cmim(2700, -100, "Cex", "g1", "s1", p["cex"], p["cex"],
           "0.25 pF, brings the input to 0.55 pF so Ls = 1.4 nH gives 50 ohm")
    s.mos(300, -750, "nmos", "M2", "d1", "vcas", "n1", "vss", p["m2_w"], p["m2_l"], p["m2_ng"],
          "100/0.13, drain-node pole far above 2.44 GHz")

    # stage-1 bias diode
    s.text(300, -250, "stage-1 bias diode")
    for i in range(8):
        s.mos(300 + 160 * i, -100, "nmos", "MD1" + "ABCDEFGH"[i], "n1d", "ilna1", "sb1", "vss",
              p["m1_w"], p["m1_l"], p["m1_ng"], "1:1 copy of M1" if i == 0 else "")
    s.mos(300, -200, "nmos", "MD2", "ilna1", "vcas", "n1d", "vss", p["md2_w"], p["m2_l"], p["md2_ng"],
          "160/0.13, wider than M2 because it runs at 0.2 V Vds, so the diode drain matches M1")
    rb = 2 * math.pi * F0 * LS / 10
    s.res(1700, -100, "rsil", "Rbal", "sb1", "vss", 20, rsil_length(rb, 20),
          "ballast equal to the dc resistance of Ls (%.2f ohm)" % rb)
    s.res(1900, -100, "rppd", "Rg1", "ilna1", "g1", 0.5, rppd_length(20e3, 0.5),
          "20 kohm gate feed, 0.5 % of the output noise")
    s.cmim(2100, -100, "Cb1", "ilna1", "vss", 40, 40, "2.4 pF bias node decoupling")

    # cascode bias
    s.text(300, 150, "cascode bias")
    s.mos(300, 250, "nmos", "MCI", "icas", "icas", "vss", "vss", p["ci_w"], p["m1_l"], 1,
          "1.4/0.35, holds icas near the ilna1 level")
    s.mos(500, 250, "nmos", "MCM", "pcas", "icas", "vss", "vss", p["ci_w"], p["m1_l"], 1, "equal to MCI")
    s.mos(700, 250, "pmos", "MCP", "pcas", "pcas", "vdd", "vdd", p["cp_w"], 0.5, p["cp_ng"],
          "20/0.5, low saturation voltage under vcas at 1.08 V")
    s.mos(900, 250, "pmos", "MCS", "vcas", "pcas", "vdd", "vdd", p["cp_w"], 0.5, p["cp_ng"], "equal to MCP")
    s.mos(300, 450, "nmos", "MC2", "vcas", "vcas", "nc1", "vss", p["c2_w"], p["m2_l"], 1,
          "M2 at a third of its current density")
    s.mos(500, 450, "nmos", "MC1", "nc1", "nc1", "vss", "vss", p["c1_w"], p["m1_l"], 1,
          "M1 at a third of its current density, so vcas sits about 0.15 V under Vgs1 + Vgs2")
    s.cmim(800, 450, "Ccas", "vcas", "vss", 40, 40, "2.4 pF cascode gate decoupling")

    # tank 1
    s.text(1200, 150, "tank 1")
    s.cmim(1200, 250, "Ct1", "d1", "vdd", p["ct1"], p["ct1"], "tunes L_d1 = 4 nH to 2.44 GHz with the device and wiring load")
    s.res(1400, 250, "rppd", "Rq1", "d1", "vdd", 2, rppd_length(p["rq1"], 2),
          "loaded Q 4.6 at tt and at most 4.9 at the corners")

    # stage 2
    s.text(300, 550, "stage 2")
    s.cmim(300, 650, "Cc", "d1", "g3", p["cc"], p["cc"], "0.73 pF interstage dc block, about 8 x the M3 gate")
    for i in range(p["m3_count"]):
        s.mos(500 + 160 * i, 800, "nmos", "M3" + "ABCDEFGH"[i], "n3", "g3", "vss", "vss",
              p["m3_w"], 0.13, p["m3_ng"], "8 x 10/0.13, 8:1 with MD3, about 2.0 mA" if i == 0 else "")
    s.mos(500, 650, "nmos", "M4", "out", "vcas", "n3", "vss", p["m4_w"], 0.13, p["m4_ng"],
          "80/0.13 cascode, same density as M3")
    s.mos(500, 1000, "nmos", "MD3", "n3d", "ilna2", "vss", "vss", p["m3_w"], 0.13, p["m3_ng"],
          "one M3 instance, fed 250 uA")
    s.mos(500, 1100, "nmos", "MD4", "ilna2", "vcas", "n3d", "vss", p["m4_w"] / 8, 0.13,
          max(1, p["m4_ng"] // 8), "one eighth of M4")
    s.res(900, 1000, "rppd", "Rg3", "ilna2", "g3", 0.5, rppd_length(20e3, 0.5), "20 kohm gate feed")
    s.cmim(1100, 1000, "Cb2", "ilna2", "vss", 30, 30, "1.35 pF bias node decoupling")

    # tank 2
    s.text(1800, 550, "tank 2")
    s.cmim(1800, 650, "Ct2", "out", "vdd", p["ct2"], p["ct2"], "tunes L_d2 = 5 nH to 2.44 GHz with the mixer gates")
    s.res(2000, 650, "rppd", "Rq2", "out", "vdd", 2, rppd_length(p["rq2"], 2),
          "loaded Q 4.5 at tt and at most 4.8 at the corners")

    # supply decoupling
    s.text(1800, 900, "supply decoupling")
    for i in range(4):
        s.cmim(1800 + 200 * i, 1000, "Cdec%d" % (i + 1), "vdd", "vss", 60, 60,
               "5.4 pF each, local return for both tanks" if i == 0 else "")
    return s


def gain_device(p):
    s = Sheet()
    for i, (kind, net) in enumerate([("iopin", "d1"), ("ipin", "vctrl"), ("iopin", "vss")]):
        s.port(-300, -200 + 40 * i, kind, net)
        s.label(-300, -200 + 40 * i, net)
    s.cmim(0, -200, "C0", "d1", "x", 36.5, 36.5, "2 pF, 33 ohm at 2.44 GHz")
    s.mos(0, 0, "nmos", "Mvg", "x", "gate", "vss", "vss", p["vg_w"], 0.13, p["vg_ng"],
          "80/0.13, on resistance well under 33 ohm at ss_hot for 19 dB of range")
    s.res(300, 0, "rppd", "Rdc", "x", "vss", 0.5, rppd_length(50e3, 0.5), "50 kohm holds the M_vg drain at 0 V, no dc flows")
    s.res(500, 0, "rppd", "Rgate", "vctrl", "gate", 0.5, rppd_length(10e3, 0.5), "10 kohm")
    s.cmim(700, 0, "Cgate", "gate", "vss", 20, 20,
           "0.6 pF holds the gate at rf ground, so Cgd cannot pump it")
    return s


if __name__ == "__main__":
    lna_core(P).write(OUT + "/lna_core.sch", "xschem/lna_cells.py")
    gain_device(P).write(OUT + "/gain_device.sch", "xschem/lna_cells.py")
