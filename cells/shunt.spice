* GENERATED from xschem/shunt.sch by 'make cells/shunt.spice' (xschem -n -s -q -x); do not edit.
.subckt shunt VDDV VSS RATEQ0 RATEQ1 ANT
*.PININFO RATEQ0:I RATEQ1:I VDDV:B VSS:B ANT:B
xen1 en1 RATEQ0 RATEQ1 VDDV VSS sg13g2_or2_1
xen2 en2 RATEQ1 VDDV VSS sg13g2_buf_1
xen3 en3 RATEQ0 RATEQ1 VDDV VSS sg13g2_and2_1
XR1 ANT d1 VSS rppd w=6.9u l=1.14u m=1 b=0
XMS1 d1 g1 VSS VSS sg13_lv_nmos w=34u l=0.13u ng=8 m=1
XR2 ANT d2 VSS rppd w=8.4u l=1.13u m=1 b=0
XMS2 d2 g2 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=12 m=1
XR3 ANT d3 VSS rppd w=12.0u l=1.23u m=1 b=0
XMS3 d3 g3 VSS VSS sg13_lv_nmos w=64u l=0.13u ng=16 m=1
XRG1 en1 g1 VSS rppd w=0.5u l=7.5u m=1 b=0
XRG2 en2 g2 VSS rppd w=0.5u l=7.5u m=1 b=0
XRG3 en3 g3 VSS rppd w=0.5u l=7.5u m=1 b=0
.ends
