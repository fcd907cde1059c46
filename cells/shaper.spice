* GENERATED from xschem/shaper.sch by 'make cells/shaper.spice' (xschem -n -s -q -x); do not edit.
.subckt shaper VDDV VSS PCLK DATA PRE ANT WIN
*.PININFO VDDV:B VSS:B PCLK:I DATA:I PRE:I ANT:B WIN:O
xpclkb pclkb PCLK VDDV VSS sg13g2_inv_1
xpreb preb PRE VDDV VSS sg13g2_inv_1
xlat pol DATA pclkb preb VDDV VSS sg13g2_dlhrq_1
xpolb polb pol VDDV VSS sg13g2_inv_1
xfire fb PCLK preb VDDV VSS sg13g2_nand2_1
xf0 n0 fb VDDV VSS sg13g2_inv_1
XRD1 n0 r1 VSS rppd w=0.5u l=15u m=1 b=0
xid1 n1 r1 VDDV VSS sg13g2_inv_1
XRD2 n1 r2 VSS rppd w=0.5u l=15u m=1 b=0
xid2 n2 r2 VDDV VSS sg13g2_inv_1
XRD3 n2 r3 VSS rppd w=0.5u l=15u m=1 b=0
xid3 n3 r3 VDDV VSS sg13g2_inv_1
XRD4 n3 r4 VSS rppd w=0.5u l=15u m=1 b=0
xid4 n4 r4 VDDV VSS sg13g2_inv_1
XRD5 n4 r5 VSS rppd w=0.5u l=15u m=1 b=0
xid5 net1 r5 VDDV VSS sg13g2_inv_1
xts0 s0 n0 VDDV VSS sg13g2_buf_1
xts1 s1 n1 VDDV VSS sg13g2_buf_1
xtt1 t1 s1 VDDV VSS sg13g2_buf_1
xts2 s2 n2 VDDV VSS sg13g2_buf_1
XRE2 s2 se2 VSS rppd w=0.5u l=10u m=1 b=0
xtt2 t2 se2 VDDV VSS sg13g2_buf_1
xts3 s3 n3 VDDV VSS sg13g2_buf_1
xtt3 t3 s3 VDDV VSS sg13g2_buf_1
xts4 s4 n4 VDDV VSS sg13g2_buf_1
XRE4 s4 se4 VSS rppd w=0.5u l=10u m=1 b=0
xtt4 t4 se4 VDDV VSS sg13g2_buf_1
xtd4 net2 s4 VSS VDDV VSS sg13g2_nand2_2
xw1 wb1 s0 t1 VDDV VSS sg13g2_nand2_2
xwi1 w1 wb1 VDDV VSS sg13g2_inv_1
xw2 w2 s1 t2 VDDV VSS sg13g2_nor2_2
xwi2 wb2 w2 VDDV VSS sg13g2_inv_1
xw3 wb3 s2 t3 VDDV VSS sg13g2_nand2_2
xwi3 w3 wb3 VDDV VSS sg13g2_inv_1
xw4 w4 s3 t4 VDDV VSS sg13g2_nor2_2
xwi4 wb4 w4 VDDV VSS sg13g2_inv_1
xsp1 ep1 wb1 polb VDDV VSS sg13g2_nor2_2
xsn1 en1 w1 polb VDDV VSS sg13g2_nand2_2
xsp2 ep2 wb2 pol VDDV VSS sg13g2_nor2_2
xsn2 en2 w2 pol VDDV VSS sg13g2_nand2_2
xsp3 ep3 wb3 polb VDDV VSS sg13g2_nor2_2
xsn3 en3 w3 polb VDDV VSS sg13g2_nand2_2
xsp4 ep4 wb4 pol VDDV VSS sg13g2_nor2_2
xsn4 en4 w4 pol VDDV VSS sg13g2_nand2_2
xbp1 bp1 ep1 VDDV VSS sg13g2_buf_2
xbn1 bn1 en1 VDDV VSS sg13g2_buf_2
XMPP1 hp1 bp1 VDDV VDDV sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMNP1 hp1 bp1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XRGP1 hp1 gp1 VSS rppd w=1u l=5.5u m=1 b=0
XMPN1 hn1 bn1 VDDV VDDV sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XMNN1 hn1 bn1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XRGN1 hn1 gn1 VSS rppd w=1u l=15.2u m=1 b=0
XMP1 X gp1 VDDV VDDV sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMN1 X gn1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xbp2 bp2 ep2 VDDV VSS sg13g2_buf_4
xbn2 bn2 en2 VDDV VSS sg13g2_buf_4
XMPP2 hp2 bp2 VDDV VDDV sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XMNP2 hp2 bp2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XRGP2 hp2 gp2 VSS rppd w=1u l=1.9u m=1 b=0
XMPN2 hn2 bn2 VDDV VDDV sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNN2 hn2 bn2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XRGN2 hn2 gn2 VSS rppd w=1u l=6u m=1 b=0
XMP2 X gp2 VDDV VDDV sg13_lv_pmos w=22u l=0.13u ng=6 m=1
XMN2 X gn2 VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=2 m=1
xbp3 bp3 ep3 VDDV VSS sg13g2_buf_8
xbn3 bn3 en3 VDDV VSS sg13g2_buf_8
XMPP3 hp3 bp3 VDDV VDDV sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XMNP3 hp3 bp3 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XRGP3 hp3 gp3 VSS rppd w=1u l=1.1u m=1 b=0
XMPN3 hn3 bn3 VDDV VDDV sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMNN3 hn3 bn3 VSS VSS sg13_lv_nmos w=2.2u l=0.13u ng=1 m=1
XRGN3 hn3 gn3 VSS rppd w=1u l=3.6u m=1 b=0
XMP3 X gp3 VDDV VDDV sg13_lv_pmos w=36u l=0.13u ng=12 m=1
XMN3 X gn3 VSS VSS sg13_lv_nmos w=12.6u l=0.13u ng=4 m=1
xbp4 bp4 ep4 VDDV VSS sg13g2_buf_4
xbn4 bn4 en4 VDDV VSS sg13g2_buf_4
XMPP4 hp4 bp4 VDDV VDDV sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XMNP4 hp4 bp4 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XRGP4 hp4 gp4 VSS rppd w=1u l=1.9u m=1 b=0
XMPN4 hn4 bn4 VDDV VDDV sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNN4 hn4 bn4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XRGN4 hn4 gn4 VSS rppd w=1u l=6u m=1 b=0
XMP4 X gp4 VDDV VDDV sg13_lv_pmos w=22u l=0.13u ng=6 m=1
XMN4 X gn4 VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=2 m=1
XRXT VDDV X VSS rppd w=1u l=19u m=1 b=0
XRXB X VSS VSS rppd w=1u l=19u m=1 b=0
XCC ANT X cap_cmim w=34u l=34u m=1
XMPW wi wb3 VDDV VDDV sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNW wi wb3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xwd wd wi VDDV VSS sg13g2_buf_1
xwin WIN wd VDDV VSS sg13g2_buf_2
.ends
