* GENERATED from xschem/clkdiv.sch by 'make cells/clkdiv.spice' (xschem -n -s -q -x); do not edit.
.subckt clkdiv VDDV VSS CLK RSTN RATE0 RATE1 PEN PCLK PRE
*.PININFO VDDV:B VSS:B CLK:I RSTN:I RATE0:I RATE1:I PEN:I PCLK:O PRE:O
xck ck CLK VDDV VSS sg13g2_buf_4
xrb rb RSTN VDDV VSS sg13g2_buf_2
xs1 s1 s1b ck VDDV rb VDDV VSS sg13g2_dfrbp_1
xs2 run runb ck s1 rb VDDV VSS sg13g2_dfrbp_1
xc0 c0 c0b ck n0 rb VDDV VSS sg13g2_dfrbp_1
xc1 c1 c1b ck n1 rb VDDV VSS sg13g2_dfrbp_1
xc2 c2 c2b ck n2 rb VDDV VSS sg13g2_dfrbp_1
xn0 n0 c0 run VDDV VSS sg13g2_xor2_1
xa1 a1 c0 run VDDV VSS sg13g2_and2_1
xn1 n1 c1 a1 VDDV VSS sg13g2_xor2_1
xa2 a2 c0 c1 run VDDV VSS sg13g2_and3_1
xn2 n2 c2 a2 VDDV VSS sg13g2_xor2_1
xw7 w7b c0 c1 c2 VDDV VSS sg13g2_nand3_1
xld ld w7b run VDDV VSS sg13g2_nand2_1
xm0 d0 r0 RATE0 ld VDDV VSS sg13g2_mux2_1
xm1 d1 r1 RATE1 ld VDDV VSS sg13g2_mux2_1
xmp dp pe PEN ld VDDV VSS sg13g2_mux2_1
xr0 r0 r0b ck d0 rb VDDV VSS sg13g2_dfrbp_1
xr1 r1 r1b ck d1 rb VDDV VSS sg13g2_dfrbp_1
xpe pe peb ck dp rb VDDV VSS sg13g2_dfrbp_1
xk0 m0 r0 r1 VDDV VSS sg13g2_nand2_1
xk2 m2 r0 r1 VDDV VSS sg13g2_nor2_1
xz1 z01 c0 m0 c1 r1b VDDV VSS sg13g2_a22oi_1
xz2 z2 c2 m2 VDDV VSS sg13g2_nand2_1
xf1 f1b z01 z2 run VDDV VSS sg13g2_nand3_1
xf2 fire f1b peb VDDV VSS sg13g2_nor2_1
xcg gclk ck fire VDDV VSS sg13g2_lgcp_1
xpo PCLK gclk VDDV VSS sg13g2_buf_2
xpr PRE runb VDDV VSS sg13g2_buf_2
.ends
