* GENERATED from xschem/pwrgate.sch by 'make cells/pwrgate.spice' (xschem -n -s -q -x); do not edit.
.subckt pwrgate VDD VSS EN VDDV RSTN
*.PININFO VDD:B VSS:B EN:I VDDV:B RSTN:O
xen enb EN VDD VSS sg13g2_inv_4
XRG enb hg VSS rppd w=1u l=7.7u m=1 b=0
XMH VDDV hg VDD VDD sg13_lv_pmos w=320u l=0.2u ng=32 m=1
XMDC VSS VDDV VSS VSS sg13_lv_nmos w=700u l=2u ng=70 m=1
XRD enb dl VSS rppd w=1u l=30.7u m=1 b=0
XCD dl VSS cap_cmim w=18.25u l=18.25u m=1
XMRS dl EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdl dly dl VDD VSS sg13g2_inv_1
XMS1 pgn VDDV VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMS2 pgn EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMS3 pgn VDDV sn VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XMS4 sn EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpg pg pgn VDD VSS sg13g2_inv_1
xrs RSTN dly pg VDD VSS sg13g2_and2_2
.ends
