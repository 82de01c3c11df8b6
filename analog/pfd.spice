* pfd: retiming flop, tristate detector with reset delay, and the qdac window

* the detector is a subcircuit of its own, so that the settling run can keep it on transistors
.subckt pfd_detector vdd vss ref fbb fbd up upb dn dnb

* reference buffer
xrf1_p refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xrf1_n refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xrf2_p refd refb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xrf2_n refd refb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
cw_refd refd vss 2f $ wire estimate

* phase detector flops
xu_pu xum1 refd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ loads the constant 1 while the clock is low
xu_g1_pa xum2 xum1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset clears the master
xu_g1_pb xum2 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset clears the master
xu_g1_na xum2 xum1 xumx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset clears the master
xu_g1_nb xumx rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset clears the master
xu_i2_p xum3 xum2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper, minimum
xu_i2_n xum3 xum2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xu_t2_n xum1 refd xum3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
xu_t2_p xum1 refb xum3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
xu_t3_n xus1 refd xum2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xu_t3_p xus1 refb xum2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xu_g3_pa xusx xus1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ reset clears the slave, series stack
xu_g3_pb uq rst xusx vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ reset clears the slave, series stack
xu_g3_na uq xus1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset clears the slave, minimum
xu_g3_nb uq rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset clears the slave, minimum
xu_i4_p xus3 uq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper, minimum
xu_i4_n xus3 uq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xu_t4_n xus1 refb xus3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
xu_t4_p xus1 refd xus3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
cw_xum1 xum1 vss 1f $ wire estimate
cw_xum2 xum2 vss 1f $ wire estimate
cw_xus1 xus1 vss 1f $ wire estimate
cw_xuq uq vss 1f $ wire estimate
xd_pu xdm1 fbd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ loads the constant 1 while the clock is low
xd_g1_pa xdm2 xdm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset clears the master
xd_g1_pb xdm2 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset clears the master
xd_g1_na xdm2 xdm1 xdmx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset clears the master
xd_g1_nb xdmx rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset clears the master
xd_i2_p xdm3 xdm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper, minimum
xd_i2_n xdm3 xdm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xd_t2_n xdm1 fbd xdm3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
xd_t2_p xdm1 fbb xdm3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
xd_t3_n xds1 fbd xdm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xd_t3_p xds1 fbb xdm2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xd_g3_pa xdsx xds1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ reset clears the slave, series stack
xd_g3_pb dq rst xdsx vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ reset clears the slave, series stack
xd_g3_na dq xds1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset clears the slave, minimum
xd_g3_nb dq rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset clears the slave, minimum
xd_i4_p xds3 dq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper, minimum
xd_i4_n xds3 dq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xd_t4_n xds1 fbb xds3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
xd_t4_p xds1 fbd xds3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
cw_xdm1 xdm1 vss 1f $ wire estimate
cw_xdm2 xdm2 vss 1f $ wire estimate
cw_xds1 xds1 vss 1f $ wire estimate
cw_xdq dq vss 1f $ wire estimate

* pump drive
xup1_p upb uq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives the pump's steering switches
xup1_n upb uq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the pump's steering switches
xup2_p up upb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives the pump's steering switches
xup2_n up upb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the pump's steering switches
xdn1_p dnb dq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives the pump's steering switches
xdn1_n dnb dq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the pump's steering switches
xdn2_p dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives the pump's steering switches
xdn2_n dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the pump's steering switches

* reset with about 2.5 ns of delay, so both pump halves settle before the pulse ends
xr0_pa r0 up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xr0_pb r0 dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xr0_na r0 up r0x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xr0_nb r0x dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xr1_p r1 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ long channel for delay
xr1_n r1 r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long channel for delay
xr2_p r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ long channel for delay
xr2_n r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long channel for delay
xr3_p rst r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives the reset gates of both flops
xr3_n rst r2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the reset gates of both flops
xr4_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives the reset gates of both flops
xr4_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the reset gates of both flops
cr1 r1 vss 3f $ wire estimate
cr2 r2 vss 3f $ wire estimate
.ends pfd_detector

.subckt pfd vdd vss ref div clk up upb dn dnb win fb

* clock phases
* master and slave get phases of their own from the sharpened edge x; the master is shut
* before the slave opens and the slave before the master opens, each by the delay of the
* long-channel pair, so no level passes both latches whatever the slope of the vco edge
xx_p x clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ one small gate on clk, light load restores a slow edge
xx_n x clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, p twice n
xxa_p xa x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ long channel: the delay pair sets the dead time
xxa_n xa x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as above
xxd_p xd xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ long channel, as above
xxd_n xd xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as above
xmp_pa mp x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ nand: parallel pull-up closes the master at once
xmp_pb mp xd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ as above
xmp_na mp x mpx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series pull-down opens it only after xd
xmp_nb mpx xd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as above
xmn_p mn mp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ master n side
xmn_n mn mp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ half the p width
xsn_pa snx x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ nor: series pull-up opens the slave only after xd
xsn_pb sn xd snx vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ as above
xsn_na sn x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ parallel pull-down closes the slave at once
xsn_nb sn xd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as above
xsp_p sp sn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ slave p side
xsp_n sp sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ half the p width
cw_x x vss 1f $ wire estimate
cw_mp mp vss 4f $ wire estimate
cw_mn mn vss 4f $ wire estimate
cw_sn sn vss 4f $ wire estimate
cw_sp sp vss 4f $ wire estimate

* divider buffer
xdv_p divb div vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic, keeps the flop's kickback off div
xdv_n divb div vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
cw_divb divb vss 2f $ wire estimate

* retiming flop, fa is div sampled on the rising clk edge
xa_mp1 am1 divb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum clocked inverter
xa_mp2 am mp am1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ master open while clk is low
xa_mn2 am mn am2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xa_mn1 am2 divb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xa_kp ak am vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper, minimum
xa_kn ak am vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xa_hp1 ah1 ak vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xa_hp2 am mn ah1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper clock
xa_hn2 am mp ah2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper clock
xa_hn1 ah2 ak vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xa_sp1 as1 am vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum clocked inverter
xa_sp2 aq sp as1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ slave open while clk is high
xa_sn2 aq sn as2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xa_sn1 as2 am vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xa_qp fa aq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ eight gates: two flops, the feedback chain, a keeper
xa_qn fa aq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xa_jp1 aj1 fa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xa_jp2 aq sn aj1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper clock
xa_jn2 aq sp aj2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper clock
xa_jn1 aj2 fa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
cw_am am vss 1f $ wire estimate
cw_aq aq vss 1f $ wire estimate
cw_fa fa vss 2f $ wire estimate

* feedback clock and output
xfb1_p fbb fa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xfb1_n fbb fa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xfb2_p fbd fbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xfb2_n fbd fbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xfb3_p fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives the logic's clock pin and its wire
xfb3_n fb fbb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the logic's clock pin and its wire
cw_fbb fbb vss 2f $ wire estimate

* window: fa delayed by one and two clk periods (bq, cq), then win = fa and not cq registered,
* high for two periods from the first clk edge after the retimed edge; div stays high for
* at least four periods, so fa covers both
xb_mp1 bm1 fa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum clocked inverter
xb_mp2 bm mp bm1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ master open while clk is low
xb_mn2 bm mn bm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xb_mn1 bm2 fa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xb_kp bk bm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper, minimum
xb_kn bk bm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xb_hp1 bh1 bk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xb_hp2 bm mn bh1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper clock
xb_hn2 bm mp bh2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper clock
xb_hn1 bh2 bk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xb_sp1 bs1 bm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum clocked inverter
xb_sp2 bq sp bs1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ slave open while clk is high
xb_sn2 bq sn bs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xb_sn1 bs2 bm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xb_qp bqb bq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper, minimum
xb_qn bqb bq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xb_jp1 bj1 bqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xb_jp2 bq sn bj1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper clock
xb_jn2 bq sp bj2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper clock
xb_jn1 bj2 bqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
cw_bm bm vss 1f $ wire estimate
cw_bq bq vss 1f $ wire estimate
xc_mp1 cm1 bq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum clocked inverter
xc_mp2 cm mp cm1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ master open while clk is low
xc_mn2 cm mn cm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xc_mn1 cm2 bq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xc_kp ck1 cm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper, minimum
xc_kn ck1 cm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xc_hp1 ch1 ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xc_hp2 cm mn ch1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper clock
xc_hn2 cm mp ch2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper clock
xc_hn1 ch2 ck1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xc_sp1 cs1 cm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum clocked inverter
xc_sp2 cq sp cs1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ slave open while clk is high
xc_sn2 cq sn cs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xc_sn1 cs2 cm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xc_qp cqb cq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper and the window gate
xc_qn cqb cq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xc_jp1 cj1 cqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xc_jp2 cq sn cj1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper clock
xc_jn2 cq sp cj2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper clock
xc_jn1 cj2 cqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
cw_cm cm vss 1f $ wire estimate
cw_cq cq vss 1f $ wire estimate
xw_mpa wm1 fa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ clocked nand, minimum
xw_mpb wm1 cqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ clocked nand, minimum
xw_mpc wm mp wm1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ master open while clk is low
xw_mnc wm mn wm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xw_mna wm2 fa wm3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xw_mnb wm3 cqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xw_kp wk wm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper, minimum
xw_kn wk wm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xw_hp1 wh1 wk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xw_hp2 wm mn wh1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper clock
xw_hn2 wm mp wh2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper clock
xw_hn1 wh2 wk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xw_sp1 ws1 wm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum clocked inverter
xw_sp2 wq sp ws1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ slave open while clk is high
xw_sn2 wq sn ws2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xw_sn1 ws2 wm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xw_qp wqb wq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper and the output stage
xw_qn wqb wq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xw_jp1 wj1 wqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xw_jp2 wq sn wj1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper clock
xw_jn2 wq sp wj2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper clock
xw_jn1 wj2 wqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
cw_wm wm vss 1f $ wire estimate
cw_wq wq vss 1f $ wire estimate
xwo_p win wqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives eleven cell gates in the qdac
xwo_n win wqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives eleven cell gates in the qdac

* detector
xdet vdd vss ref fbb fbd up upb dn dnb pfd_detector
.ends pfd
