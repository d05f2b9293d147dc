drc off
load lna_core

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# metal on every level from..to over the area, with the cuts between
# topvia1 sits 0.33 inside because topmetal1 must enclose it by 0.42
proc stack {x1 y1 x2 y2 from to} {
    for {set k $from} {$k <= $to} {incr k} {
        rect metal$k $x1 $y1 $x2 $y2
    }
    for {set k $from} {$k < $to} {incr k} {
        set inset [expr {$k == 5 ? 0.33 : ($k == 6 ? 0.0 : 0.06)}]
        rect via$k [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc tie {x1 y1 x2 y2} {
    rect psd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect psc $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# kit cells are drawn about their own origin, so they are placed by centre
proc place {name x y kind args} {
    set def [magic::gencell_makecell sg13g2::$kind {*}$args doports 0]
    load lna_core
    box $x $y $x $y
    getcell $def child 0 0
    identify $name
}

proc cap {name x y side} {
    place $name $x $y cap_cmim w $side l $side wmax 75 lmax 75
}

# a mos with its sources on a metal1 bar below, its drains joined on a metal2
# plate over the channel and its gates on a metal1 plate above
proc mos {name kind x y w l nf} {
    global bar plate gate
    place $name $x $y $kind w $w l $l nf $nf topc 1 botc 0 conn_gates 1 \
        viagate 0 viadrn 100 viasrc 0 guard 0
    set pitch [expr {$l + 0.38}]
    set left [expr {$x - $nf * $pitch / 2.0}]
    set right [expr {$x + $nf * $pitch / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    set top [expr {$y + $w / 2.0}]
    for {set i 1} {$i <= $nf} {incr i 2} {
        set xs [expr {$left + $i * $pitch}]
        rect metal1 [expr {$xs - 0.13}] [expr {$bottom - 0.6}] [expr {$xs + 0.13}] [expr {$bottom - 0.025}]
    }
    set bar($name) [list [expr {$left - 0.15}] [expr {$bottom - 1.1}] [expr {$right + 0.15}] [expr {$bottom - 0.6}]]
    set plate($name) [list [expr {$left - 0.1}] [expr {$bottom - 0.065}] [expr {$right + 0.1}] [expr {$top - 0.125}]]
    set gate($name) [list $left [expr {$top + 0.045}] $right [expr {$top + 1.2}]]
    rect metal1 {*}$bar($name)
    rect metal2 {*}$plate($name)
    rect metal1 {*}$gate($name)
}

# supply decoupling, 60 um squares of 5.4 pF, bottom plates on one vss sheet and top plates on one vdd sheet
foreach k {0 1 2 3} {
    cap cdec$k [expr {31 + 62 * $k}] 31 60
}
# 40 um square, 2.4 pF on the stage-1 bias node
cap cb1 21 83 40
# 40 um square, 2.4 pF on the cascode gates
cap ccas 63 83 40
# 30 um square, 1.35 pF on the stage-2 bias node
cap cb2 100 78 30
rect metal5 0.4 0.4 247.6 61.6
rect metal5 0.4 61.6 115.6 103.6
rect metal6 1.2 1.2 246.8 60.8

# vdd up the right edge and along the top
rect metal6 244 60 248 202
rect metal6 70 198 248 202

# vss trunk onto the sheet
rect metal3 1 102.5 243 105.5
foreach {x1 x2} {2 12 28 40 52 60 68 84 90 112} {
    stack $x1 102.5 $x2 103.55 3 5
}

# stage-1 array, M1 (a) and its diode (b) common-centroid between shorted dummies (d)
# 8 instances each of 17.5/0.35 in 7 fingers, gm near 20 mS at 2 mA for the match
set y0 120.0
set order {d a b b a a b b a a b b a a b b a d}
set k 0
foreach kind $order {
    set x [expr {72 + 6 * $k}]
    mos [string toupper $kind]$k sg13_lv_nmos $x $y0 2.5 0.35 7
    incr k
    if {$kind eq "d"} {
        rect metal1 [expr {$x - 2.75}] [expr {$y0 - 2.35}] [expr {$x + 2.75}] [expr {$y0 + 2.45}]
        continue
    }
    if {$kind eq "a"} {
        set source 113.5; set gatebus 125.0; set drain 129.0
    } else {
        set source 111.5; set gatebus 127.0; set drain 131.0
    }
    stack [expr {$x - 0.5}] [expr {$y0 - 2.35}] [expr {$x + 0.5}] [expr {$y0 - 1.85}] 1 2
    rect metal2 [expr {$x - 0.5}] $source [expr {$x + 0.5}] [expr {$y0 - 1.85}]
    stack [expr {$x - 0.5}] $source [expr {$x + 0.5}] [expr {$source + 1.5}] 2 3
    stack [expr {$x - 2.4}] [expr {$y0 + 1.75}] [expr {$x - 1.6}] [expr {$y0 + 2.45}] 1 2
    rect metal2 [expr {$x - 2.4}] [expr {$y0 + 1.75}] [expr {$x - 1.6}] [expr {$gatebus + 1.5}]
    stack [expr {$x - 2.4}] $gatebus [expr {$x - 1.6}] [expr {$gatebus + 1.5}] 2 3
    rect metal2 [expr {$x + 0.8}] [expr {$y0 + 1.0}] [expr {$x + 1.6}] [expr {$drain + 1.5}]
    stack [expr {$x + 0.8}] $drain [expr {$x + 1.6}] [expr {$drain + 1.5}] 2 3
}

# substrate ring, dummies tied to it
set ring_left 67.2
set ring_right 177.8
tie $ring_left 115.9 [expr {$ring_right + 1}] 116.9
tie $ring_left 123.0 [expr {$ring_right + 1}] 124.0
tie $ring_left 115.9 [expr {$ring_left + 1}] 124.0
tie $ring_right 115.9 [expr {$ring_right + 1}] 124.0
rect metal1 68 119 69.3 121
rect metal1 176.7 119 178 121
foreach x [list [expr {$ring_left + 0.1}] [expr {$ring_right + 0.1}]] {
    stack $x 116.0 [expr {$x + 0.8}] 116.8 1 2
    rect metal2 $x 102.5 [expr {$x + 0.8}] 116.8
    stack $x 102.6 [expr {$x + 0.8}] 105.4 2 3
}

# matched source buses: s1 to its pad, sb1 to the ballast
rect metal3 69 113.5 206 115.0
rect metal3 45 111.5 177 113.0
# gate and drain buses
rect metal3 63.5 125.0 212.5 126.5
rect metal3 19 127.0 177 128.5
rect metal3 69 129.0 177 130.5
rect metal3 69 131.0 177 132.5

# cascodes, 100/0.13 over M1 and 160/0.13 over the diode, whose drain sits at only 0.2 V
mos M2 sg13_lv_nmos 96 137.5 5 0.13 20
mos MD2 sg13_lv_nmos 144 137.5 5 0.13 32
stack 94.7 133.9 96.5 134.4 1 2
rect metal2 94.7 129.0 96.5 134.4
stack 94.7 129.0 96.5 130.5 2 3
stack 142.7 133.9 144.5 134.4 1 2
rect metal2 142.7 131.0 144.5 134.4
stack 142.7 131.0 144.5 132.5 2 3
stack 149 135.5 151.5 139.5 2 4
rect metal4 149 127.0 151.5 139.5
stack 149 127.0 151.5 128.5 3 4

# cascode gate line
rect metal3 45 141.6 181.5 143.1
foreach x {92 137} {
    stack $x 140.55 [expr {$x + 2}] 141.15 1 2
    rect metal2 $x 140.5 [expr {$x + 2}] 143.1
    stack $x 141.6 [expr {$x + 2}] 143.1 2 3
}

# ballast, rsil of the dc resistance of Ls (2.15 ohm)
place Rbal 55 109.6 rsil w 20 l 4.847 bar 0 guard 0
stack 45.5 111.95 64.5 112.5 2 3
rect metal2 50 104 60 107.2
stack 50 104 60 105.4 2 3

# gate feed, 20 kohm rppd from the diode's gate node
place Rg1 14 128.5 rppd w 0.5 l 38.192 bar 0 guard 0
stack 13.5 108.7 14.5 109.7 2 4
rect metal4 13.5 108.7 23 109.7
stack 13.5 147.3 14.5 148.3 2 4
rect metal4 13.5 147.3 65.5 148.3
rect metal4 64 125.0 65.5 148.3
stack 64 125.0 65.5 126.5 3 4

# bias capacitor top plates out past the sheet
rect metal6 19 100 23 108.6
stack 19 104.8 23 108.6 4 6
rect metal4 19 104.8 23 128.5
stack 19 127.0 23 128.5 3 4
rect metal6 44 100 48 108.6
stack 44 104.8 48 108.6 4 6
rect metal4 44 104.8 48 143.1
stack 44 141.6 48 143.1 3 4
rect metal6 112 75 121 79
stack 117.5 75 121 79 4 6
rect metal4 117.5 75 121 90.8

# input dc block, 58 um square for 5 pF
cap Cin 30 180 58
rect metal5 59 195 67 201
stack 61 195 67 201 5 7
rect metal7 20 170 40 190
rect via6 21 171 39 189

# gate-source capacitor, 11.5 um square for 0.2 pF
cap Cex 200 119 11.5
stack 194 113.5 206 115.0 3 5
stack 208.5 124.0 212.5 127.5 3 7
rect metal7 194 119 212.5 127.5
rect via6 196 119.5 204 123.5
rect metal5 195 104.5 205 116
stack 195 104.5 205 109.5 5 7

# tank 1, Ct1 tunes L_d1 = 8 nH with the device and extracted wiring load
# Cc is a 0.73 pF interstage block, about 8 x the M3 gate and its wiring
cap Ct1 96 157 12.4
cap Cc 124 157 22
stack 91.5 135.3 100.5 139.5 2 7
rect metal7 91.5 135.3 100.5 146
rect metal7 86 146 134 168
rect via6 91 152 101 162
rect via6 114 147 134 167.2
rect metal5 93 161 99 202
stack 93 198 99 202 5 6

# stage 2, 3 x 10/0.13 for about 0.75 mA at 3:1 with MD3
for {set k 0} {$k < 3} {incr k} {
    mos M3$k sg13_lv_nmos [expr {150 + 3 * $k}] 152 5 0.13 2
}
rect metal1 148.6 148.4 175.5 148.9
tie 148.6 146.9 175.5 147.9
rect metal1 148.6 147.9 175.5 148.4
rect metal2 149.2 149.4 157.8 154.4
rect metal1 137.5 154.545 186.5 155.7
rect metal5 135 153 141 157
stack 137.5 153.5 140.5 156.5 1 5
stack 174 146.9 175.5 148.9 1 4
rect metal4 174 102.5 175.5 148.9
stack 174 102.6 175.5 105.4 3 4

# cascode 30/0.13, same density as M3
mos M4 sg13_lv_nmos 157.95 163 5 0.13 6
rect metal2 155 154.4 166 159.9
stack 155 159.4 166 159.9 1 2
stack 157 161 164 165 2 7
rect metal1 153 165.545 157 166.7
stack 153 166 155 166.6 1 2
rect metal2 153 165.5 155 167.6
rect metal3 153 166.1 181.5 167.6
stack 153 166.1 155 167.6 2 3
rect metal4 180 85 181.5 167.6
stack 180 166.1 181.5 167.6 3 4
stack 180 141.6 181.5 143.1 3 4
stack 180 85 181.5 86 3 4

# stage-2 gate feed, 20 kohm
place Rg3 186 135.7 rppd w 0.5 l 38.192 bar 0 guard 0
rect metal2 185.8 89.8 186.4 116.6
rect metal2 185.7 154.7 186.3 155.4
stack 185.6 89.8 186.6 90.8 2 3

# tank 2, Ct2 tunes L_d2 = 5 nH with the mixer gates and extracted wiring
cap Ct2 161 182 20.8
rect metal7 157 161 164 192
rect metal7 151 172 171 192
rect via6 151.5 172.5 170.5 191.5
rect metal5 152 192 158 202
stack 152 198 158 202 5 6
# 330 ohm, loaded Q of tank 2 near 4.5
place Rq2 178 181 rppd w 2 l 2.269 bar 0 guard 0
stack 176.7 174.5 179.3 177.5 2 7
rect metal7 171 174.5 179.3 177.5
rect metal2 177.6 177 178.4 179.8
stack 176.7 182.2 179.3 184.8 2 6
rect metal6 176.7 182.2 179.3 202

# cascode bias and stage-2 diode
# MCI and MCM 1.4/0.35 hold icas near the ilna1 level, MC1 4.2/0.35 and MC2 3/0.13
# run M1 and M2 at a third of their current density
mos MCI sg13_lv_nmos 127 80 1.4 0.35 1
mos MCM sg13_lv_nmos 132 80 1.4 0.35 1
mos MC1 sg13_lv_nmos 137 80 4.2 0.35 1
mos MC2 sg13_lv_nmos 142 80 3 0.13 1
# MD3 is one M3 instance, MD4 one third of M4
mos MD3 sg13_lv_nmos 148 80 5 0.13 2
mos MD4 sg13_lv_nmos 154 80 5 0.13 2
# 20/0.5 in 4 fingers, low saturation voltage under vcas at 1.08 V
mos MCP sg13_lv_pmos 198 80 5 0.5 4
mos MCS sg13_lv_pmos 205 80 5 0.5 4

# vss tie under the nmos row, down to the sheet
tie 124 72 158 73
foreach name {MCI MCM MC1 MD3} {
    lassign $bar($name) x1 y1 x2 y2
    rect metal1 $x1 72 $x2 $y2
}
rect metal1 130 58 140 73
stack 130 58 140 61.4 1 5

# nwell with a 1 um tap, vdd over to the edge
rect nwell 193.5 72.8 210 85
rect nsd 194.43 73.93 209.07 75.07
rect nsc 194.5 74 209 75
rect metal1 194.45 73.95 209.05 75.05
foreach name {MCP MCS} {
    lassign $bar($name) x1 y1 x2 y2
    rect metal1 $x1 74 $x2 $y2
}
rect metal1 209 74 245 75.05
stack 241 73 245 76.5 1 6

# bias lines, one metal3 track each
foreach {net y x1 x2} {
    vcas 85.0 140 206  pcas 86.6 131 207  icas 88.2 124 134
    ilna2 89.8 117.5 187  nc1 91.4 135 144.5  n3d 93.0 146 156.5
} {
    set line($net) $y
    rect metal3 $x1 $y $x2 [expr {$y + 1}]
}
stack 117.5 89.8 121 90.8 3 4

proc tap_gate {name net} {
    global gate line
    lassign $gate($name) x1 y1 x2 y2
    rect metal1 [expr {$x1 - 1.25}] $y1 $x2 $y2
    stack [expr {$x1 - 1.25}] [expr {$y1 + 0.45}] [expr {$x1 - 0.45}] $y2 1 2
    rect metal2 [expr {$x1 - 1.25}] [expr {$y1 + 0.45}] [expr {$x1 - 0.45}] [expr {$line($net) + 1}]
    stack [expr {$x1 - 1.25}] $line($net) [expr {$x1 - 0.45}] [expr {$line($net) + 1}] 2 3
}

proc tap_drain {name net} {
    global plate line
    lassign $plate($name) x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect metal2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] [expr {$line($net) + 1}]
    stack [expr {$x - 0.3}] $line($net) [expr {$x + 0.3}] [expr {$line($net) + 1}] 2 3
}

proc tap_source {name net} {
    global bar line
    lassign $bar($name) x1 y1 x2 y2
    rect metal1 $x1 $y1 [expr {$x2 + 1.3}] $y2
    stack [expr {$x2 + 0.5}] $y1 [expr {$x2 + 1.3}] $y2 1 2
    rect metal2 [expr {$x2 + 0.5}] $y1 [expr {$x2 + 1.3}] [expr {$line($net) + 1}]
    stack [expr {$x2 + 0.5}] $line($net) [expr {$x2 + 1.3}] [expr {$line($net) + 1}] 2 3
}

foreach {name g d} {
    MCI icas icas  MCM icas pcas  MC1 nc1 nc1  MC2 vcas vcas
    MD3 ilna2 n3d  MD4 vcas ilna2  MCP pcas pcas  MCS pcas vcas
} {
    tap_gate $name $g
    tap_drain $name $d
}
tap_source MC2 nc1
tap_source MD4 n3d

# ports
pin rf_in metal7 20 170 40 190
pin lg_in metal7 61 195 67 201
pin g1 metal7 194 119 212.5 127.5
pin s1 metal7 195 104.5 205 109.5
pin d1 metal7 91.5 135.3 100.5 146
pin out metal7 157 161 164 192
pin vdd metal6 244 60 248 202
pin vss metal3 1 102.5 243 105.5
pin ilna1 metal3 19 127.0 63 128.5
pin ilna2 metal3 117.5 89.8 187 90.8
pin icas metal3 124 88.2 134 89.2

select top cell
gds write lna_core.magic.gds
quit -noprompt
