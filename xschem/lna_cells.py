import sys
import os

from typeout import Sheet

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))

P = dict(
    ref_w=3, ref_ng=1, ladder_current=3e-6, ladder_top=186e3,
    tap_offsets=[0, 0.04, 0.078, 0.12, 0.172, 0.26],
)


def rppd_length(ohms, w):
    # rppd: 260 ohm/sq plus 70 ohm um end resistance
    return (ohms - 70e-6 / (w * 1e-6)) / 260 * w


def gain_ladder(p, taps):
    s = Sheet()
    ports = [("iopin", "vdd"), ("iopin", "vss")] + [("ipin", "gsel%d" % i) for i in range(7, -1, -1)] \
        + [("opin", "vctrl")]
    for i, (kind, net) in enumerate(ports):
        s.port(-300, -400 + 40 * i, kind, net)
        s.label(-300, -400 + 40 * i, net)
    s.text(0, -500, "tap ladder")
    s.text(0, -560, "taps ride on a diode so the steps follow the threshold of M_vg")
    s.mos(-150, -400, "nmos", "MREF", "tap1", "tap1", "vss", "vss", p["ref_w"], 0.13, p["ref_ng"],
          "sets tap 1 just under the M_vg threshold")
    offsets = p["tap_offsets"]
    current = p["ladder_current"]
    for i in range(1, 6):
        ohms = (offsets[i] - offsets[i - 1]) / current
        s.res(160 * i, -400, "rppd", "Rt%d" % i, "tap%d" % (i + 1), "tap%d" % i, 0.5,
              rppd_length(ohms, 0.5), "%.3g kohm" % (ohms / 1e3))
    ohms = p["ladder_top"]
    s.res(960, -400, "rppd", "Rtop", "vdd", "tap6", 0.5, rppd_length(ohms, 0.5),
          "%.3g kohm, about 3 uA at 1.2 V" % (ohms / 1e3))
    s.text(0, -200, "tap switches")
    for i in range(8):
        tap = "vss" if i == 0 else ("vdd" if i == 7 else "tap%d" % i)
        x = 200 * i
        s.mos(x, -50, "nmos", "MN%d" % i, tap, "gsel%d" % i, "vctrl", "vss", 1, 0.13, 1,
              "minimum switches, they only charge the gate filter" if i == 0 else "")
        s.mos(x, 100, "pmos", "MP%d" % i, tap, "gselb%d" % i, "vctrl", "vdd", 1, 0.13, 1,
              "equal to the nmos, for taps near vdd" if i == 0 else "")
        s.mos(x, 250, "pmos", "MIP%d" % i, "gselb%d" % i, "gsel%d" % i, "vdd", "vdd", 1, 0.13, 1,
              "local inverter for the pmos gate" if i == 0 else "")
        s.mos(x, 400, "nmos", "MIN%d" % i, "gselb%d" % i, "gsel%d" % i, "vss", "vss", 0.5, 0.13, 1, "")
    return s


TAPS = [0.0, 0.333, 0.369, 0.402, 0.433, 0.471, 0.533, 1.0]

if __name__ == "__main__":
    gain_ladder(P, TAPS).write(OUT + "/gain_ladder.sch", "xschem/lna_cells.py")
