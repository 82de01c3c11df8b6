* vco: current-starved five-stage ring with coarse range, tune transconductor and capacitor bank

.subckt vco vdd vss en vtune ib c0 c1 b0 b1 b2 b3 b4 out

* bias current, filtered
xmib ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 m=7 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ seven units of the coarse mirrors, long for a low gm
xrfix ib ibf vss sky130_fd_pr__res_high_po_0p35 l=8000 $ 7.4 Mohm, the bias flicker would otherwise set most of the jitter
xcfix vdd ibf sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF to vdd, with the mirror gates a pole near 1.3 kHz
xsfix ib fast ibf vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ shorts xrfix after en rises, so the filter settles within the logic's bias wait
cib ib vss 5f $ wire estimate
cibf ibf vss 10f $ wire estimate

* filter bypass window
xrdly en dly vss sky130_fd_pr__res_high_po_0p35 l=6000 $ 5.6 Mohm
xcdly dly vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF, a window of about 8 us
xpdi dlyb dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, limits the crowbar current on the slow edge
xndi dlyb dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, limits the crowbar current on the slow edge
xpfa fast en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ nand
xpfb fast dlyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ nand
xnfa fast en fmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ nand
xnfb fmid dlyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ nand
cdly dly vss 2f $ wire estimate
cdlyb dlyb vss 2f $ wire estimate
cfast fast vss 5f $ wire estimate

* tune current
xmtd itd itd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ own diode keeps vtune out of the filter, small units keep the node fast
xmtune itd vtune tsrc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ low vt keeps headroom at 0.7 V
xrtune tsrc vss vss sky130_fd_pr__res_high_po_0p35 l=560 $ degeneration sets the gain
ctsrc tsrc vss 2f $ wire estimate
citd itd vss 2f $ wire estimate

* coarse range, x1.5 for c0
xmca nref ibf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 m=16 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 16/7 of ib, long for flicker
xmcb xc0 ibf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 m=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ half of xmca
xmta nref itd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=26 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 26/16 of the tune current, sets the gain
xmtb xc0 itd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=13 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half of xmta
xsc0 xc0 c0 nref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ switch, wide because nref sits high under the long diode
xmnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 m=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ diode, long for flicker
cnref nref vss 5f $ wire estimate

* coarse range, x2.25 for c1
xmcc pstarve nref vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 m=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ equal to the diode
xmcd xc1 nref vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 m=5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ adds 1.25 of the diode
xsc1 pstarve c1 xc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch
xmps pstarve pstarve vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ starve reference, twice the ring's length for flicker; the ring stays short so the lines settle in a cycle
xmpn nstarve pstarve vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy for the nmos side
xmns nstarve nstarve vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ starve reference, three times the ring's length for flicker
cps pstarve vss 5f $ wire estimate
cns nstarve vss 5f $ wire estimate

* stage 0, gated by en
xps0 ph0 pstarve vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ five times the reference
xpi0 n0 n4 ph0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ low vt for headroom above the starve source
xpen n0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds n0 high while off
xni0 n0 n4 nmid0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice minimum length for flicker
xnen nmid0 en nl0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ wide so the stack adds little delay
xns0 nl0 nstarve vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ five times the reference
xcf0 n0 vss sky130_fd_pr__cap_mim_m3_1 w=6.05 l=6.05 $ fixed load sets the bank ratio
xcb00 n0 bb00 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 1 unit
xsb00 bb00 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, on while the bit is low
xcb10 n0 bb10 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ 2 units
xsb10 bb10 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, on while the bit is low
xcb20 n0 bb20 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ 4 units
xsb20 bb20 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ switch, on while the bit is low
xcb30 n0 bb30 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=4.45 $ 8 units
xsb30 bb30 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ switch, on while the bit is low
xcb40 n0 bb40 sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45 $ 16 units
xsb40 bb40 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3 $ switch, on while the bit is low
cn0 n0 vss 3f $ wire estimate

* stage 1
xps1 ph1 pstarve vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ five times the reference
xpi1 n1 n0 ph1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ low vt for headroom above the starve source
xni1 n1 n0 nl1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice minimum length for flicker
xns1 nl1 nstarve vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ five times the reference
xcf1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=6.05 l=6.05 $ fixed load sets the bank ratio
xcb01 n1 bb01 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 1 unit
xsb01 bb01 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, on while the bit is low
xcb11 n1 bb11 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ 2 units
xsb11 bb11 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, on while the bit is low
xcb21 n1 bb21 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ 4 units
xsb21 bb21 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ switch, on while the bit is low
xcb31 n1 bb31 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=4.45 $ 8 units
xsb31 bb31 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ switch, on while the bit is low
xcb41 n1 bb41 sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45 $ 16 units
xsb41 bb41 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3 $ switch, on while the bit is low
cn1 n1 vss 3f $ wire estimate

* stage 2
xps2 ph2 pstarve vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ five times the reference
xpi2 n2 n1 ph2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ low vt for headroom above the starve source
xni2 n2 n1 nl2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice minimum length for flicker
xns2 nl2 nstarve vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ five times the reference
xcf2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=6.05 l=6.05 $ fixed load sets the bank ratio
xcb02 n2 bb02 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 1 unit
xsb02 bb02 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, on while the bit is low
xcb12 n2 bb12 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ 2 units
xsb12 bb12 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, on while the bit is low
xcb22 n2 bb22 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ 4 units
xsb22 bb22 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ switch, on while the bit is low
xcb32 n2 bb32 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=4.45 $ 8 units
xsb32 bb32 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ switch, on while the bit is low
xcb42 n2 bb42 sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45 $ 16 units
xsb42 bb42 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3 $ switch, on while the bit is low
cn2 n2 vss 3f $ wire estimate

* stage 3
xps3 ph3 pstarve vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ five times the reference
xpi3 n3 n2 ph3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ low vt for headroom above the starve source
xni3 n3 n2 nl3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice minimum length for flicker
xns3 nl3 nstarve vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ five times the reference
xcf3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=6.05 l=6.05 $ fixed load sets the bank ratio
xcb03 n3 bb03 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 1 unit
xsb03 bb03 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, on while the bit is low
xcb13 n3 bb13 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ 2 units
xsb13 bb13 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, on while the bit is low
xcb23 n3 bb23 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ 4 units
xsb23 bb23 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ switch, on while the bit is low
xcb33 n3 bb33 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=4.45 $ 8 units
xsb33 bb33 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ switch, on while the bit is low
xcb43 n3 bb43 sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45 $ 16 units
xsb43 bb43 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3 $ switch, on while the bit is low
cn3 n3 vss 3f $ wire estimate

* stage 4
xps4 ph4 pstarve vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ five times the reference
xpi4 n4 n3 ph4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ low vt for headroom above the starve source
xni4 n4 n3 nl4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice minimum length for flicker
xns4 nl4 nstarve vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ five times the reference
xcf4 n4 vss sky130_fd_pr__cap_mim_m3_1 w=6.05 l=6.05 $ fixed load sets the bank ratio
xcb04 n4 bb04 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 1 unit
xsb04 bb04 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, on while the bit is low
xcb14 n4 bb14 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15 $ 2 units
xsb14 bb14 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, on while the bit is low
xcb24 n4 bb24 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ 4 units
xsb24 bb24 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ switch, on while the bit is low
xcb34 n4 bb34 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=4.45 $ 8 units
xsb34 bb34 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ switch, on while the bit is low
xcb44 n4 bb44 sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45 $ 16 units
xsb44 bb44 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3 $ switch, on while the bit is low
cn4 n4 vss 3f $ wire estimate

* level restorer
xpra ra n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sharpens the slow ring edge
xnra ra n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ sharpens the slow ring edge
xprb rb n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sharpens the slow ring edge
xnrb rb n3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ sharpens the slow ring edge
xpla ra rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak latch
xnla ra rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak latch
xplb rb ra vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak latch
xnlb rb ra vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak latch
cra ra vss 2f $ wire estimate
crb rb vss 2f $ wire estimate

* output buffer
xpo1 ob ra vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ first buffer stage
xno1 ob ra vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ first buffer stage
xpd1 obd rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ dummy, balances the latch
xnd1 obd rb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ dummy, balances the latch
xpo2 out ob vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ drives about 50 fF
xno2 out ob vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ drives about 50 fF
cob ob vss 2f $ wire estimate

.ends vco
