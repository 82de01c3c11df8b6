* pfdcp: detector, pump and cancellation dac, drawn as one cell
.subckt pfdcp vdd vss en ref div clk i0 i1 i2 i3 i4 i5 q0 q1 q2 q3 q4 q5 ib out fb

xpfd vdd vss ref div clk up upb dn dnb win fb pfd
xcp vdd vss en up upb dn dnb i0 i1 i2 i3 i4 i5 ib out cp
xqdac vdd vss en win q0 q1 q2 q3 q4 q5 i0 i1 i2 i3 i4 i5 ib out qdac

* wire estimates
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_win win vss 5f
cw_ib ib vss 3f
cw_out out vss 3f
.ends pfdcp
