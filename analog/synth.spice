* needlo analog core
.subckt synth vdd vss en ref c0 c1 b0 b1 b2 b3 b4 i0 i1 i2 i3 i4 i5 q0 q1 q2 q3 q4 q5
+ p0 p1 p2 p3 frc_lo frc_mid frc_hi pchg lo lo_dig fb

xbias vdd vss en ib_cp ib_vco ib_tune bias
xvco vdd vss en vtune ib_vco c0 c1 b0 b1 b2 b3 b4 clk vco
xlobuf vdd vss clk lo lo_dig lobuf
xmmd vdd vss clk p0 p1 p2 p3 div mmd
xpfdcp vdd vss en ref div clk i0 i1 i2 i3 i4 i5 q0 q1 q2 q3 q4 q5 ib_cp pump fb pfdcp
xlf vss pump fout lf
xtune vdd vss ib_tune frc_lo frc_mid frc_hi pchg pump fout vtune tunectl

* wire estimates between blocks
cw_clk clk vss 15f
cw_div div vss 5f
cw_pump pump vss 4f
cw_fout fout vss 3f
cw_vtune vtune vss 3f
cw_ib_cp ib_cp vss 3f
cw_ib_vco ib_vco vss 3f
cw_ib_tune ib_tune vss 3f
.ends synth
