* behavioural stand-in for the vco, fitted to the vco bench at one corner
* f_mid is the frequency at 0.85 V on the chosen band, kvco the gain there
.subckt vco_behavioural vdd vss en vtune ib c0 c1 b0 b1 b2 b3 b4 out f_mid=54.24e6 kvco=11e6
.param f_zero={f_mid - 0.85*kvco}
.param f_top={f_mid + 0.95*kvco}

* client load on the bias output
xib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1

aen [en] [en_d] sense
aosc vtune clk_d osc
agate [clk_d en_d] out_d gate
adrive [out_d] [out] drive
.model sense adc_bridge(in_low=0.9 in_high=0.9)
.model osc d_osc(cntl_array=[0 1.8] freq_array=[{f_zero} {f_top}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model gate d_and(rise_delay=1e-12 fall_delay=1e-12)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=150p t_fall=150p)
.ends vco_behavioural
