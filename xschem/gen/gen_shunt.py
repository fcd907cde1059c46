# Writes xschem/shunt.sch and xschem/shunt.sym (the generated schematic and symbol of the shunt leaf):
# run 'make schematics' from the project's root. The devices, nets and the reason for each size are here.
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schwrite_b import Leaf
b = Leaf("shunt", [("VDDV", "iopin"), ("VSS", "iopin"), ("RATE0", "ipin"), ("RATE1", "ipin"), ("ANT", "iopin")],
         "shunt: RATE decoder (thermometer) and three rppd + NMOS legs, ANT to VSS; 00 open, 01 leg1, 10 legs 1-2, 11 legs 1-3")
b.cell("xen1", "or2_1", {"A": "RATE0", "B": "RATE1", "X": "en1"}, "leg 1 on for 01, 10, 11 (100 MHz and up)")
b.cell("xen2", "buf_1", {"A": "RATE1", "X": "en2"}, "leg 2 on for 10, 11; one cell input on the RATE1 pin")
b.cell("xen3", "and2_1", {"A": "RATE0", "B": "RATE1", "X": "en3"}, "leg 3 on for 11 only")
b.res("R1", "rppd", "ANT", "m1", "6u", "1.45u",
      "leg 1, 75 ohm: with MS1 97 ohm, ANT pp 0.707 of open (sized by simulated pp, R || C_ANT at 5.4 GHz); rppd: flat over temperature, rsil moves +-18%")
b.nmos("MS1", "m1", "en1", "VSS", "30u", "0.13u", 8, "22 ohm at tt (23% of the leg, <= 30%); resistor on the ANT side")
b.res("R2", "rppd", "ANT", "m2", "8u", "1.38u", "leg 2, 54 ohm: with MS2 69 ohm; legs 1-2 give 0.500 of open")
b.nmos("MS2", "m2", "en2", "VSS", "45u", "0.13u", 10, "15 ohm at tt (22% of the leg)")
b.res("R3", "rppd", "ANT", "m3", "12u", "1.39u", "leg 3, 36 ohm: with MS3 48 ohm; legs 1-3 give 0.354 of open")
b.nmos("MS3", "m3", "en3", "VSS", "56u", "0.13u", 14, "12 ohm at tt (25% of the leg); the three switches put 91 fF on ANT at 0 V (<= 100 fF)")
b.write()
