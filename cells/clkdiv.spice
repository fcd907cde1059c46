* GENERATED from xschem/clkdiv.sch by 'make cells/clkdiv.spice' (xschem -n -s -q -x); do not edit.
.subckt clkdiv VDDV VSS CLK RSTN RATE0 RATE1 PEN PCLK PRE RATEQ0 RATEQ1
*.PININFO VDDV:B VSS:B CLK:I RSTN:I RATE0:I RATE1:I PEN:I PCLK:O PRE:O RATEQ0:O RATEQ1:O
xck ck CLK VDDV VSS sg13g2_buf_4
xrb rb RSTN VDDV VSS sg13g2_buf_2
xdp pend0 PEN VDDV VSS sg13g2_dlygate4sd1_1
xd0 rd0 RATE0 VDDV VSS sg13g2_dlygate4sd1_1
xd1 rd1 RATE1 VDDV VSS sg13g2_dlygate4sd1_1
xs1 s1 net1 ck VDDV rb VDDV VSS sg13g2_dfrbp_1
xs2 run runb ck s1 rb VDDV VSS sg13g2_dfrbp_1
xpg pend pend0 s1 VDDV VSS sg13g2_and2_1
xpe pe peb ck pend rb VDDV VSS sg13g2_dfrbp_1
xpd pd net2 ck pe rb VDDV VSS sg13g2_dfrbp_1
xr0 rr0 net3 ck rd0 rb VDDV VSS sg13g2_dfrbp_1
xr1 rr1 net4 ck rd1 rb VDDV VSS sg13g2_dfrbp_1
xld ldq peb gap VDDV VSS sg13g2_or2_1
xm0 dq0 rq0 rd0 ldq VDDV VSS sg13g2_mux2_1
xq0 rq0 net5 ck dq0 rb VDDV VSS sg13g2_dfrbp_1
xm1 dq1 rq1 rd1 ldq VDDV VSS sg13g2_mux2_1
xq1 rq1 net6 ck dq1 rb VDDV VSS sg13g2_dfrbp_1
xo0 RATEQ0 rq0 VDDV VSS sg13g2_buf_2
xo1 RATEQ1 rq1 VDDV VSS sg13g2_buf_2
xn0 n0 c0 fire VDDV VSS sg13g2_nor2_1
xc0 c0 net7 ck n0 rb VDDV VSS sg13g2_dfrbp_1
xt1 t1 c0 c1 VDDV VSS sg13g2_xnor2_1
xn1 n1 t1 fire VDDV VSS sg13g2_nor2_1
xc1 c1 net8 ck n1 rb VDDV VSS sg13g2_dfrbp_1
xa01 c01 c0 c1 VDDV VSS sg13g2_and2_1
xt2 t2 c2 c01 VDDV VSS sg13g2_xnor2_1
xn2 n2 t2 fire VDDV VSS sg13g2_nor2_1
xc2 c2 net9 ck n2 rb VDDV VSS sg13g2_dfrbp_1
xa012 c012 c0 c1 c2 VDDV VSS sg13g2_and3_1
xdue due c012 c01 c0 VDDV rq0 rq1 VDDV VSS sg13g2_mux4_1
xx0 x0 rr0 rq0 VDDV VSS sg13g2_xor2_1
xx1 x1 rr1 rq1 VDDV VSS sg13g2_xor2_1
xsame same x0 x1 VDDV VSS sg13g2_nor2_1
xchg chg same VDDV VSS sg13g2_inv_1
xdn duen due same VDDV VSS sg13g2_nand2_1
xgo go pd gb duen VDDV VSS sg13g2_nand3_1
xfire fire pe go VDDV VSS sg13g2_and2_1
xy1 y1n pe pd gb VDDV VSS sg13g2_nand3_1
xy2 y2n due chg VDDV VSS sg13g2_nand2_1
xgap gap y1n y2n VDDV VSS sg13g2_nor2_1
xg net10 gb ck gap rb VDDV VSS sg13g2_dfrbp_1
xcg gclk ck fire VDDV VSS sg13g2_lgcp_1
xpo PCLK gclk VDDV VSS sg13g2_buf_2
xpr PRE runb VDDV VSS sg13g2_buf_2
.ends
