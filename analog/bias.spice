* bias: beta multiplier with start-up and sunk reference currents

.subckt bias vdd vss en ib_cp ib_vco ib_tune

* enable inverter
xmi1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum logic
xmi2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum logic

* core
xmp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=3 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ low vt and long, for headroom and low lambda
xmp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=3 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ equal to xmp1
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit, 1 uA
xmn2 vp vn rs vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ k = 4
xr1 rs vss vss sky130_fd_pr__res_high_po_0p35 l=89 $ sets 1.0 uA a unit
cvn vn vss 2f $ wire estimate
cvp vp vss 2f $ wire estimate
crs rs vss 2f $ wire estimate

* start-up
xms1 vp st vn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ kicks both rails of the core
xms2 st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long, so the pull-up is weak
xms3 st vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ outruns xms2 once vn is up
cst st vss 1f $ wire estimate

* disable
xmd1 vn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch
xmd2 vp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch
xmd3 st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch

* outputs
xmo1 ib_cp vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 units, 2.0 uA
xmo2 ib_tune vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 unit, 1.0 uA
xmo3 ib_vco vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 4 units, 4.0 uA

.ends bias
