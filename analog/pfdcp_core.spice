* pfdcp_core: the drawn pfdcp less its retiming flop, for runs that stand in for the retimer
.subckt pfdcp_core vdd vss en ref fbb fbd win i0 i1 i2 i3 i4 i5 q0 q1 q2 q3 q4 q5 ib out

xpfd_xdet vdd vss ref fbb fbd up upb dn dnb pfd_detector
xcp vdd vss en up upb dn dnb i0 i1 i2 i3 i4 i5 ib out cp
xqdac vdd vss en win q0 q1 q2 q3 q4 q5 i0 i1 i2 i3 i4 i5 ib out qdac
.ends pfdcp_core
