* mmd: multi-modulus divider, ratio 16 + P from four 2/3 cells
.subckt mmd_cell vdd vss ck mi p f mo

* clock phases
xckn_p ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one small gate on the clock
xckn_n ckn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, p twice n
xckp_p ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives eight latch gates
xckp_n ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
cw_ckn ckn vss 2f $ wire estimate
cw_ckp ckp vss 2f $ wire estimate

* next state of f: low after a high, and held low once more when mo and p are both high
xa_pf ax f vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ speed is not critical, minimum
xa_pm da mo ax vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xa_pp da p ax vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xa_nf da f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xa_nm da mo an vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xa_np an p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, p input is a gate only
cw_da da vss 1f $ wire estimate

* f flop, master then slave
xfmi_p fm1 ckp da vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate passes both levels evenly
xfmi_n fm1 ckn da vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xfm_p fm2 fm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, balanced
xfm_n fm2 fm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xfmf_p1 fmp fm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum
xfmf_p2 fm1 ckn fmp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock switch
xfmf_n2 fm1 ckp fmn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock switch
xfmf_n1 fmn fm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum
xfsi_p fs1 ckn fm2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate passes both levels evenly
xfsi_n fs1 ckp fm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xfs_p f fs1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four gates and the next clock input
xfs_n f fs1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xfsf_p1 fsp f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum
xfsf_p2 fs1 ckp fsp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock switch
xfsf_n2 fs1 ckn fsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock switch
xfsf_n1 fsn f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum
cw_fm1 fm1 vss 1f $ wire estimate
cw_fs1 fs1 vss 1f $ wire estimate
cw_f f vss 2f $ wire estimate, runs to the next cell

* next state of mo: f and mi, stored inverted and read from the slave's storage node
xo_pf dm f vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ speed is not critical, minimum
xo_pm dm mi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xo_nf dm f on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xo_nm on mi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
cw_dm dm vss 1f $ wire estimate

* mo flop, master then slave
xomi_p om1 ckp dm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate passes both levels evenly
xomi_n om1 ckn dm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xom_p om2 om1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, balanced
xom_n om2 om1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xomf_p1 omp om2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum
xomf_p2 om1 ckn omp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock switch
xomf_n2 om1 ckp omn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock switch
xomf_n1 omn om2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum
xosi_p mo ckn om2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate passes both levels evenly
xosi_n mo ckp om2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xos_p os2 mo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, balanced
xos_n os2 mo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xosf_p1 osp os2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum
xosf_p2 mo ckp osp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock switch
xosf_n2 mo ckn osn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock switch
xosf_n1 osn os2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum
cw_om1 om1 vss 1f $ wire estimate
cw_mo mo vss 2f $ wire estimate, runs to the previous cell
.ends mmd_cell

.subckt mmd vdd vss clk p0 p1 p2 p3 out

* cells, fastest first
xc0 vdd vss clk mo1 p0 f0 mo0 mmd_cell
xc1 vdd vss f0 mo2 p1 f1 mo1 mmd_cell
xc2 vdd vss f1 mo3 p2 f2 mo2 mmd_cell
xc3 vdd vss f2 vdd p3 f3 mo3 mmd_cell

* out is taken from the third cell's mo, not the first's, so that every p read
* falls 4 to 11 clock edges after out rises, clear of the logic's update
xo1_p outb mo2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, balanced
xo1_n outb mo2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xo2_p out outb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives the retiming flop and its wire
xo2_n out outb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ half the p width
cw_outb outb vss 1f $ wire estimate
.ends mmd
