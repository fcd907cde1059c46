# Writes xschem/clkdiv.sch and xschem/clkdiv.sym (the generated schematic and symbol of the clkdiv leaf):
# run 'make schematics' from the project's root. The devices, nets and the reason for each size are here.
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schwrite_a import write
SC = "sg13g2_stdcells/"
def sc(name): return f"name={name} VDD=VDDV VSS=VSS prefix=sg13g2_"
def ff(name, d, q, qn, note):
    return (SC + "sg13g2_dfrbp_1.sym", sc(name), {"CLK": "ck", "D": d, "RESET_B": "rb", "Q": q, "Q_N": qn}, note)
insts = [
 (SC + "sg13g2_buf_4.sym", sc("xck"), {"A": "CLK", "X": "ck"},
  "CLK pin lands on one gate; buf_4 drives 8 flops and the clock gate (~40 fF) with ~60 ps edges"),
 (SC + "sg13g2_buf_2.sym", sc("xrb"), {"A": "RSTN", "X": "rb"}, "RSTN to every flop's asynchronous reset"),
 ff("xs1", "VDDV", "s1", "s1b", "synchroniser 1: D tied to VDDV, reset by RSTN"),
 ff("xs2", "s1", "run", "runb", "synchroniser 2: run rises on the 2nd CLK rise after RSTN rises"),
 ff("xc0", "n0", "c0", "c0b", "counter bit 0, counts only while run"),
 ff("xc1", "n1", "c1", "c1b", "counter bit 1"),
 ff("xc2", "n2", "c2", "c2b", "counter bit 2: free-running mod 8 serves /1 /2 /4 /8"),
 (SC + "sg13g2_xor2_1.sym", sc("xn0"), {"A": "c0", "B": "run", "X": "n0"}, ""),
 (SC + "sg13g2_and2_1.sym", sc("xa1"), {"A": "c0", "B": "run", "X": "a1"}, ""),
 (SC + "sg13g2_xor2_1.sym", sc("xn1"), {"A": "c1", "B": "a1", "X": "n1"}, ""),
 (SC + "sg13g2_and3_1.sym", sc("xa2"), {"A": "c0", "B": "c1", "C": "run", "X": "a2"}, ""),
 (SC + "sg13g2_xor2_1.sym", sc("xn2"), {"A": "c2", "B": "a2", "X": "n2"}, ""),
 (SC + "sg13g2_nand3_1.sym", sc("xw7"), {"A": "c0", "B": "c1", "C": "c2", "Y": "w7b"}, "w7b low at count 7"),
 (SC + "sg13g2_nand2_1.sym", sc("xld"), {"A": "w7b", "B": "run", "Y": "ld"},
  "ld: RATE and PEN load at the wrap (count 7 -> 0), and every cycle before release, so the first pulse has them"),
 (SC + "sg13g2_mux2_1.sym", sc("xm0"), {"A0": "r0", "A1": "RATE0", "S": "ld", "X": "d0"}, "hold or load RATE0"),
 (SC + "sg13g2_mux2_1.sym", sc("xm1"), {"A0": "r1", "A1": "RATE1", "S": "ld", "X": "d1"}, "hold or load RATE1"),
 (SC + "sg13g2_mux2_1.sym", sc("xmp"), {"A0": "pe", "A1": "PEN", "S": "ld", "X": "dp"}, "hold or load PEN"),
 ff("xr0", "d0", "r0", "r0b", "RATE0 register"),
 ff("xr1", "d1", "r1", "r1b", "RATE1 register"),
 ff("xpe", "dp", "pe", "peb", "PEN register"),
 (SC + "sg13g2_nand2_1.sym", sc("xk0"), {"A": "r0", "B": "r1", "Y": "m0"}, "m0: c0 must be 0 unless /1 (11)"),
 (SC + "sg13g2_nor2_1.sym", sc("xk2"), {"A": "r0", "B": "r1", "Y": "m2"}, "m2: c2 must be 0 at /8 (00); m1 = r1b (/4, /8)"),
 (SC + "sg13g2_a22oi_1.sym", sc("xz1"), {"A1": "c0", "A2": "m0", "B1": "c1", "B2": "r1b", "Y": "z01"}, "z01: masked c0, c1 are 0"),
 (SC + "sg13g2_nand2_1.sym", sc("xz2"), {"A": "c2", "B": "m2", "Y": "z2"}, "z2: masked c2 is 0"),
 (SC + "sg13g2_nand3_1.sym", sc("xf1"), {"A": "z01", "B": "z2", "C": "run", "Y": "f1b"}, ""),
 (SC + "sg13g2_nor2_1.sym", sc("xf2"), {"A": "f1b", "B": "peb", "Y": "fire"},
  "fire = run & PEN & count 0 (mod N): settles in the CLK high phase after the rise that set it"),
 (SC + "sg13g2_lgcp_1.sym", sc("xcg"), {"CLK": "ck", "GATE": "fire", "GCLK": "gclk"},
  "clock gate: latch open while CLK low, so PCLK is always a whole CLK high phase (1.25 ns): no runt (R8)"),
 (SC + "sg13g2_buf_2.sym", sc("xpo"), {"A": "gclk", "X": "PCLK"}, "drives the shaper's latch gate and delay chain (~10-20 fF)"),
 (SC + "sg13g2_buf_2.sym", sc("xpr"), {"A": "runb", "X": "PRE"}, "PRE high until release"),
]
write("clkdiv", "clkdiv: /1 /2 /4 /8 pulse clock from CLK by a counter and a kit clock gate; two-flop release after RSTN",
      [("VDDV", "inout"), ("VSS", "inout"), ("CLK", "in"), ("RSTN", "in"), ("RATE0", "in"), ("RATE1", "in"),
       ("PEN", "in"), ("PCLK", "out"), ("PRE", "out")], insts,
      notes=["RATE 00 /8 (50 MHz), 01 /4, 10 /2, 11 /1. PCLK rises on the 3rd CLK rise after RSTN rises, then every N-th.",
             "All flops on VDDV, asynchronously reset by RSTN; RATE/PEN registered at the counter's wrap."])
