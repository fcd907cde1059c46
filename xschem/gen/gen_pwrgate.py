# Writes xschem/pwrgate.sch and xschem/pwrgate.sym (the generated schematic and symbol of the pwrgate leaf):
# run 'make schematics' from the project's root. The devices, nets and the reason for each size are here.
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schwrite_a import write
P = "sg13g2_pr/"; SC = "sg13g2_stdcells/"
def nm(name, w, l, ng): return f"name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_nmos spiceprefix=X"
def pm(name, w, l, ng): return f"name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_pmos spiceprefix=X"
def rp(name, w, l): return f"name={name} w={w} l={l} model=rppd body=VSS spiceprefix=X b=0 m=1"
def sc(name, cell): return f"name={name} VDD=VDD VSS=VSS prefix=sg13g2_"
insts = [
 (SC + "sg13g2_inv_4.sym", sc("xen", "inv_4"), {"A": "EN", "Y": "enb"},
  "always-on EN buffer on VDD: ~0.3 kohm out, small beside RG and RD, so both delays are kit-resistor RCs"),
 (P + "rppd.sym", rp("RG", "1u", "7.7u"), {"P": "enb", "M": "hg"},
  "2.0 kohm rppd x ~1.1 pF header gate: VDDV at 0.9 VDD 3.6 ns after EN at ss_hot, 2.3 ns at ff; inrush <= 17 mA"),
 (P + "sg13_lv_pmos.sym", pm("MH", "320u", "0.2u", 32), {"D": "VDDV", "G": "hg", "S": "VDD", "B": "VDD"},
  "header: L 0.2 leaks 0.72 nA/um at ff_hot (3.2 at 0.13), 0.23 uA; 320 um gives 14 ohm at ss_hot, 5 mA -> 70 mV"),
 (P + "sg13_lv_nmos.sym", nm("MDC", "700u", "2u", 70), {"D": "VSS", "G": "VDDV", "S": "VSS", "B": "VSS"},
  "VDDV decap: 1400 um2 x 12.8 fF/um2 = 18 pF; 4 mA x 100 ps droops 22 mV; L 2 um keeps its ESR tau ~30 ps"),
 (P + "rppd.sym", rp("RD", "1u", "30.7u"), {"P": "enb", "M": "dl"},
  "8.0 kohm rppd x 0.5 pF cmim: RSTN delay; same resistor and wcs/bcs corners as the gate RC, so it tracks the ramp"),
 (P + "cap_cmim.sym", "name=CD model=cap_cmim w=18.25u l=18.25u m=1 spiceprefix=X", {"c0": "dl", "c1": "VSS"},
  "0.5 pF: linear, so the delay is R x C only (a MOS cap here moved it the wrong way over corners)"),
 (P + "sg13_lv_pmos.sym", pm("MRS", "1u", "0.13u", 1), {"D": "dl", "G": "EN", "S": "VDD", "B": "VDD"},
  "recharges dl within ~0.2 ns when EN falls, so a short sleep runs the whole delay again"),
 (SC + "sg13g2_inv_1.sym", sc("xdl", "inv_1"), {"A": "dl", "Y": "dly"},
  "dly rises when dl falls below ~VDD/2: ~1.3x the ramp time at every corner"),
 (P + "sg13_lv_pmos.sym", pm("MS1", "1u", "0.13u", 1), {"D": "pgn", "G": "VDDV", "S": "VDD", "B": "VDD"},
  "power-good NAND(VDDV, EN) on VDD: strong P ..."),
 (P + "sg13_lv_pmos.sym", pm("MS2", "0.5u", "0.13u", 1), {"D": "pgn", "G": "EN", "S": "VDD", "B": "VDD"},
  "EN low holds pgn high, so VDDV at any level in sleep draws no current"),
 (P + "sg13_lv_nmos.sym", nm("MS3", "0.3u", "1u", 1), {"D": "pgn", "G": "VDDV", "S": "sn", "B": "VSS"},
  "... weak long N: trips at VDDV ~0.7 VDD (it cannot reach 0.9 VDD); catches a header that never turns on"),
 (P + "sg13_lv_nmos.sym", nm("MS4", "0.5u", "0.13u", 1), {"D": "sn", "G": "EN", "S": "VSS", "B": "VSS"}, ""),
 (SC + "sg13g2_inv_1.sym", sc("xpg", "inv_1"), {"A": "pgn", "Y": "pg"}, "pg = VDDV good AND EN; falls at once with EN"),
 (SC + "sg13g2_and2_2.sym", sc("xrs", "and2_2"), {"A": "dly", "B": "pg", "X": "RSTN"},
  "RSTN = delay done AND power good: drives the async resets of every VDDV flop"),
]
write("pwrgate", "pwrgate: PMOS header VDD->VDDV with an RC-slowed gate, MOS decap, always-on power-good and delayed RSTN",
      [("VDD", "inout"), ("VSS", "inout"), ("EN", "in"), ("VDDV", "inout"), ("RSTN", "out")], insts,
      notes=["Always-on parts (VDD): xen, RG, RD, CD, MRS, xdl, MS1-MS4, xpg, xrs. Sleep: EN=0, hg=dl=VDD, RSTN=0.",
             "RSTN rises when both the replica RC delay (RD x CD, tracks RG x gate) has run and VDDV >= ~0.7 VDD."])
