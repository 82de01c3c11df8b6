* behavioural stand-in for mmd: the same four 2/3 cells as gates and flops
* delay is the clk-to-out delay of the mmd bench at the corner
.subckt mmd_behavioural vdd vss clk p0 p1 p2 p3 out delay=0.95n
.param stage={delay/4}

ain [clk p0 p1 p2 p3] [ck_d p0_d p1_d p2_d p3_d] sense
ahigh one_d high
alow zero_d low

* cell k: f <= not(f or (mo and p)), mo <= f and mi, clocked by the previous cell's f
aswallow0 [mo0_d p0_d] sw0_d gate_and
anext0 [f0_d sw0_d] nf0_d gate_nor
aflop0 nf0_d ck_d zero_d zero_d f0_d f0b_d flop
amod0 [f0_d mo1_d] nm0_d gate_and
amo0 nm0_d ck_d zero_d zero_d mo0_d mo0b_d flop

aswallow1 [mo1_d p1_d] sw1_d gate_and
anext1 [f1_d sw1_d] nf1_d gate_nor
aflop1 nf1_d f0_d zero_d zero_d f1_d f1b_d flop
amod1 [f1_d mo2_d] nm1_d gate_and
amo1 nm1_d f0_d zero_d zero_d mo1_d mo1b_d flop

aswallow2 [mo2_d p2_d] sw2_d gate_and
anext2 [f2_d sw2_d] nf2_d gate_nor
aflop2 nf2_d f1_d zero_d zero_d f2_d f2b_d flop
amod2 [f2_d mo3_d] nm2_d gate_and
amo2 nm2_d f1_d zero_d zero_d mo2_d mo2b_d flop

aswallow3 [mo3_d p3_d] sw3_d gate_and
anext3 [f3_d sw3_d] nf3_d gate_nor
aflop3 nf3_d f2_d zero_d zero_d f3_d f3b_d flop
amod3 [f3_d one_d] nm3_d gate_and
amo3 nm3_d f2_d zero_d zero_d mo3_d mo3b_d flop

* out from the third cell's mo, as in the transistor divider
aout [mo2_d] [out] drive

.model sense adc_bridge(in_low=0.9 in_high=0.9)
.model high d_pullup
.model low d_pulldown
.model gate_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model gate_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay={stage} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=150p t_fall=150p)
.ends mmd_behavioural
