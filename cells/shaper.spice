* GENERATED from xschem/shaper.sch by 'make cells/shaper.spice' (xschem -n -s -q -x); do not edit.
.subckt shaper VDDV VSS PCLK DATA PRE ANT WIN
*.PININFO VDDV:B VSS:B PCLK:I DATA:I PRE:I ANT:B WIN:O
xpreb preb PRE VDDV VSS sg13g2_inv_1
xpre2 pre2 preb VDDV VSS sg13g2_inv_1
xflop pol polb PCLK DATA preb VDDV VSS sg13g2_dfrbp_1
xspn pn pol VDDV VSS sg13g2_inv_4
xspp pp polb VDDV VSS sg13g2_inv_4
xfire q0 PCLK preb VDDV VSS sg13g2_nand2_2
XRD1 q0 r1 VSS rppd w=0.5u l=2.8u m=1 b=0
XMND1 q1 r1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD1 q1 r1 VDDV VDDV sg13_lv_pmos w=7u l=0.13u ng=1 m=1
XRD2 q1 r2 VSS rppd w=0.5u l=2.8u m=1 b=0
XMND2 q2 r2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD2 q2 r2 VDDV VDDV sg13_lv_pmos w=7u l=0.13u ng=1 m=1
XRD3 q2 r3 VSS rppd w=0.5u l=2.8u m=1 b=0
XMND3 q3 r3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD3 q3 r3 VDDV VDDV sg13_lv_pmos w=7u l=0.13u ng=1 m=1
XRD4 q3 r4 VSS rppd w=0.5u l=2.8u m=1 b=0
XMND4 q4 r4 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD4 q4 r4 VDDV VDDV sg13_lv_pmos w=7u l=0.13u ng=1 m=1
XRD5 q4 r5 VSS rppd w=0.5u l=2.8u m=1 b=0
XMND5 c0 r5 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD5 c0 r5 VDDV VDDV sg13_lv_pmos w=7u l=0.13u ng=1 m=1
XRD6 c0 r6 VSS rppd w=0.5u l=2.8u m=1 b=0
XMND6 c1 r6 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD6 c1 r6 VDDV VDDV sg13_lv_pmos w=7u l=0.13u ng=1 m=1
XRD7 c1 r7 VSS rppd w=0.5u l=2.8u m=1 b=0
XMND7 c2 r7 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD7 c2 r7 VDDV VDDV sg13_lv_pmos w=7u l=0.13u ng=1 m=1
XRD8 c2 r8 VSS rppd w=0.5u l=2.8u m=1 b=0
XMND8 c3 r8 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD8 c3 r8 VDDV VDDV sg13_lv_pmos w=7u l=0.13u ng=1 m=1
XRD9 c3 r9 VSS rppd w=0.5u l=2.8u m=1 b=0
XMND9 c4 r9 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD9 c4 r9 VDDV VDDV sg13_lv_pmos w=7u l=0.13u ng=1 m=1
XRD10 c4 r10 VSS rppd w=0.5u l=2.8u m=1 b=0
XMND10 cd r10 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD10 cd r10 VDDV VDDV sg13_lv_pmos w=7u l=0.13u ng=1 m=1
XMNT0 tp0 c0 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMPT0 tp0 c0 VDDV VDDV sg13_lv_pmos w=14u l=0.13u ng=4 m=1
XMNU0 tn0 tp0 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XMPU0 tn0 tp0 VDDV VDDV sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMNT1 tp1 c1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMPT1 tp1 c1 VDDV VDDV sg13_lv_pmos w=14u l=0.13u ng=4 m=1
XMNU1 tn1 tp1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XMPU1 tn1 tp1 VDDV VDDV sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMNT2 tp2 c2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMPT2 tp2 c2 VDDV VDDV sg13_lv_pmos w=14u l=0.13u ng=4 m=1
XMNU2 tn2 tp2 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XMPU2 tn2 tp2 VDDV VDDV sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMNT3 tp3 c3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMPT3 tp3 c3 VDDV VDDV sg13_lv_pmos w=14u l=0.13u ng=4 m=1
XMNU3 tn3 tp3 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XMPU3 tn3 tp3 VDDV VDDV sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMNT4 tp4 c4 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMPT4 tp4 c4 VDDV VDDV sg13_lv_pmos w=14u l=0.13u ng=4 m=1
XMNU4 tn4 tp4 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XMPU4 tn4 tp4 VDDV VDDV sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMPHP vpp pn VDDV VDDV sg13_lv_pmos w=24u l=0.13u ng=6 m=1
XMPHN vpn pp VDDV VDDV sg13_lv_pmos w=24u l=0.13u ng=6 m=1
XMNFP vnp pp VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3 m=1
XMNFN vnn pn VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3 m=1
XMPOB1 ip1 tp1 vpp VDDV sg13_lv_pmos w=12u l=0.13u ng=3 m=1
XMPOA1 ep1 tp0 ip1 VDDV sg13_lv_pmos w=12u l=0.13u ng=3 m=1
XMNOA1 ep1 tp0 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMNOB1 ep1 tp1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMNOS1 ep1 pn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNAA1 en1 tn0 in1 VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMNAB1 in1 tn1 vnn VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPAA1 en1 tn0 VDDV VDDV sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XMPAB1 en1 tn1 VDDV VDDV sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XMPAS1 en1 pn VDDV VDDV sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPOB2 ip2 tn2 vpn VDDV sg13_lv_pmos w=12u l=0.13u ng=3 m=1
XMPOA2 ep2 tn1 ip2 VDDV sg13_lv_pmos w=12u l=0.13u ng=3 m=1
XMNOA2 ep2 tn1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMNOB2 ep2 tn2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMNOS2 ep2 pp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNAA2 en2 tp1 in2 VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMNAB2 in2 tp2 vnp VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPAA2 en2 tp1 VDDV VDDV sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XMPAB2 en2 tp2 VDDV VDDV sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XMPAS2 en2 pp VDDV VDDV sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPOB3 ip3 tp3 vpp VDDV sg13_lv_pmos w=12u l=0.13u ng=3 m=1
XMPOA3 ep3 tp2 ip3 VDDV sg13_lv_pmos w=12u l=0.13u ng=3 m=1
XMNOA3 ep3 tp2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMNOB3 ep3 tp3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMNOS3 ep3 pn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNAA3 en3 tn2 in3 VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMNAB3 in3 tn3 vnn VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPAA3 en3 tn2 VDDV VDDV sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XMPAB3 en3 tn3 VDDV VDDV sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XMPAS3 en3 pn VDDV VDDV sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPOB4 ip4 tn4 vpn VDDV sg13_lv_pmos w=12u l=0.13u ng=3 m=1
XMPOA4 ep4 tn3 ip4 VDDV sg13_lv_pmos w=12u l=0.13u ng=3 m=1
XMNOA4 ep4 tn3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMNOB4 ep4 tn4 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMNOS4 ep4 pp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNAA4 en4 tp3 in4 VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMNAB4 in4 tp4 vnp VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPAA4 en4 tp3 VDDV VDDV sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XMPAB4 en4 tp4 VDDV VDDV sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XMPAS4 en4 pp VDDV VDDV sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPXN0 VDDV tn0 VDDV VDDV sg13_lv_pmos w=12u l=0.13u ng=3 m=1
XMNXN0 VSS tn0 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPXM0 VDDV tp0 VDDV VDDV sg13_lv_pmos w=12u l=0.13u ng=3 m=1
XMNXM0 VSS tp0 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPXN4 VDDV tn4 VDDV VDDV sg13_lv_pmos w=12u l=0.13u ng=3 m=1
XMNXN4 VSS tn4 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPXM4 VDDV tp4 VDDV VDDV sg13_lv_pmos w=12u l=0.13u ng=3 m=1
XMNXM4 VSS tp4 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMNPP1 hp1 ep1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMPPP1 hp1 ep1 VDDV VDDV sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
XRGP1 hp1 gp1 VSS rppd w=1u l=2u m=1 b=0
XMNPN1 hn1 en1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPPN1 hn1 en1 VDDV VDDV sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XRGN1 hn1 gn1 VSS rppd w=1u l=3u m=1 b=0
XMNPP2 hp2 ep2 VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1
XMPPP2 hp2 ep2 VDDV VDDV sg13_lv_pmos w=5.5u l=0.13u ng=2 m=1
XRGP2 hp2 gp2 VSS rppd w=1u l=1.5u m=1 b=0
XMNPN2 hn2 en2 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XMPPN2 hn2 en2 VDDV VDDV sg13_lv_pmos w=4.5u l=0.13u ng=2 m=1
XRGN2 hn2 gn2 VSS rppd w=1u l=2u m=1 b=0
XMNPP3 hp3 ep3 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XMPPP3 hp3 ep3 VDDV VDDV sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XRGP3 hp3 gp3 VSS rppd w=1u l=1u m=1 b=0
XMNPN3 hn3 en3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPPN3 hn3 en3 VDDV VDDV sg13_lv_pmos w=7u l=0.13u ng=2 m=1
XRGN3 hn3 gn3 VSS rppd w=1u l=1.5u m=1 b=0
XMNPP4 hp4 ep4 VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1
XMPPP4 hp4 ep4 VDDV VDDV sg13_lv_pmos w=5.5u l=0.13u ng=2 m=1
XRGP4 hp4 gp4 VSS rppd w=1u l=1.5u m=1 b=0
XMNPN4 hn4 en4 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XMPPN4 hn4 en4 VDDV VDDV sg13_lv_pmos w=4.5u l=0.13u ng=2 m=1
XRGN4 hn4 gn4 VSS rppd w=1u l=2u m=1 b=0
XMP1 X gp1 VDDV VDDV sg13_lv_pmos w=7u l=0.13u ng=2 m=1
XMN1 X gn1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMP2 X gp2 VDDV VDDV sg13_lv_pmos w=17u l=0.13u ng=5 m=1
XMN2 X gn2 VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=2 m=1
XMP3 X gp3 VDDV VDDV sg13_lv_pmos w=30u l=0.13u ng=8 m=1
XMN3 X gn3 VSS VSS sg13_lv_nmos w=10.5u l=0.13u ng=3 m=1
XMP4 X gp4 VDDV VDDV sg13_lv_pmos w=17u l=0.13u ng=5 m=1
XMN4 X gn4 VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=2 m=1
XRXT VDDV X VSS rppd w=1u l=19u m=1 b=0
XRXB X VSS VSS rppd w=1u l=19u m=1 b=0
XMPXS xst preb VDDV VDDV sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XRXST xst X VSS rppd w=1u l=2u m=1 b=0
XRXSB X xsb VSS rppd w=1u l=2u m=1 b=0
XMNXS xsb pre2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCC ANT X cap_cmim w=34u l=34u m=1
XMPWW1 iw tp3 VDDV VDDV sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMPWW2 w0 tp2 iw VDDV sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNWW1 w0 tp2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNWW2 w0 tp3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPXW2 VDDV tn2 VDDV VDDV sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNXW2 VSS tn2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPXW3 VDDV tn3 VDDV VDDV sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNXW3 VSS tn3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNW1 w1 w0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPW1 w1 w0 VDDV VDDV sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNW2 WIN w1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMPW2 WIN w1 VDDV VDDV sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends
