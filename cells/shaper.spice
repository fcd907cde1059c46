* GENERATED from xschem/shaper.sch by 'make cells/shaper.spice' (xschem -n -s -q -x); do not edit.
.subckt shaper VDDV VSS PCLK DATA PRE RSTN ANT WIN
*.PININFO VDDV:B VSS:B PRE:I PCLK:I DATA:I RSTN:I ANT:B WIN:O
xgate pregb PRE q0 cd VDDV VSS sg13g2_nand3_1
xfire q0 PCLK pregb VDDV VSS sg13g2_nand2_2
xflop pol polb PCLK DATA pregb VDDV VSS sg13g2_dfrbp_1
xpb pbon RSTN pregb VDDV VSS sg13g2_nor2_1
XCw_pregb pregb VSS cparasitic C=1.5f
XCw_PCLK PCLK VSS cparasitic C=1.5f
xspn pn pol VDDV VSS sg13g2_inv_4
xspp pp polb VDDV VSS sg13g2_inv_4
XCw_pol pol VSS cparasitic C=0.75f
XCw_polb polb VSS cparasitic C=0.75f
XCw_pn pn VSS cparasitic C=12f
XCw_pp pp VSS cparasitic C=12f
xpbb pbonb pbon VDDV VSS sg13g2_inv_1
XCw_pbon pbon VSS cparasitic C=0.75f
XCw_pbonb pbonb VSS cparasitic C=1.5f
XCw_q0 q0 VSS cparasitic C=0.45f
Xs1 VDDV VSS q0 q1 shaper_stage rl=1.8u wn=4u wp=8.5u
Xs2 VDDV VSS q1 q2 shaper_stage rl=1.8u wn=4u wp=8.5u
Xs3 VDDV VSS q2 q3 shaper_stage rl=1.8u wn=4u wp=8.5u
Xs4 VDDV VSS q3 q4 shaper_stage rl=1.8u wn=4u wp=8.5u
Xs5 VDDV VSS q4 c0 shaper_stage rl=1.8u wn=4u wp=8.5u
Xs6 VDDV VSS c0 c1 shaper_stage rl=1.8u wn=4u wp=8.5u
Xs7 VDDV VSS c1 c2 shaper_stage rl=1.8u wn=4u wp=8.5u
Xs8 VDDV VSS c2 c3 shaper_stage rl=1.8u wn=4u wp=8.5u
Xs9 VDDV VSS c3 c4 shaper_stage rl=1.8u wn=4u wp=8.5u
Xs10 VDDV VSS c4 cd shaper_stage rl=1.8u wn=4u wp=8.5u
XCw_q1 q1 VSS cparasitic C=1.2f
XCw_q2 q2 VSS cparasitic C=1.2f
XCw_q3 q3 VSS cparasitic C=1.2f
XCw_q4 q4 VSS cparasitic C=1.2f
XCw_c0 c0 VSS cparasitic C=1.5f
XCw_c1 c1 VSS cparasitic C=1.5f
XCw_c2 c2 VSS cparasitic C=1.5f
XCw_c3 c3 VSS cparasitic C=1.5f
XCw_c4 c4 VSS cparasitic C=1.5f
XCw_cd cd VSS cparasitic C=12f
Xt0 VDDV VSS c0 tp0 tn0 tz0 shaper_tap wtn=6.0u ngtn=2 wtp=11.0u ngtp=3 wun=11.0u ngun=3 wup=20.0u ngup=5 wvn=4.0u ngvn=1 wvp=7.0u
+ ngvp=2
XCw_tz0 tz0 VSS cparasitic C=3f
XCw_tn0 tn0 VSS cparasitic C=3f
XCw_tp0 tp0 VSS cparasitic C=3f
Xt1 VDDV VSS c1 tp1 tn1 tz1 shaper_tap wtn=6.0u ngtn=2 wtp=11.0u ngtp=3 wun=11.0u ngun=3 wup=20.0u ngup=5 wvn=4.0u ngvn=1 wvp=7.0u
+ ngvp=2
XCw_tz1 tz1 VSS cparasitic C=3f
XCw_tn1 tn1 VSS cparasitic C=3f
XCw_tp1 tp1 VSS cparasitic C=3f
Xt2 VDDV VSS c2 tp2 tn2 tz2 shaper_tap wtn=6.0u ngtn=2 wtp=11.0u ngtp=3 wun=11.0u ngun=3 wup=20.0u ngup=5 wvn=4.0u ngvn=1 wvp=7.0u
+ ngvp=2
XCw_tz2 tz2 VSS cparasitic C=3f
XCw_tn2 tn2 VSS cparasitic C=3f
XCw_tp2 tp2 VSS cparasitic C=3f
Xt3 VDDV VSS c3 tp3 tn3 tz3 shaper_tap wtn=6.0u ngtn=2 wtp=11.0u ngtp=3 wun=11.0u ngun=3 wup=20.0u ngup=5 wvn=4.0u ngvn=1 wvp=7.0u
+ ngvp=2
XCw_tz3 tz3 VSS cparasitic C=3f
XCw_tn3 tn3 VSS cparasitic C=3f
XCw_tp3 tp3 VSS cparasitic C=3f
Xt4 VDDV VSS c4 tp4 tn4 tz4 shaper_tap wtn=6.0u ngtn=2 wtp=11.0u ngtp=3 wun=11.0u ngun=3 wup=20.0u ngup=5 wvn=4.0u ngvn=1 wvp=7.0u
+ ngvp=2
XCw_tz4 tz4 VSS cparasitic C=3f
XCw_tn4 tn4 VSS cparasitic C=3f
XCw_tp4 tp4 VSS cparasitic C=3f
XMPXA00 VDDV tp0 VDDV VDDV sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNXA00 VSS tp0 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPXB40 VDDV tn4 VDDV VDDV sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNXB40 VSS tn4 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPXB41 VDDV tn4 VDDV VDDV sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNXB41 VSS tn4 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMPXZ00 VDDV tz0 VDDV VDDV sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNXZ00 VSS tz0 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 m=1
Xwp1 VDDV VSS tn0 tn1 pp fp1 shaper_window wn=7u ngn=2 wpa=2u wpb=8u wf=10u ngf=3
Xpp1 VDDV VSS fp1 gp1 hp1 shaper_predrv_p wni=1.8u ngni=1 wpi=3.6u ngpi=1 wn=2.35u ngn=1 wp=5u ngp=2 rw=1u rl=2.0u
XCw_fp1 fp1 VSS cparasitic C=0.75f
XCw_gp1 gp1 VSS cparasitic C=3f
Xwn1 VDDV VSS tn0 tn1 pn fn1 shaper_window wn=7u ngn=2 wpa=2u wpb=8u wf=10u ngf=3
Xpn1 VDDV VSS fn1 gn1 hn1 shaper_predrv_n wn=1.8u ngn=1 wp=3.1u ngp=1 rw=1u rl=3.0u
XCw_fn1 fn1 VSS cparasitic C=0.75f
XCw_gn1 gn1 VSS cparasitic C=3f
Xd1 VDDV VSS gp1 gn1 X shaper_drivers wp=10.2u ngp=3 wn=4.32u ngn=2
Xwp2 VDDV VSS tp1 tp2 pn fp2 shaper_window wn=8.05u ngn=2 wpa=2u wpb=8u wf=11.55u ngf=3
Xpp2 VDDV VSS fp2 gp2 hp2 shaper_predrv_p wni=2.8u ngni=1 wpi=7.2u ngpi=2 wn=5.45u ngn=2 wp=7u ngp=2 rw=1u rl=1.5u
XCw_fp2 fp2 VSS cparasitic C=0.75f
XCw_gp2 gp2 VSS cparasitic C=3f
Xwn2 VDDV VSS tz1 tz2 pp fn2 shaper_window wn=8.05u ngn=2 wpa=2u wpb=8u wf=11.55u ngf=3
Xpn2 VDDV VSS fn2 gn2 hn2 shaper_predrv_n wn=4.6u ngn=2 wp=7.15u ngp=2 rw=1u rl=2.0u
XCw_fn2 fn2 VSS cparasitic C=0.75f
XCw_gn2 gn2 VSS cparasitic C=3f
Xd2 VDDV VSS gp2 gn2 X shaper_drivers wp=27u ngp=7 wn=12.48u ngn=4
Xwp3 VDDV VSS tn2 tn3 pp fp3 shaper_window wn=11.25u ngn=3 wpa=2.5u wpb=10u wf=11.55u ngf=3
Xpp3 VDDV VSS fp3 gp3 hp3 shaper_predrv_p wni=7u ngni=2 wpi=14u ngpi=4 wn=11.7u ngn=3 wp=16u ngp=4 rw=1.5u rl=1.0u
XCw_fp3 fp3 VSS cparasitic C=0.75f
XCw_gp3 gp3 VSS cparasitic C=3f
Xwn3 VDDV VSS tn2 tn3 pn fn3 shaper_window wn=11.25u ngn=3 wpa=2.5u wpb=10u wf=11.55u ngf=3
Xpn3 VDDV VSS fn3 gn3 hn3 shaper_predrv_n wn=6.8u ngn=2 wp=7.8u ngp=2 rw=2.5u rl=1.7u
XCw_fn3 fn3 VSS cparasitic C=0.75f
XCw_gn3 gn3 VSS cparasitic C=3f
Xd3 VDDV VSS gp3 gn3 X shaper_drivers wp=43.2u ngp=11 wn=19.2u ngn=5
Xwp4 VDDV VSS tp3 tp4 pn fp4 shaper_window wn=8.05u ngn=2 wpa=2u wpb=8u wf=11.55u ngf=3
Xpp4 VDDV VSS fp4 gp4 hp4 shaper_predrv_p wni=2.55u ngni=1 wpi=7.5u ngpi=2 wn=4.15u ngn=1 wp=7u ngp=2 rw=1u rl=1.5u
XCw_fp4 fp4 VSS cparasitic C=0.75f
XCw_gp4 gp4 VSS cparasitic C=3f
Xwn4 VDDV VSS tz3 tz4 pp fn4 shaper_window wn=8.05u ngn=2 wpa=2u wpb=8u wf=11.55u ngf=3
Xpn4 VDDV VSS fn4 gn4 hn4 shaper_predrv_n wn=4.6u ngn=2 wp=6.5u ngp=2 rw=1u rl=1.8u
XCw_fn4 fn4 VSS cparasitic C=0.75f
XCw_gn4 gn4 VSS cparasitic C=3f
Xd4 VDDV VSS gp4 gn4 X shaper_drivers wp=27u ngp=7 wn=12.48u ngn=4
XCw_X X VSS cparasitic C=9f
XRXT VDDV X VSS rppd w=1u l=19u m=1 b=0
XRXB X VSS VSS rppd w=1u l=19u m=1 b=0
XRXST xst X VSS rppd w=1u l=5u m=1 b=0
XRXSB X xsb VSS rppd w=1u l=5u m=1 b=0
XMPXS xst pbonb VDDV VDDV sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMNXS xsb pbon VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCC ANT X cap_cmim w=34u l=34u m=1
XMPW0 WIN hp3 VDDV VDDV sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMNW0 WIN hp3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XCw_WIN WIN VSS cparasitic C=0.75f
.ends

* expanding   symbol:  shaper_stage.sym # of pins=4
.subckt shaper_stage VDDV VSS IN OUT  rl=1.6u wn=4u wp=8.5u
*.PININFO VDDV:B VSS:B IN:I OUT:O
XR IN r VSS rppd w=0.5u l={rl} m=1 b=0
XMP OUT r VDDV VDDV sg13_lv_pmos w={wp} l=0.13u ng=2 m=1
XMN OUT r VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XC1 r VSS cparasitic C=0.6f
.ends


* expanding   symbol:  shaper_tap.sym # of pins=6
.subckt shaper_tap VDDV VSS C TP TN TZ  wtn=6u ngtn=2 wtp=11u ngtp=3 wun=11u ngun=3 wup=20u ngup=5 wvn=4u ngvn=1 wvp=7u ngvp=2
*.PININFO VDDV:B VSS:B C:I TP:O TN:O TZ:O
XMPT TP C VDDV VDDV sg13_lv_pmos w={wtp} l=0.13u ng={ngtp} m=1
XMNT TP C VSS VSS sg13_lv_nmos w={wtn} l=0.13u ng={ngtn} m=1
XMPU TN TP VDDV VDDV sg13_lv_pmos w={wup} l=0.13u ng={ngup} m=1
XMNU TN TP VSS VSS sg13_lv_nmos w={wun} l=0.13u ng={ngun} m=1
XMPV TZ TN VDDV VDDV sg13_lv_pmos w={wvp} l=0.13u ng={ngvp} m=1
XMNV TZ TN VSS VSS sg13_lv_nmos w={wvn} l=0.13u ng={ngvn} m=1
.ends


* expanding   symbol:  shaper_window.sym # of pins=6
.subckt shaper_window VDDV VSS A B EN F  wn=7u ngn=2 wpa=2u wpb=8u wf=10u ngf=3
*.PININFO VDDV:B VSS:B A:I B:I EN:I F:O
XMNA F A i1 VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn} m=1
XMNB i1 B i2 VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn} m=1
XMNF i2 EN VSS VSS sg13_lv_nmos w={wf} l=0.13u ng={ngf} m=1
XC1 i1 VSS cparasitic C=0.15f
XC2 i2 VSS cparasitic C=0.15f
XMPA F A VDDV VDDV sg13_lv_pmos w={wpa} l=0.13u ng=1 m=1
XMPB F B VDDV VDDV sg13_lv_pmos w={wpb} l=0.13u ng=2 m=1
XMPS F EN VDDV VDDV sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPC i2 EN VDDV VDDV sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends


* expanding   symbol:  shaper_predrv_p.sym # of pins=5
.subckt shaper_predrv_p VDDV VSS F G H  wni=1.8u ngni=1 wpi=3.6u ngpi=1 wn=1.8u ngn=1 wp=5u ngp=2 rw=1u rl=2u
*.PININFO VDDV:B VSS:B F:I G:O H:O
XMPI e F VDDV VDDV sg13_lv_pmos w={wpi} l=0.13u ng={ngpi} m=1
XMNI e F VSS VSS sg13_lv_nmos w={wni} l=0.13u ng={ngni} m=1
XMP G e VDDV VDDV sg13_lv_pmos w={wp} l=0.13u ng={ngp} m=1
XMN H e VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn} m=1
XC1 e VSS cparasitic C=0.6f
XR H G VSS rppd w={rw} l={rl} m=1 b=0
XC2 H VSS cparasitic C=0.45f
.ends


* expanding   symbol:  shaper_predrv_n.sym # of pins=5
.subckt shaper_predrv_n VDDV VSS F G H  wn=1.8u ngn=1 wp=2.4u ngp=1 rw=1u rl=3u
*.PININFO VDDV:B VSS:B F:I G:O H:O
XMP H F VDDV VDDV sg13_lv_pmos w={wp} l=0.13u ng={ngp} m=1
XMN G F VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn} m=1
XR H G VSS rppd w={rw} l={rl} m=1 b=0
XC2 H VSS cparasitic C=0.45f
.ends


* expanding   symbol:  shaper_drivers.sym # of pins=5
.subckt shaper_drivers VDDV VSS GP GN X  wp=8.5u ngp=3 wn=3.6u ngn=1
*.PININFO VDDV:B VSS:B GP:I GN:I X:B
XMP X GP VDDV VDDV sg13_lv_pmos w={wp} l=0.13u ng={ngp} m=1
XMN X GN VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn} m=1
.ends

