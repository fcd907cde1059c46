# Writes xschem/peakdet.sch and xschem/peakdet.sym (the generated schematic and symbol of the peakdet leaf):
# run 'make schematics' from the project's root. The devices, nets and the reason for each size are here.
# Writes xschem/peakdet.sch and xschem/peakdet.sym.
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schwrite_b import Leaf
b = Leaf("peakdet", [("VDDV", "iopin"), ("VSS", "iopin"), ("ANT", "iopin"), ("TEST", "ipin"), ("DRST", "ipin"),
                     ("WIN", "ipin"), ("DET", "opin")],
         "peakdet: ANT tap, NMOS follower, WIN sampling switch onto Chold, T-switch DRST reset, PMOS pair gain stage, PMOS follower to DET; biased only while TEST=1")
# --- bias, on only while TEST = 1
b.cell("xtb", "inv_1", {"A": "TEST", "Y": "testb"}, "TEST inverted: bias header and off clamps")
b.pmos("MPT", "vt", "testb", "VDDV", "4u", "0.13u", 2, "bias header: every bias branch hangs from vt, so TEST=0 leaves no path")
b.res("RA", "rhigh", "vt", "vb", "0.5u", "10u", "sets the replica current ~ (VDDV - Vb)/RA, ~16 uA")
b.nmos("MNB", "vb", "vb", "r", "1u", "0.13u", 1, "replica of MF: Vb = Vgs + Ib*RS; r is the follower's rest level and the reference of the gain stage")
b.res("RS", "rhigh", "r", "VSS", "0.5u", "3.7u", "r = Ib*RS = (VDDV - Vb)*RS/RA ~ 0.13-0.17 V: a ratio of two rhigh")
b.res("RB", "rhigh", "vt", "nb", "0.5u", "13u", "reference current, ~20 uA at tt")
b.nmos("MND", "nb", "nb", "VSS", "1u", "0.5u", 1, "diode of the NMOS mirrors (sink, PMOS mirror)")
b.nmos("MNO", "nb", "testb", "VSS", "0.3u", "0.13u", 1, "holds every mirror off while TEST=0")
# --- tap and follower
b.cmim("CT", "g", "ANT", "1.75u", "1.75u", "tap: ~4.9 fF on ANT (budget 5 fF); bottom plate on ANT, so its plate parasitic loads ANT and not g")
b.res("RG", "rhigh", "vb", "g", "0.5u", "7.4u", "gate bias: ~20 kohm with ~8 fF on g, a 1 GHz high-pass, below the band")
b.nmos("MF", "VDDV", "g", "s", "1u", "0.13u", 1, "follower: small, so g carries little beyond CT")
b.nmos("MNS", "s", "nb", "VSS", "1u", "0.5u", 1, "sink ~20 uA, on all the time TEST=1: the follower tracks the lobe both ways, so the sample is linear in the amplitude and s is back at rest within ~1 ns (no memory between 2.5 ns pulses)")
# --- sample, hold, reset
b.nmos("MSW", "s", "WIN", "hold", "0.5u", "0.13u", 1, "sampling switch, closed by WIN on the main lobe: Chold moves only inside the window (R1), ~1/4 of the way per window, so 8 windows average the lobe")
b.cmim("CH", "hold", "VSS", "3u", "3u", "Chold ~14 fF MIM plus ~10 fF of MP1's gate: small, so 8 windows settle; the T-switch reset keeps the droop near zero")
b.nmos("MR1", "hold", "DRST", "rm", "0.5u", "0.13u", 1, "DRST=1 resets Chold to r, the replica of the follower's rest level (0.5 um: 2.5 ns of DRST settles it)")
b.nmos("MR2", "rm", "DRST", "r", "0.5u", "0.13u", 1, "second half of the T-switch reset")
b.cell("xdb", "inv_1", {"A": "DRST", "Y": "drstb"}, "DRST inverted for the T-switch")
b.nmos("MRT", "rm", "drstb", "s", "0.3u", "0.13u", 1, "T-switch: while DRST=0, holds rm at s (within ~20 mV of Chold), so MR1 sees no drain-source voltage and Chold does not leak to r: droop 0.33 -> ~0 mV per 100 ns")
# --- gain stage: Chold against r, non-inverting, ~x2
b.pmos("MPT2", "cs", "pb", "VDDV", "2u", "0.13u", 1, "tail ~20 uA, from the PMOS mirror")
b.pmos("MP1", "d1", "hold", "cs", "10u", "0.2u", 4, "input pair, PMOS since hold and r sit near 0.15 V; W/L 50 keeps it near weak inversion, gm ~ I/(n*UT)")
b.pmos("MP2", "d2", "r", "cs", "10u", "0.2u", 4, "reference side on r: Chold above r moves current into MP2, so d2 rises with the peak (same sense)")
b.res("R1", "rhigh", "d1", "VSS", "0.5u", "8u", "load ~22 kohm")
b.res("R2", "rhigh", "d2", "VSS", "0.5u", "8u", "load ~22 kohm: d2 ~ 0.2 V at rest; gain gm*R/2 ~ 2 (hold - r to d2); longer puts DET over 0.9 V at ff_cold")
# --- output buffer
b.pmos("MPF", "VSS", "d2", "DET", "10u", "0.13u", 4, "PMOS follower, well on its source: DET = d2 + Vsg, 0.68-0.83 V over the corners, same sense as the peak", b="DET")
b.pmos("MPB", "DET", "pb", "VDDV", "5u", "0.13u", 2, "buffer current source, ~2.5x the reference: DET settles in a few ns into 2 pF")
b.pmos("MPD", "pb", "pb", "VDDV", "2u", "0.13u", 1, "mirror diode")
b.nmos("MNM", "pb", "nb", "VSS", "1u", "0.5u", 1, "copies the reference into the PMOS mirror")
b.pmos("MPO", "pb", "TEST", "VDDV", "0.3u", "0.13u", 1, "holds the buffer source and the tail off while TEST=0")
b.write()
