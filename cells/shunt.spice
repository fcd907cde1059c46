* GENERATED from xschem/shunt.sch by 'make cells/shunt.spice' (xschem -n -s -q -x); do not edit.
.subckt shunt VDDV VSS RATE0 RATE1 ANT
*.PININFO VDDV:B VSS:B RATE0:I RATE1:I ANT:B
xen1 en1 RATE0 RATE1 VDDV VSS sg13g2_or2_1
xen2 en2 RATE1 VDDV VSS sg13g2_buf_1
xen3 en3 RATE0 RATE1 VDDV VSS sg13g2_and2_1
XR1 ANT m1 VSS rppd w=6u l=1.45u m=1 b=0
XMS1 m1 en1 VSS VSS sg13_lv_nmos w=30u l=0.13u ng=8 m=1
XR2 ANT m2 VSS rppd w=8u l=1.38u m=1 b=0
XMS2 m2 en2 VSS VSS sg13_lv_nmos w=45u l=0.13u ng=10 m=1
XR3 ANT m3 VSS rppd w=12u l=1.39u m=1 b=0
XMS3 m3 en3 VSS VSS sg13_lv_nmos w=56u l=0.13u ng=14 m=1
.ends
