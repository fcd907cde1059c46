# Writes xschem/shaper.sch and xschem/shaper.sym (the generated schematic and symbol of the shaper leaf):
# run 'make schematics' from the project's root. Sizes are in shaper_sizes.py beside this file.
"""Writes xschem/shaper.sch and xschem/shaper.sym from the device list below and sizes.py .
XSCHEM_OUT (default: xschem/) and SIZES (default: shaper_sizes.py beside this file) may be set in the environment."""
import re, os, sys
PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/xschem/"
OUT = os.environ.get("XSCHEM_OUT", os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")) + "/"
PORTS = [("VDDV", "iopin"), ("VSS", "iopin"), ("PCLK", "ipin"), ("DATA", "ipin"), ("PRE", "ipin"),
         ("ANT", "iopin"), ("WIN", "opin")]

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schwrite_b import pins, place  # pin positions and device placement, as for the other leaves

P = {}  # parameters (sizes); edit here
exec(open(os.environ.get("SIZES", os.path.join(os.path.dirname(os.path.abspath(__file__)), "shaper_sizes.py"))).read(), P)

devs = []   # (sym, attrs, {pin: net}, comment)
def cell(name, kind, conn, why):
    devs.append(("sg13g2_stdcells/sg13g2_%s.sym" % kind, "name=%s VDD=VDDV VSS=VSS prefix=sg13g2_" % name, conn, why))
def nmos(name, d, g, s, w, l, ng, why, b="VSS"):
    devs.append(("sg13g2_pr/sg13_lv_nmos.sym", "name=%s l=%s w=%s ng=%d m=1 model=sg13_lv_nmos spiceprefix=X" % (name, l, w, ng),
                 {"D": d, "G": g, "S": s, "B": b}, why))
def pmos(name, d, g, s, w, l, ng, why, b="VDDV"):
    devs.append(("sg13g2_pr/sg13_lv_pmos.sym", "name=%s l=%s w=%s ng=%d m=1 model=sg13_lv_pmos spiceprefix=X" % (name, l, w, ng),
                 {"D": d, "G": g, "S": s, "B": b}, why))
def rppd(name, a, b, w, l, why):
    devs.append(("sg13g2_pr/rppd.sym", "name=%s w=%s l=%s model=rppd body=VSS spiceprefix=X b=0 m=1" % (name, w, l),
                 {"P": a, "M": b}, why))
def cmim(name, top, bot, w, l, why):
    devs.append(("sg13g2_pr/cap_cmim.sym", "name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X" % (name, w, l),
                 {"c0": top, "c1": bot}, why))

# ---- input, POL latch, fire gate
cell("xpclkb", "inv_1", {"A": "PCLK", "Y": "pclkb"}, "PCLK inverted: latch gate and fire gate")
cell("xpreb", "inv_1", {"A": "PRE", "Y": "preb"}, "reset for the POL latch")
cell("xlat", "dlhrq_1", {"D": "DATA", "GATE": "pclkb", "RESET_B": "preb", "Q": "pol"},
     "POL latch: open while PCLK low, closes on the PCLK rise (R2); reset to 0 by PRE")
cell("xpolb", "inv_1", {"A": "pol", "Y": "polb"}, "POL complement for the steering gates")
cell("xfire", "nand2_1", {"A": "PCLK", "B": "preb", "Y": "fb"}, "fire: low while PCLK high and PRE low")
cell("xf0", "inv_1", {"A": "fb", "Y": "n0"}, "tap 0, driven like every later tap")
# ---- RC delay chain: n(k-1) -> rppd -> r(k) (cmim to VSS) -> inverter -> n(k)
for k in range(1, 5):
    rppd("RD%d" % k, "n%d" % (k - 1), "r%d" % k, P["RD_W"], P["RD_L"], P["RD_WHY"] if k == 1 else "as xrd1")
    if P["CD_W"]:
        cmim("CD%d" % k, "r%d" % k, "VSS", P["CD_W"], P["CD_W"], P["CD_WHY"] if k == 1 else "as CD1")
    cell("xid%d" % k, "inv_1", {"A": "r%d" % k, "Y": "n%d" % k}, "restores the edge; tap %d" % k)
rppd("RD5", "n4", "r5", P["RD_W"], P["RD_L"], "dummy: loads tap 4 as the others")
if P["CD_W"]:
    cmim("CD5", "r5", "VSS", P["CD_W"], P["CD_W"], "dummy, as CD1")
else:
    cell("xid5", "inv_1", {"A": "r5"}, "dummy: loads r5 as the chain inverters load r1..r4 (output open)")
# ---- tap buffers: s squares up the RC-slowed tap and starts the next window; t, one buffer later, ends this
#      window, so each window outlasts the tap step by a buffer delay and survives the erosion of the gates after it
for k in range(5):
    cell("xts%d" % k, "buf_1", {"A": "n%d" % k, "X": "s%d" % k}, "tap %d buffer: sharp edges for the window gates" % k if k == 0 else "as xts0")
    if k > 0 and k % 2 == 0 and P.get("EVEN_RE_L"):
        rppd("RE%d" % k, "s%d" % k, "se%d" % k, "0.5u", P["EVEN_RE_L"],
             "even windows end ~25 ps later (RC into the late buffer): their NOR's slow rise starts them late, and an even slot's P lost its window at ss" if k == 2 else "as RE2")
        cell("xtt%d" % k, "buf_1", {"A": "se%d" % k, "X": "t%d" % k}, "late copy of tap %d: ends window %d" % (k, k))
    elif k > 0 and k % 2 == 0 and P.get("EVEN_T2", 0):
        cell("xtt%d" % k, "buf_1", {"A": "s%d" % k, "X": "tm%d" % k}, "late copy of tap %d: ends window %d" % (k, k))
        cell("xtu%d" % k, "buf_1", {"A": "tm%d" % k, "X": "t%d" % k},
             "even windows end one buffer later: their NOR's slow rise starts them late, and the P of an even slot lost its window at ss")
    elif k > 0:
        cell("xtt%d" % k, "buf_1", {"A": "s%d" % k, "X": "t%d" % k}, "late copy of tap %d: ends window %d" % (k, k) if k == 1 else "as xtt1")
cell("xtd4", "nand2_2", {"A": "s4", "B": "VSS"}, "dummy window gate: loads s4 as s1..s3 are loaded (output open)")
# ---- windows: odd slots NAND (active low), even slots NOR (active high); other polarity by an inverter
for k in range(1, 5):
    a, b = "s%d" % (k - 1), "t%d" % k
    if k % 2:
        cell("xw%d" % k, "nand2_2", {"A": a, "B": b, "Y": "wb%d" % k}, "window %d = tap%d AND NOT late tap%d (taps alternate in sign)" % (k, k - 1, k))
        cell("xwi%d" % k, "inv_1", {"A": "wb%d" % k, "Y": "w%d" % k}, "other polarity, one inverter later (uniform shift of the POL=0 pulse)")
    else:
        cell("xw%d" % k, "nor2_2", {"A": a, "B": b, "Y": "w%d" % k}, "window %d = tap%d AND NOT late tap%d (taps alternate in sign)" % (k, k - 1, k))
        cell("xwi%d" % k, "inv_1", {"A": "w%d" % k, "Y": "wb%d" % k}, "other polarity, one inverter later (uniform shift of the POL=0 pulse)")
# ---- steering: slot k's P fires when S_k = 1 (S = POL odd, not POL even), its N when S_k = 0
for k in range(1, 5):
    sb = "polb" if k % 2 else "pol"
    if P.get("STEER") == "nand":
        # P enable from a NAND of the active-high window (fast fall), then inverters to the pre-driver: odd slots
        # one inverter, even slots three, so that every driver of a pulse sits the same number of stages after
        # the window gates (POL=1: P1 N2 P3 N4 at 4, POL=0: N1 P2 N3 P4 at 5)
        sp = "pol" if k % 2 else "polb"
        cell("xsp%d" % k, "nand2_2", {"A": "w%d" % k, "B": sp, "Y": "epb%d" % k},
             "P%d enable, low in window: a NAND, not a NOR (the NOR's slow rise ate the P windows at ss)" % k)
        if k % 2:
            cell("xpi%d" % k, "inv_2", {"A": "epb%d" % k, "Y": "bp%d" % k}, "drives the P pre-driver" if k == 1 else "")
        else:
            cell("xpi%d" % k, "inv_2", {"A": "epb%d" % k, "Y": "ep%d" % k}, "")
    elif k % 2 or not P.get("EVEN_P_AND", 0):
        cell("xsp%d" % k, "nor2_2", {"A": "wb%d" % k, "B": sb, "Y": "ep%d" % k}, "P%d enable, high in window" % k)
    else:
        cell("xsp%d" % k, "and2_2", {"A": "w%d" % k, "B": "polb", "X": "ep%d" % k},
             "P%d enable, high in window: AND of the window, not a NOR of its inverse (two NOR rises in a row ate the window at ss); the AND's second stage matches the odd N path's inverter" % k)
    cell("xsn%d" % k, "nand2_2", {"A": "w%d" % k, "B": sb, "Y": "en%d" % k}, "N%d enable, low in window" % k)
# ---- slew-limited pre-drivers and drivers on X
for k in range(1, 5):
    wp, wn = P["DRV_P"][k - 1], P["DRV_N"][k - 1]
    if P.get("STEER") != "nand" or k % 2 == 0:
        cell("xbp%d" % k, P["PB_CELL"][k - 1], {"A": "ep%d" % k, "X": "bp%d" % k}, P["PB_WHY"] if k == 1 else "")
    cell("xbn%d" % k, P["PB_CELL"][k - 1], {"A": "en%d" % k, "X": "bn%d" % k}, "")
    pmos("MPP%d" % k, "hp%d" % k, "bp%d" % k, "VDDV", P["PD_PP"][k-1], P["PD_L"], 1, P["PD_WHY_P"] if k == 1 else "")
    nmos("MNP%d" % k, "hp%d" % k, "bp%d" % k, "VSS", P["PD_PN"][k-1], P["PD_L"], 1, "")
    rppd("RGP%d" % k, "hp%d" % k, "gp%d" % k, "1u", P["RGP_L"][k-1], P["RG_WHY"] % ("P%d" % k))
    pmos("MPN%d" % k, "hn%d" % k, "bn%d" % k, "VDDV", P["PD_NP"][k-1], P["PD_L"], 1, P["PD_WHY_N"] if k == 1 else "")
    nmos("MNN%d" % k, "hn%d" % k, "bn%d" % k, "VSS", P["PD_NN"][k-1], P["PD_L"], 1, "")
    rppd("RGN%d" % k, "hn%d" % k, "gn%d" % k, "1u", P["RGN_L"][k-1], P["RG_WHY"] % ("N%d" % k))
    pmos("MP%d" % k, "X", "gp%d" % k, "VDDV", wp[0], P["DRV_L"], wp[1], P["DRV_WHY"][k - 1] % "P")
    nmos("MN%d" % k, "X", "gn%d" % k, "VSS", wn[0], P["DRV_L"], wn[1], P["DRV_WHY"][k - 1] % "N")
# ---- X bias, coupling cap, WIN
rppd("RXT", "VDDV", "X", P["RX_W"], P["RX_L"], P["RX_WHY"])
rppd("RXB", "X", "VSS", P["RX_W"], P["RX_L"], "as xrxt: X at VDDV/2, rides the rail (R7)")
cmim("CC", "ANT", "X", P["CC_W"], P["CC_W"], P["CC_WHY"])
pmos("MPW", "wi", "wb3", "VDDV", P["WIN_P"], "0.13u", 1, "minimum inverter: loads slot 3's window by ~0.6 fF (R1)")
nmos("MNW", "wi", "wb3", "VSS", P["WIN_N"], "0.13u", 1, "")
if P.get("WIN_DLY"):
    cell("xwd", P["WIN_DLY"], {"A": "wi", "X": "wd"}, "delays WIN as the buffered pre-drivers delay the drivers: WIN stays centred on the main lobe")
    cell("xwin", "buf_2", {"A": "wd", "X": "WIN"}, "drives the detector's sampling switch gate")
else:
    cell("xwin", "buf_2", {"A": "wi", "X": "WIN"}, "drives the detector's sampling switch gate")
devs.append(("sg13g2_pr/cap_cpara.sym", None, None, None))  # placeholder removed below
devs.pop()

# ---- write .sch
L = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
L.append("T {GENERATED by xschem/gen/gen_shaper.py ('make schematics'); edit the generator or shaper_sizes.py} 0 -240 0 0 0.25 0.25 {}")
L.append("T {shaper: POL latch, RC-delay NAND/NOR windows (even windows end through an RC later), POL steering, kit buffer then custom pre-driver and gate R per driver, four P and four N drivers on X, X divider, Cc to ANT, WIN} 0 -200 0 0 0.4 0.4 {}")
y = -100
for i, (n, kind) in enumerate(PORTS):
    L.append("C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}" % (kind, 0, y + 20 * i, i + 1, n))
place(L, devs, 6, 600, 200, 100, 50)
open(OUT + "shaper.sch", "w").write("\n".join(L) + "\n")

S = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
     'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
     "L 4 -130 -80 130 -80 {}", "L 4 -130 80 130 80 {}", "L 4 -130 -80 -130 80 {}", "L 4 130 -80 130 80 {}",
     "T {@symname} -60 -100 0 0 0.3 0.3 {}", "T {@name} 135 -100 0 0 0.2 0.2 {}"]
left = [p for p in PORTS if p[1] != "opin" and p[0] not in ("ANT",)]
for i, (n, kind) in enumerate(PORTS):
    d = {"ipin": "in", "opin": "out", "iopin": "inout"}[kind]
    if n in ("ANT", "WIN"):
        x, yy = 150, -40 + 40 * (n == "WIN")
        S.append("L 7 130 %d 150 %d {}" % (yy, yy))
        S.append("B 5 %g %g %g %g {name=%s dir=%s}" % (x - 2.5, yy - 2.5, x + 2.5, yy + 2.5, n, d))
        S.append("T {%s} 125 %d 0 1 0.2 0.2 {}" % (n, yy - 4))
    else:
        yy = -60 + 25 * i
        S.append("L 7 -150 %d -130 %d {}" % (yy, yy))
        S.append("B 5 %g %g %g %g {name=%s dir=%s}" % (-152.5, yy - 2.5, -147.5, yy + 2.5, n, d))
        S.append("T {%s} -125 %d 0 0 0.2 0.2 {}" % (n, yy - 4))
open(OUT + "shaper.sym", "w").write("\n".join(S) + "\n")
print("wrote", len(devs), "devices")
