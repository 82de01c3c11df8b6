* behavioural stand-in for lobuf: divide by two on rising clk edges
.subckt lobuf_behavioural vdd vss clk lo lo_dig
aclk [clk] [clk_d] sense
adiv clk_d half_d div2
adrive [half_d half_d] [lo lo_dig] drive
.model sense adc_bridge(in_low=0.9 in_high=0.9)
.model div2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=300p fall_delay=300p)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=300p t_fall=300p)
.ends lobuf_behavioural
