* GENERATED from xschem/shaper.sch by 'make cells/shaper.spice' (xschem -n -s -q -x); do not edit.
.subckt shaper VDDV VSS PCLK DATA PRE ANT WIN
*.PININFO VDDV:B VSS:B PCLK:I DATA:I PRE:I ANT:B WIN:O
xpreb preb PRE VDDV VSS sg13g2_inv_1
xpre2 pre2 preb VDDV VSS sg13g2_inv_1
xflop pol polb PCLK DATA preb VDDV VSS sg13g2_dfrbp_1
xspn pn pol VDDV VSS sg13g2_inv_4
xspp pp polb VDDV VSS sg13g2_inv_4
xfire q0 PCLK preb VDDV VSS sg13g2_nand2_2
XRD1 q0 r1 VSS rppd w=0.5u l=2.4u m=1 b=0
XMND1 q1 r1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD1 q1 r1 VDDV VDDV sg13_lv_pmos w=8.5u l=0.13u ng=1 m=1
XRD2 q1 r2 VSS rppd w=0.5u l=2.4u m=1 b=0
XMND2 q2 r2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD2 q2 r2 VDDV VDDV sg13_lv_pmos w=8.5u l=0.13u ng=1 m=1
XRD3 q2 r3 VSS rppd w=0.5u l=2.4u m=1 b=0
XMND3 q3 r3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD3 q3 r3 VDDV VDDV sg13_lv_pmos w=8.5u l=0.13u ng=1 m=1
XRD4 q3 r4 VSS rppd w=0.5u l=2.4u m=1 b=0
XMND4 q4 r4 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD4 q4 r4 VDDV VDDV sg13_lv_pmos w=8.5u l=0.13u ng=1 m=1
XRD5 q4 r5 VSS rppd w=0.5u l=2.4u m=1 b=0
XMND5 c0 r5 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD5 c0 r5 VDDV VDDV sg13_lv_pmos w=8.5u l=0.13u ng=1 m=1
XRD6 c0 r6 VSS rppd w=0.5u l=2.4u m=1 b=0
XMND6 c1 r6 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD6 c1 r6 VDDV VDDV sg13_lv_pmos w=8.5u l=0.13u ng=1 m=1
XRD7 c1 r7 VSS rppd w=0.5u l=2.4u m=1 b=0
XMND7 c2 r7 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD7 c2 r7 VDDV VDDV sg13_lv_pmos w=8.5u l=0.13u ng=1 m=1
XRD8 c2 r8 VSS rppd w=0.5u l=2.4u m=1 b=0
XMND8 c3 r8 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD8 c3 r8 VDDV VDDV sg13_lv_pmos w=8.5u l=0.13u ng=1 m=1
XRD9 c3 r9 VSS rppd w=0.5u l=2.4u m=1 b=0
XMND9 c4 r9 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD9 c4 r9 VDDV VDDV sg13_lv_pmos w=8.5u l=0.13u ng=1 m=1
XRD10 c4 r10 VSS rppd w=0.5u l=2.4u m=1 b=0
XMND10 cd r10 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPD10 cd r10 VDDV VDDV sg13_lv_pmos w=8.5u l=0.13u ng=1 m=1
XMNT0 tp0 c0 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XMPT0 tp0 c0 VDDV VDDV sg13_lv_pmos w=9u l=0.13u ng=3 m=1
XMNU0 tn0 tp0 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMPU0 tn0 tp0 VDDV VDDV sg13_lv_pmos w=14u l=0.13u ng=4 m=1
XMNV0 tz0 tn0 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPV0 tz0 tn0 VDDV VDDV sg13_lv_pmos w=7u l=0.13u ng=2 m=1
XMNT1 tp1 c1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XMPT1 tp1 c1 VDDV VDDV sg13_lv_pmos w=9u l=0.13u ng=3 m=1
XMNU1 tn1 tp1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMPU1 tn1 tp1 VDDV VDDV sg13_lv_pmos w=14u l=0.13u ng=4 m=1
XMNV1 tz1 tn1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPV1 tz1 tn1 VDDV VDDV sg13_lv_pmos w=7u l=0.13u ng=2 m=1
XMNT2 tp2 c2 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XMPT2 tp2 c2 VDDV VDDV sg13_lv_pmos w=9u l=0.13u ng=3 m=1
XMNU2 tn2 tp2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMPU2 tn2 tp2 VDDV VDDV sg13_lv_pmos w=14u l=0.13u ng=4 m=1
XMNV2 tz2 tn2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPV2 tz2 tn2 VDDV VDDV sg13_lv_pmos w=7u l=0.13u ng=2 m=1
XMNT3 tp3 c3 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XMPT3 tp3 c3 VDDV VDDV sg13_lv_pmos w=9u l=0.13u ng=3 m=1
XMNU3 tn3 tp3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMPU3 tn3 tp3 VDDV VDDV sg13_lv_pmos w=14u l=0.13u ng=4 m=1
XMNV3 tz3 tn3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPV3 tz3 tn3 VDDV VDDV sg13_lv_pmos w=7u l=0.13u ng=2 m=1
XMNT4 tp4 c4 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XMPT4 tp4 c4 VDDV VDDV sg13_lv_pmos w=9u l=0.13u ng=3 m=1
XMNU4 tn4 tp4 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMPU4 tn4 tp4 VDDV VDDV sg13_lv_pmos w=14u l=0.13u ng=4 m=1
XMNV4 tz4 tn4 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPV4 tz4 tn4 VDDV VDDV sg13_lv_pmos w=7u l=0.13u ng=2 m=1
XMNFP vnp pp VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 m=1
XMNFN vnn pn VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 m=1
XMPCP vnp pp VDDV VDDV sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPCN vnn pn VDDV VDDV sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNAP1 fp1 tn0 ip1 VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMNBP1 ip1 tn1 vnp VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPAP1 fp1 tn0 VDDV VDDV sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMPBP1 fp1 tn1 VDDV VDDV sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMPSP1 fp1 pn VDDV VDDV sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNAN2 fn2 tz1 in2 VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMNBN2 in2 tz2 vnp VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPAN2 fn2 tz1 VDDV VDDV sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMPBN2 fn2 tz2 VDDV VDDV sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMPSN2 fn2 pn VDDV VDDV sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNAP3 fp3 tn2 ip3 VSS sg13_lv_nmos w=7.3u l=0.13u ng=2 m=1
XMNBP3 ip3 tn3 vnp VSS sg13_lv_nmos w=7.3u l=0.13u ng=2 m=1
XMPAP3 fp3 tn2 VDDV VDDV sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMPBP3 fp3 tn3 VDDV VDDV sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMPSP3 fp3 pn VDDV VDDV sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNAN4 fn4 tz3 in4 VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMNBN4 in4 tz4 vnp VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPAN4 fn4 tz3 VDDV VDDV sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMPBN4 fn4 tz4 VDDV VDDV sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMPSN4 fn4 pn VDDV VDDV sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNAN1 fn1 tn0 in1 VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMNBN1 in1 tn1 vnn VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPAN1 fn1 tn0 VDDV VDDV sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMPBN1 fn1 tn1 VDDV VDDV sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMPSN1 fn1 pp VDDV VDDV sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNAP2 fp2 tp1 ip2 VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMNBP2 ip2 tp2 vnn VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPAP2 fp2 tp1 VDDV VDDV sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMPBP2 fp2 tp2 VDDV VDDV sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMPSP2 fp2 pp VDDV VDDV sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNAN3 fn3 tn2 in3 VSS sg13_lv_nmos w=7.3u l=0.13u ng=2 m=1
XMNBN3 in3 tn3 vnn VSS sg13_lv_nmos w=7.3u l=0.13u ng=2 m=1
XMPAN3 fn3 tn2 VDDV VDDV sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMPBN3 fn3 tn3 VDDV VDDV sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMPSN3 fn3 pp VDDV VDDV sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNAP4 fp4 tp3 ip4 VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMNBP4 ip4 tp4 vnn VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPAP4 fp4 tp3 VDDV VDDV sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMPBP4 fp4 tp4 VDDV VDDV sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMPSP4 fp4 pp VDDV VDDV sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPXA00 VDDV tp0 VDDV VDDV sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNXA00 VSS tp0 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPXB40 VDDV tn4 VDDV VDDV sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNXB40 VSS tn4 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPXB41 VDDV tn4 VDDV VDDV sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNXB41 VSS tn4 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPXZ00 VDDV tz0 VDDV VDDV sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNXZ00 VSS tz0 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMNI1 ep1 fp1 VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
XMPI1 ep1 fp1 VDDV VDDV sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XMNPP1 hp1 ep1 VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
XMPPP1 gp1 ep1 VDDV VDDV sg13_lv_pmos w=5u l=0.13u ng=2 m=1
XRGP1 hp1 gp1 VSS rppd w=1u l=2u m=1 b=0
XMNPN2 gn2 fn2 VSS VSS sg13_lv_nmos w=4.6u l=0.13u ng=2 m=1
XMPPN2 hn2 fn2 VDDV VDDV sg13_lv_pmos w=4.3u l=0.13u ng=2 m=1
XRGN2 hn2 gn2 VSS rppd w=1u l=2u m=1 b=0
XMNI3 ep3 fp3 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPI3 ep3 fp3 VDDV VDDV sg13_lv_pmos w=14u l=0.13u ng=4 m=1
XMNPP3 hp3 ep3 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=3 m=1
XMPPP3 gp3 ep3 VDDV VDDV sg13_lv_pmos w=16u l=0.13u ng=4 m=1
XRGP3 hp3 gp3 VSS rppd w=1.5u l=1u m=1 b=0
XMNPN4 gn4 fn4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMPPN4 hn4 fn4 VDDV VDDV sg13_lv_pmos w=2.2u l=0.13u ng=1 m=1
XRGN4 hn4 gn4 VSS rppd w=1u l=4u m=1 b=0
XMNPN1 gn1 fn1 VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
XMPPN1 hn1 fn1 VDDV VDDV sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XRGN1 hn1 gn1 VSS rppd w=1u l=3u m=1 b=0
XMNI2 ep2 fp2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMPI2 ep2 fp2 VDDV VDDV sg13_lv_pmos w=6u l=0.13u ng=2 m=1
XMNPP2 hp2 ep2 VSS VSS sg13_lv_nmos w=4.2u l=0.13u ng=2 m=1
XMPPP2 gp2 ep2 VDDV VDDV sg13_lv_pmos w=7u l=0.13u ng=2 m=1
XRGP2 hp2 gp2 VSS rppd w=1u l=1.5u m=1 b=0
XMNPN3 gn3 fn3 VSS VSS sg13_lv_nmos w=6.8u l=0.13u ng=2 m=1
XMPPN3 hn3 fn3 VDDV VDDV sg13_lv_pmos w=6u l=0.13u ng=2 m=1
XRGN3 hn3 gn3 VSS rppd w=3u l=1.5u m=1 b=0
XMNI4 ep4 fp4 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMPI4 ep4 fp4 VDDV VDDV sg13_lv_pmos w=6u l=0.13u ng=2 m=1
XMNPP4 hp4 ep4 VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=1 m=1
XMPPP4 gp4 ep4 VDDV VDDV sg13_lv_pmos w=7u l=0.13u ng=2 m=1
XRGP4 hp4 gp4 VSS rppd w=1u l=1.5u m=1 b=0
XMP1 X gp1 VDDV VDDV sg13_lv_pmos w=8.5u l=0.13u ng=3 m=1
XMN1 X gn1 VSS VSS sg13_lv_nmos w=3.6u l=0.13u ng=1 m=1
XMP2 X gp2 VDDV VDDV sg13_lv_pmos w=22.5u l=0.13u ng=6 m=1
XMN2 X gn2 VSS VSS sg13_lv_nmos w=10.4u l=0.13u ng=3 m=1
XMP3 X gp3 VDDV VDDV sg13_lv_pmos w=36u l=0.13u ng=9 m=1
XMN3 X gn3 VSS VSS sg13_lv_nmos w=14.3u l=0.13u ng=4 m=1
XMP4 X gp4 VDDV VDDV sg13_lv_pmos w=22.5u l=0.13u ng=6 m=1
XMN4 X gn4 VSS VSS sg13_lv_nmos w=10.4u l=0.13u ng=3 m=1
XRXT VDDV X VSS rppd w=1u l=19u m=1 b=0
XRXB X VSS VSS rppd w=1u l=19u m=1 b=0
XMPXS xst preb VDDV VDDV sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XRXST xst X VSS rppd w=1u l=2u m=1 b=0
XRXSB X xsb VSS rppd w=1u l=2u m=1 b=0
XMNXS xsb pre2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCC ANT X cap_cmim w=34u l=34u m=1
XMNW0 WIN hp3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMPW0 WIN hp3 VDDV VDDV sg13_lv_pmos w=3u l=0.13u ng=1 m=1
.ends
