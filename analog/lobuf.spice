* lobuf: divide-by-two and mixer drive
.subckt lobuf vdd vss clk lo lo_dig

* clock phases
* master and slave get phases of their own from the sharpened edge x; the master is shut
* before the slave opens and the slave before the master opens, each by the delay of the
* long-channel pair, so no level passes both latches whatever the slope of the vco edge
xx_p x clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one small gate on clk, light load restores a slow edge
xx_n x clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, p twice n
xxa_p xa x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel: the delay pair sets the dead time
xxa_n xa x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
xxd_p xd xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, as above
xxd_n xd xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
xmp_pa mp x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand: parallel pull-up closes the master at once
xmp_pb mp xd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xmp_na mp x mpx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pull-down opens it only after xd
xmp_nb mpx xd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
xmn_p mn mp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master n side
xmn_n mn mp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the p width
xsn_pa snx x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor: series pull-up opens the slave only after xd
xsn_pb sn xd snx vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xsn_na sn x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down closes the slave at once
xsn_nb sn xd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
xsp_p sp sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave p side
xsp_n sp sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the p width
cw_x x vss 1f $ wire estimate
cw_mp mp vss 2f $ wire estimate
cw_mn mn vss 2f $ wire estimate
cw_sn sn vss 2f $ wire estimate
cw_sp sp vss 2f $ wire estimate

* master, open while clk is low; m = not s2
xm_p1 m1 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum clocked inverter
xm_p2 m mp m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock next to the output
xm_n2 m mn m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock next to the output
xm_n1 m2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmk_p mk m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper, minimum
xmk_n mk m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xmh_p1 mh1 mk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xmh_p2 m mn mh1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock, holds while clk is high
xmh_n2 m mp mh2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock
xmh_n1 mh2 mk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
cw_m m vss 1f $ wire estimate

* slave, open while clk is high; s1 = not m, s2 = not s1 feeds the master and the buffer
xs_p1 s3 m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum clocked inverter
xs_p2 s1 sp s3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xs_n2 s1 sn s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
xs_n1 s4 m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
xs2_p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives keeper, master and first buffer
xs2_n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsh_p1 sh1 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xsh_p2 s1 sn sh1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock, holds while clk is low
xsh_n2 s1 sp sh2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock
xsh_n1 sh2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
cw_s1 s1 vss 1f $ wire estimate
cw_s2 s2 vss 1f $ wire estimate

* buffer into the mixer
xb1_p lob s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout about 4 into the output stage
xb1_n lob s2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the p width
xb2_p lo lob vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sets the 200 fF edge near 300 ps
xb2_n lo lob vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the p width for equal edges
cw_lob lob vss 2f $ wire estimate

* counter clock
xd_p lo_dig lob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, balanced
xd_n lo_dig lob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends lobuf
