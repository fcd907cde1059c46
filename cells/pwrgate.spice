* GENERATED from xschem/pwrgate.sch by 'make cells/pwrgate.spice' (xschem -n -s -q -x); do not edit.
.subckt pwrgate VDD VSS EN VDDV RSTN
*.PININFO VDD:B VSS:B EN:I VDDV:B RSTN:O
xen enb EN VDD VSS sg13g2_inv_4
XRG enb hg VSS rppd w=1u l=7.7u m=1 b=0
XMH VDDV hg VDD VDD sg13_lv_pmos w=320u l=0.2u ng=32 m=1
XMDC VSS VDDV VSS VSS sg13_lv_nmos w=700u l=2u ng=70 m=1
XRD enb dl VSS rppd w=1u l=27.5u m=1 b=0
XCD dl VSS cap_cmim w=18.25u l=18.25u m=1
XMRS dl EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdl dly dl VDD VSS sg13g2_inv_1
xce cen enb RSTN VDD VSS sg13g2_nor2_1
xcb cenb cen VDD VSS sg13g2_inv_1
XMDE rt cenb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XRT rt ref VSS rhigh w=0.5u l=4.725u m=1 b=0
XRB ref VSS VSS rhigh w=0.5u l=7.275u m=1 b=0
XCT rt ref cap_cmim w=3u l=3u m=1
XRVT VDDV vs VSS rhigh w=0.5u l=4.5u m=1 b=0
XRVB vs vsb VSS rhigh w=0.5u l=7.5u m=1 b=0
XMVS vsb cen VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMC1 o1 ref ct VSS sg13_lv_nmos w=1u l=0.25u ng=1 m=1
XMC2 pgn vs ct VSS sg13_lv_nmos w=1u l=0.25u ng=1 m=1
XMC3 o1 o1 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 m=1
XMC4 pgn o1 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 m=1
XMCT ct cen VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1
XMCP pgn cen VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMGP pg pgn VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMGN pg pgn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlt rsb pg RSTN dly VDD VSS sg13g2_o21ai_1
xrs RSTN rsb enb VDD VSS sg13g2_nor2_2
.ends
