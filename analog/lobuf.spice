* lobuf: divide-by-two and mixer drive
.subckt lobuf vdd vss clk lo lo_dig

* clock phases
xckn_p ckn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one small gate on the vco clock
xckn_n ckn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, p twice n for even edges
xckp_p ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives eight latch gates
xckp_n ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
cw_ckn ckn vss 2f $ wire estimate
cw_ckp ckp vss 2f $ wire estimate

* master latch, open while clk is low
xmi_p m1 ckp s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate passes both levels evenly
xmi_n m1 ckn s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm_p m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, balanced
xm_n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmf_p1 mfp m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum
xmf_p2 m1 ckn mfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock switch
xmf_n2 m1 ckp mfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock switch
xmf_n1 mfn m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum
cw_m1 m1 vss 1f $ wire estimate
cw_m2 m2 vss 1f $ wire estimate

* slave latch, open while clk is high
xsi_p s1 ckn m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate passes both levels evenly
xsi_n s1 ckp m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xs_p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives keeper and first buffer
xs_n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsf_p1 sfp s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum
xsf_p2 s1 ckp sfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock switch
xsf_n2 s1 ckn sfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock switch
xsf_n1 sfn s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum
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
