* GENERATED from xschem/clkdiv.sch by 'make cells/clkdiv.spice' (xschem -n -s -q -x); do not edit.
.subckt clkdiv VDDV VSS CLK RSTN RATE0 RATE1 PEN PCLK PRE RATEQ0 RATEQ1
*.PININFO VDDV:B VSS:B CLK:I RSTN:I RATE0:I RATE1:I PEN:I PCLK:O PRE:O RATEQ0:O RATEQ1:O
xck ck CLK VDDV VSS sg13g2_buf_4
xrb rb RSTN VDDV VSS sg13g2_buf_2
xdp pend0 PEN VDDV VSS sg13g2_dlygate4sd1_1
xs1 s1 net1 ck VDDV rb VDDV VSS sg13g2_dfrbp_1
xs2 run PRE ck s1 rb VDDV VSS sg13g2_dfrbp_1
xpg pgo pend0 run VDDV VSS sg13g2_and2_1
xm0 dq0 RATE0 RATEQ0 pgo VDDV VSS sg13g2_mux2_1
xq0 RATEQ0 net2 ck dq0 rb VDDV VSS sg13g2_dfrbp_1
xm1 dq1 RATE1 RATEQ1 pgo VDDV VSS sg13g2_mux2_1
xq1 RATEQ1 net3 ck dq1 rb VDDV VSS sg13g2_dfrbp_1
xn0 n0 c0b pgo VDDV VSS sg13g2_and2_1
xc0 c0 c0b ck n0 rb VDDV VSS sg13g2_dfrbp_1
xt1 t1 c0 c1 VDDV VSS sg13g2_xor2_1
xn1 n1 t1 pgo VDDV VSS sg13g2_and2_1
xc1 c1 net4 ck n1 rb VDDV VSS sg13g2_dfrbp_1
xa01 c01 c0 c1 VDDV VSS sg13g2_and2_1
xt2 t2 c2 c01 VDDV VSS sg13g2_xor2_1
xn2 n2 t2 pgo VDDV VSS sg13g2_and2_1
xc2 c2 net5 ck n2 rb VDDV VSS sg13g2_dfrbp_1
xm2 m2 RATEQ1 RATEQ0 VDDV VSS sg13g2_nor2_1
xk2 k2 c2 m2 VDDV VSS sg13g2_and2_1
xk1 k1 RATEQ1 c1 VDDV VSS sg13g2_nor2b_1
xmn m0n RATEQ1 RATEQ0 VDDV VSS sg13g2_nand2_1
xk0 k0 c0 m0n VDDV VSS sg13g2_and2_1
xdue due k0 k1 k2 VDDV VSS sg13g2_nor3_1
xfi fire due pgo VDDV VSS sg13g2_and2_1
xcg gclk ck fire VDDV VSS sg13g2_lgcp_1
xpo PCLK gclk VDDV VSS sg13g2_buf_2
.ends
