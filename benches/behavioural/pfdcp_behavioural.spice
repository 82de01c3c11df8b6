* behavioural stand-in for pfdcp: retiming flop, tristate pfd, pump and cancellation dac
.subckt pfdcp_behavioural vdd vss en ref div clk i0 i1 i2 i3 i4 i5 q0 q1 q2 q3 q4 q5 ib out fb

* client loads on the bias output
xibcp ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xibdac ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1

ain [ref div clk en] [ref_d div_d clk_d en_d] sense
aone one_d high
azero zero_d low
aretime div_d clk_d zero_d zero_d fb_d fbb_d retime

* pfd with 1 ns reset delay
aup one_d ref_d zero_d reset_d up_d upb_d flop
adn one_d fb_d zero_d reset_d dn_d dnb_d flop
aboth [up_d dn_d] reset_d resetgate

* window of two vco periods from each retimed edge
awin one_d fb_d zero_d w2_d win_d winb_d flop
aw1 win_d clk_d zero_d zero_d w1_d w1b_d flop
aw2 w1_d clk_d zero_d zero_d w2_d w2b_d flop

aout [up_d dn_d win_d fb_d] [up dn win fb] drive

* pump and dac currents, code from i5..i0 and q5..q0
.param unit=200n
bcode code 0 v = u(v(i0)-0.9) + 2*u(v(i1)-0.9) + 4*u(v(i2)-0.9) + 8*u(v(i3)-0.9)
+ + 16*u(v(i4)-0.9) + 32*u(v(i5)-0.9)
bq qval 0 v = u(v(q0)-0.9) + 2*u(v(q1)-0.9) + 4*u(v(q2)-0.9) + 8*u(v(q3)-0.9)
+ + 16*u(v(q4)-0.9) - 32*u(v(q5)-0.9)
bpump 0 out i = {unit}*v(code)*(v(up) - v(dn))/1.8*u(v(en)-0.9)
bdac out 0 i = {unit}*v(code)/32*v(qval)*v(win)/1.8*u(v(en)-0.9)

.model sense adc_bridge(in_low=0.9 in_high=0.9)
.model high d_pullup
.model low d_pulldown
.model retime d_dff(clk_delay=150p set_delay=100p reset_delay=100p rise_delay=50p fall_delay=50p)
.model flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=50p fall_delay=50p)
.model resetgate d_and(rise_delay=1n fall_delay=100p)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=100p t_fall=100p)
.ends pfdcp_behavioural
