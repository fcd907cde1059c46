* GENERATED from xschem/peakdet.sch by 'make cells/peakdet.spice' (xschem -n -s -q -x); do not edit.
.subckt peakdet VDDV VSS ANT TEST DRST WIN DET
*.PININFO VDDV:B VSS:B ANT:B TEST:I DRST:I WIN:I DET:O
xtb testb TEST VDDV VSS sg13g2_inv_1
XMPT vt testb VDDV VDDV sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XRA vt vb VSS rhigh w=0.5u l=10u m=1 b=0
XMNB vb vb r VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRS r VSS VSS rhigh w=0.5u l=3.7u m=1 b=0
XRB vt nb VSS rhigh w=0.5u l=13u m=1 b=0
XMND nb nb VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMNO nb testb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XCT g ANT cap_cmim w=1.75u l=1.75u m=1
XRG vb g VSS rhigh w=0.5u l=7.4u m=1 b=0
XMF VDDV g s VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNS s nb VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMSW s WIN hold VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCH hold VSS cap_cmim w=3u l=3u m=1
XMR1 hold DRST rm VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMR2 rm DRST r VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdb drstb DRST VDDV VSS sg13g2_inv_1
XMRT rm drstb s VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPT2 cs pb VDDV VDDV sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP1 d1 hold cs VDDV sg13_lv_pmos w=10u l=0.2u ng=4 m=1
XMP2 d2 r cs VDDV sg13_lv_pmos w=10u l=0.2u ng=4 m=1
XR1 d1 VSS VSS rhigh w=0.5u l=9.5u m=1 b=0
XR2 d2 VSS VSS rhigh w=0.5u l=9.5u m=1 b=0
XMPF VSS d2 DET DET sg13_lv_pmos w=30u l=0.13u ng=12 m=1
XMPB DET pb VDDV VDDV sg13_lv_pmos w=5u l=0.13u ng=2 m=1
XMPD pb pb VDDV VDDV sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNM pb nb VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMPO pb TEST VDDV VDDV sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends
