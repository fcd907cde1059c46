# shaper sizes, second pass: read by gen_shaper.py
RD_W, RD_L = "0.5u", "15u"
RD_WHY = "rppd delay R ~7.9 kohm into the next inverter gate: RC is most of the ~90 ps tap step, so the step spreads less over corners than a gate delay (R4); shorter (14 um) starved P3's window at ss_hot"
CD_W = None
CD_WHY = ""
PD_L = "0.13u"
PB_CELL = ["buf_2", "buf_4", "buf_8", "buf_4"]
PB_WHY = "buffer between steering gate and pre-driver: the steering gate sees ~2 um of gate, the pre-driver sharp edges (a NOR driving the pre-driver alone stopped P3 firing); buf_8 on slot 3, whose P window was eaten by a buf_4 at ss_hot"
# P path pre-driver: its NMOS turns the P driver on, so it is the strong one; N path pre-driver: its PMOS is
PD_PP = ["1.5u", "2.4u", "3.6u", "2.4u"]
PD_PN = ["2u", "4u", "6u", "4u"]
PD_NP = ["2.4u", "4u", "6u", "4u"]
PD_NN = ["0.9u", "1.5u", "2.2u", "1.5u"]
PD_WHY_P = "P pre-driver: NMOS strong, pulls the P gate to ~0.1 V within the window (first pass reached only 0.25 V)"
PD_WHY_N = "N pre-driver: PMOS strong, pulls the N gate to VDDV within the window"
DRV_L = "0.13u"
# P ~2.9x N width: equal peak current at tt (P/N 1.11/1.23, 2.73/3.29, 4.25/4.18 mA), within 0.75-1.2 at ss_hot/ff_cold
DRV_P = [("8u", 2), ("22u", 6), ("36u", 12), ("22u", 6)]
DRV_N = [("3u", 1), ("7.5u", 2), ("12.6u", 4), ("7.5u", 2)]
DRV_WHY = ["slot 1 %s: ~1.1-1.2 mA peak at tt (0.7-0.8 ss_hot)", "slot 2 %s: ~2.8-3.1 mA at tt (>= 1.7 ss_hot)",
           "slot 3 %s: main lobe, ~4.2-4.4 mA at tt (>= 2.0 ss_hot)", "slot 4 %s: ~2.8-2.9 mA at tt (>= 1.7 ss_hot)"]
RX_W, RX_L = "1u", "19u"
RX_WHY = "X divider leg ~5 kohm: Thevenin 2.5 kohm, ~120 uA static"
CC_W = "34u"
CC_WHY = "Cc ~1.74 pF (1156 um2): bottom plate on X, top on ANT"
WIN_P, WIN_N = "0.3u", "0.15u"
# gate series rppd (w=1u), R*W_drv ~ 10-20 kohm*um: a short RC after the pre-driver, so each slot current is a triangle
RGP_L = ["5.5u", "1.9u", "1.1u", "1.9u"]
RGN_L = ["15.2u", "6u", "3.6u", "6u"]
RG_WHY = "%s gate R: softens the gate edge; the slot current is a triangle of ~150 ps base"
EVEN_RE_L = "10u"
WIN_DLY = "buf_1"
