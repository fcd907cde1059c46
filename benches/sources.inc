* ------------------------------------------------------------------------------------------------
* sources.inc                bench sources and loads, every bench
* ------------------------------------------------------------------------------------------------
* Nodes: vdd (after the bond wire), vdrv (pin drivers, not counted in the macro's current), 0.

* supply: ideal source, 0.5 ohm + 1 nH bond wire
Vsup vsup 0 {vdd}
Rbond vsup vbond 0.5
Lbond vbond vdd 1n

* antenna: 50 ohm in parallel with the pad (the kit's bondpad model is empty, so the pad is this C)
Rant ant 0 50
Cpad ant 0 150f

* test pin meter: 2 pF in parallel with 1 Mohm
Cdet det 0 2p
Rdet det 0 1meg

* pin drivers' own supply (the microcontroller's logic), apart from the macro's, so that the
* macro's current and energy are read from Vsup alone
Vdrv vdrv 0 {vdd}

* pin driver: 50 ohm source resistance into a kit buffer; benches pass vdrv as its supply
.subckt pindrv in out vdd vss
Rs in a 50
Xbuf out a vdd vss sg13g2_buf_1
.ends pindrv

* macro pin: 50 ohm source resistance behind a 40 ps edge, the whole-macro benches' pins. A kit
* buffer here cost 13-16% of each deck's time (design notes, benches 12); vdd and vss are unused.
.subckt pinr in out vdd vss
Rs in out 50
.ends pinr
