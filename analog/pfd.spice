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

* reset with about 1 ns of delay, so both pump halves turn fully on
xr0_pa r0 up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xr0_pb r0 dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xr0_na r0 up r0x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xr0_nb r0x dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xr1_p r1 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ long channel for delay
xr1_n r1 r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long channel for delay
xr2_p r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ long channel for delay
xr2_n r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long channel for delay
xr3_p rst r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives the reset gates of both flops
xr3_n rst r2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the reset gates of both flops
xr4_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives the reset gates of both flops
xr4_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the reset gates of both flops
cr1 r1 vss 3f $ wire estimate
cr2 r2 vss 3f $ wire estimate
.ends pfd_detector

.subckt pfd vdd vss ref div clk up upb dn dnb win fb

* clock phases
xck1_p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives the eight clock-low gates of four flops
xck1_n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the eight clock-low gates of four flops
xck2_p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives the eight clock-high gates of four flops
xck2_n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the eight clock-high gates of four flops
cw_ckb ckb vss 4f $ wire estimate, clock spine
cw_ck ck vss 4f $ wire estimate, clock spine

* divider buffer
xdv1_p divb div vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xdv1_n divb div vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xdv2_p divd divb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xdv2_n divd divb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
cw_divd divd vss 2f $ wire estimate

* retiming flop
xa_t1_n xam1 ckb divd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xa_t1_p xam1 ck divd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xa_i1_p xam2 xam1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xa_i1_n xam2 xam1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xa_i2_p xam3 xam2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper, minimum
xa_i2_n xam3 xam2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xa_t2_n xam1 ck xam3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
xa_t2_p xam1 ckb xam3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
xa_t3_n xas1 ck xam2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xa_t3_p xas1 ckb xam2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xa_i3_p fa xas1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xa_i3_n fa xas1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xa_i4_p fab fa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper and complement output
xa_i4_n fab fa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper and complement output
xa_t4_n xas1 ckb fab vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
xa_t4_p xas1 ck fab vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
cw_xam1 xam1 vss 1f $ wire estimate
cw_xam2 xam2 vss 1f $ wire estimate
cw_xas1 xas1 vss 1f $ wire estimate
cw_xaq fa vss 1f $ wire estimate

* feedback clock and output
xfb1_p fbb fa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xfb1_n fbb fa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xfb2_p fbd fbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xfb2_n fbd fbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xfb3_p fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives the logic's clock pin and its wire
xfb3_n fb fbb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the logic's clock pin and its wire
cw_fbb fbb vss 2f $ wire estimate

* window: two periods from the first clk edge after fb rises
xb_t1_n xbm1 ckb fa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xb_t1_p xbm1 ck fa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xb_i1_p xbm2 xbm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xb_i1_n xbm2 xbm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xb_i2_p xbm3 xbm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper, minimum
xb_i2_n xbm3 xbm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xb_t2_n xbm1 ck xbm3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
xb_t2_p xbm1 ckb xbm3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
xb_t3_n xbs1 ck xbm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xb_t3_p xbs1 ckb xbm2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xb_i3_p fbq xbs1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xb_i3_n fbq xbs1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xb_i4_p fbqb fbq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper and complement output
xb_i4_n fbqb fbq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper and complement output
xb_t4_n xbs1 ckb fbqb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
xb_t4_p xbs1 ck fbqb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
cw_xbm1 xbm1 vss 1f $ wire estimate
cw_xbm2 xbm2 vss 1f $ wire estimate
cw_xbs1 xbs1 vss 1f $ wire estimate
cw_xbq fbq vss 1f $ wire estimate
xc_t1_n xcm1 ckb fbq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xc_t1_p xcm1 ck fbq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xc_i1_p xcm2 xcm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xc_i1_n xcm2 xcm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xc_i2_p xcm3 xcm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper, minimum
xc_i2_n xcm3 xcm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xc_t2_n xcm1 ck xcm3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
xc_t2_p xcm1 ckb xcm3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
xc_t3_n xcs1 ck xcm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xc_t3_p xcs1 ckb xcm2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xc_i3_p fcq xcs1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xc_i3_n fcq xcs1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xc_i4_p fcqb fcq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper and complement output
xc_i4_n fcqb fcq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper and complement output
xc_t4_n xcs1 ckb fcqb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
xc_t4_p xcs1 ck fcqb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
cw_xcm1 xcm1 vss 1f $ wire estimate
cw_xcm2 xcm2 vss 1f $ wire estimate
cw_xcs1 xcs1 vss 1f $ wire estimate
cw_xcq fcq vss 1f $ wire estimate
xw1_pa w1 fa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xw1_pb w1 fbqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xw1_na w1 fa w1x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xw1_nb w1x fbqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xw2_pa w2 fbq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xw2_pb w2 fcqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xw2_na w2 fbq w2x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xw2_nb w2x fcqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xw3_pa wd w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xw3_pb wd w2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xw3_na wd w1 w3x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xw3_nb w3x w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xw_t1_n xwm1 ckb wd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xw_t1_p xwm1 ck wd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xw_i1_p xwm2 xwm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xw_i1_n xwm2 xwm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xw_i2_p xwm3 xwm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper, minimum
xw_i2_n xwm3 xwm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, minimum
xw_t2_n xwm1 ck xwm3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
xw_t2_p xwm1 ckb xwm3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
xw_t3_n xws1 ck xwm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xw_t3_p xws1 ckb xwm2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xw_i3_p wq xws1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xw_i3_n wq xws1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xw_i4_p wqb wq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper and complement output
xw_i4_n wqb wq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper and complement output
xw_t4_n xws1 ckb wqb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
xw_t4_p xws1 ck wqb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper switch, minimum
cw_xwm1 xwm1 vss 1f $ wire estimate
cw_xwm2 xwm2 vss 1f $ wire estimate
cw_xws1 xws1 vss 1f $ wire estimate
cw_xwq wq vss 1f $ wire estimate
xwo_p win wqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives eleven cell gates in the qdac
xwo_n win wqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives eleven cell gates in the qdac

* detector
xdet vdd vss ref fbb fbd up upb dn dnb pfd_detector
.ends pfd
