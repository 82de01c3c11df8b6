* qdac: signed current dac for quantization-noise cancellation
.subckt qdac vdd vss en win q0 q1 q2 q3 q4 q5 i0 i1 i2 i3 i4 i5 ib out

* enable and window phases
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xwin_p winb win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xwin_n winb win vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xsg_p q5b q5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xsg_n q5b q5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
cw_winb winb vss 2f $ wire estimate

* sign decode: sinks for positive q, sources for negative q
* Every cell runs all the time and is only steered, because switching a cell on would disturb its current line for longer than one VCO period.
xpw_p0 pos_winb q5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xpw_p1 pos_winb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xpw_p2 pos_winb win vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xpw_n0 pos_winb q5b pwx1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84 $ static nand
xpw_n1 pwx1 en pwx2 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84 $ series stack
xpw_n2 pwx2 win vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84 $ series stack
xpwi_p pos_win pos_winb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xpwi_n pos_win pos_winb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xnw_p0 neg_winb q5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xnw_p1 neg_winb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xnw_p2 neg_winb win vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xnw_n0 neg_winb q5 nwx1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84 $ static nand
xnw_n1 nwx1 en nwx2 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84 $ series stack
xnw_n2 nwx2 win vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84 $ series stack
xnwi_p neg_win neg_winb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xnwi_n neg_win neg_winb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic

* code bits
xc0_p c0b i0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xc0_n c0b i0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xc1_p c1b i1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xc1_n c1b i1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xc2_p c2b i2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xc2_n c2b i2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xc3_p c3b i3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xc3_n c3b i3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xc4_p c4b i4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xc4_n c4b i4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xc5_p c5b i5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xc5_n c5b i5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
cw_code c0b vss 1f $ wire estimate, one for the code bus

* input diode, 1.0 uA from bias, equal to the pump's
xmqd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five pump units, as the pump's diode
xgp_n vbp en ib vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ line switch, static
xgp_p vbp enb ib vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ line switch, static
xgp_off vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds the line off
cw_vbp vbp vss 3f $ wire estimate

* prescale line, 6.25 nA a unit, with cascodes at the drain voltages of the pump's sources
xmpre1 prx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ upper pair of four units in series-parallel, 200 nA
xmpre2 pre vbp prx vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ lower pair, the same as xmpq's
xmprec vbs vcp pre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one steering unit
xmns ns vbs vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=32 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 32 units share 200 nA
xmnsc vbs vcn ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one steering unit
xgs_off vbs enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds the line off
cw_pre pre vss 1f $ wire estimate
cw_prx prx vss 10f $ wire estimate, from the extraction
cw_ns ns vss 1f $ wire estimate
cw_vbs vbs vss 3f $ wire estimate

* code array, 6.25 nA a step, so code 32 gives 200 nA
xr0 ra gr0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 prescale units
xr1 ra gr1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 prescale units
xr2 ra gr2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 4 prescale units
xr3 ra gr3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 8 prescale units
xr4 ra gr4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 16 prescale units
xr5 ra gr5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=32 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 32 prescale units
xrac vbpq vcn ra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one steering unit, density of xmnsc at code 32
cw_ra ra vss 3f $ wire estimate
xsr0_n gr0 i0 vbs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static switch, minimum
xsr0_p gr0 c0b vbs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static switch, minimum
xsr0_o gr0 c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static switch, minimum
xsr1_n gr1 i1 vbs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static switch, minimum
xsr1_p gr1 c1b vbs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static switch, minimum
xsr1_o gr1 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static switch, minimum
xsr2_n gr2 i2 vbs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static switch, minimum
xsr2_p gr2 c2b vbs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static switch, minimum
xsr2_o gr2 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static switch, minimum
xsr3_n gr3 i3 vbs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static switch, minimum
xsr3_p gr3 c3b vbs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static switch, minimum
xsr3_o gr3 c3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static switch, minimum
xsr4_n gr4 i4 vbs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static switch, minimum
xsr4_p gr4 c4b vbs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static switch, minimum
xsr4_o gr4 c4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static switch, minimum
xsr5_n gr5 i5 vbs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static switch, minimum
xsr5_p gr5 c5b vbs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static switch, minimum
xsr5_o gr5 c5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static switch, minimum

* source line, 200 nA at code 32
* The line's diode and the prescale source are four units in series-parallel each, so their departures
* from one unit cancel and the line keeps its current.
xmpq1 pqx vbpq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ upper pair, in the source array
xmpq2 pq vbpq pqx vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ lower pair
xmpqc vbpq vcp pq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one steering unit
xgq_off vbpq en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds the line off
cw_pq pq vss 1f $ wire estimate
cw_pqx pqx vss 28f $ wire estimate, from the extraction
cw_vbpq vbpq vss 3f $ wire estimate

* sink line, copied from the source line at four units, 800 nA
xmpc pc vbpq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four source units, in the source array
xmpcc vbn vcp pc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 m=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one steering unit each
xmnq nq vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four sink units, in the sink array
xmnqc vbn vcn nq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 m=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one steering unit each
xgn_off vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds the line off
cw_pc pc vss 1f $ wire estimate
cw_nq nq vss 1f $ wire estimate
cw_vbn vbn vss 3f $ wire estimate

* cascode gate references, fixed currents from the input diode
* Each diode is a stack of two, so 200 nA gives the voltages that one device gives the pump at 400 nA.
xmcnp vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one unit, 200 nA
xmcn1 vcn vcn xcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ narrow diode, sets 0.25 V over the sinks
xmcn2 xcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lower half of the stack
xmcpn1 vcp vcn xcpn vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ copy of the vcn stack, 200 nA
xmcpn2 xcpn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lower half of the stack
xmcp1 vcp vcp xcp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ narrow diode, sets 0.25 V under the sources
xmcp2 xcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ upper half of the stack
xccn vcn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, quiet line
xccp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, quiet line

* cascode rails of the cells, equal to vcn and vcp but apart from the mirrors
xmgnp vgn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one unit, 200 nA
xmgn1 vgn vgn xgn vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ equal to the vcn stack
xmgn2 xgn vgn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lower half of the stack
xmgpn1 vgp vgn xgpn vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ copy of the vgn stack, 200 nA
xmgpn2 xgpn vgn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lower half of the stack
xmgp1 vgp vgp xgp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ equal to the vcp stack
xmgp2 xgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ upper half of the stack
xcgn vgn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 800 fF, the rail moves 4 mV at most in a full-scale window
xcgp vgp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 800 fF, the rail moves 4 mV at most in a full-scale window

* sink cells for q0 to q4, steered to out while q is positive
* The switches swing between the supplies, so no rail carries their gate charge. A cascode on vgn holds each
* unit's drain while the switch node follows out or mid.
xs0 ys0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 units
xs0c zs0 vgn ys0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ cascode, the switches' w/l, holds the unit's drain
xs0o out gso0 zs0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, in the switch row
xs0d mid gsd0 zs0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dumps into mid, equal to the out side
cw_ys0 ys0 vss 1f $ wire estimate
cw_zs0 zs0 vss 11f $ wire estimate, from the extraction
xs1 ys1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 units
xs1c zs1 vgn ys1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ cascode, the switches' w/l, holds the unit's drain
xs1o out gso1 zs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, in the switch row
xs1d mid gsd1 zs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dumps into mid, equal to the out side
cw_ys1 ys1 vss 1f $ wire estimate
cw_zs1 zs1 vss 14f $ wire estimate, from the extraction
xs2 ys2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 4 units
xs2c zs2 vgn ys2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=4 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ cascode, the switches' w/l, holds the unit's drain
xs2o out gso2 zs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, in the switch row
xs2d mid gsd2 zs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dumps into mid, equal to the out side
cw_ys2 ys2 vss 1f $ wire estimate
cw_zs2 zs2 vss 15f $ wire estimate, from the extraction
xs3 ys3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 8 units
xs3c zs3 vgn ys3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=8 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ cascode, the switches' w/l, holds the unit's drain
xs3o out gso3 zs3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, in the switch row
xs3d mid gsd3 zs3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dumps into mid, equal to the out side
cw_ys3 ys3 vss 1f $ wire estimate
cw_zs3 zs3 vss 17f $ wire estimate, from the extraction
xs4 ys4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 16 units
xs4c zs4 vgn ys4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=16 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ cascode, the switches' w/l, holds the unit's drain
xs4o out gso4 zs4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, in the switch row
xs4d mid gsd4 zs4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dumps into mid, equal to the out side
cw_ys4 ys4 vss 1f $ wire estimate
cw_zs4 zs4 vss 20f $ wire estimate, from the extraction

* sink switch gates swing between the supplies
xso0_p0 so0b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xso0_p1 so0b pos_win vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xso0_n0 so0b q0 so0x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand
xso0_n1 so0x1 pos_win vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ series stack
xso0i_p so0 so0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xso0i_n so0 so0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xgso0_p gso0 so0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgso0_n gso0 so0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xgsd0_p gsd0 so0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgsd0_n gsd0 so0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xso1_p0 so1b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xso1_p1 so1b pos_win vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xso1_n0 so1b q1 so1x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand
xso1_n1 so1x1 pos_win vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ series stack
xso1i_p so1 so1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xso1i_n so1 so1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xgso1_p gso1 so1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgso1_n gso1 so1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xgsd1_p gsd1 so1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgsd1_n gsd1 so1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xso2_p0 so2b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xso2_p1 so2b pos_win vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xso2_n0 so2b q2 so2x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand
xso2_n1 so2x1 pos_win vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ series stack
xso2i_p so2 so2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xso2i_n so2 so2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xgso2_p gso2 so2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgso2_n gso2 so2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xgsd2_p gsd2 so2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgsd2_n gsd2 so2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xso3_p0 so3b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xso3_p1 so3b pos_win vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xso3_n0 so3b q3 so3x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand
xso3_n1 so3x1 pos_win vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ series stack
xso3i_p so3 so3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xso3i_n so3 so3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xgso3_p gso3 so3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgso3_n gso3 so3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xgsd3_p gsd3 so3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgsd3_n gsd3 so3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xso4_p0 so4b q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xso4_p1 so4b pos_win vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xso4_n0 so4b q4 so4x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand
xso4_n1 so4x1 pos_win vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ series stack
xso4i_p so4 so4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xso4i_n so4 so4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xgso4_p gso4 so4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgso4_n gso4 so4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xgsd4_p gsd4 so4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgsd4_n gsd4 so4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* source cells for q0 to q4 and the extra unit, steered to out while q is negative
* A negative word sources the inverted bits q4 to q0 plus one unit, which is exactly -q, so only one side drives out for any word.
xp0 yp0 vbpq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 units
xp0c zp0 vgp yp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ cascode, holds the unit's drain
xp0o out gpo0 zp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, in the switch row
xp0d mid gpd0 zp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dumps into mid, equal to the out side
cw_yp0 yp0 vss 1f $ wire estimate
cw_zp0 zp0 vss 9f $ wire estimate, from the extraction
xp1 yp1 vbpq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2 units
xp1c zp1 vgp yp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ cascode, holds the unit's drain
xp1o out gpo1 zp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, in the switch row
xp1d mid gpd1 zp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dumps into mid, equal to the out side
cw_yp1 yp1 vss 1f $ wire estimate
cw_zp1 zp1 vss 11f $ wire estimate, from the extraction
xp2 yp2 vbpq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 units
xp2c zp2 vgp yp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ cascode, holds the unit's drain
xp2o out gpo2 zp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, in the switch row
xp2d mid gpd2 zp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dumps into mid, equal to the out side
cw_yp2 yp2 vss 1f $ wire estimate
cw_zp2 zp2 vss 11f $ wire estimate, from the extraction
xp3 yp3 vbpq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 units
xp3c zp3 vgp yp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ cascode, holds the unit's drain
xp3o out gpo3 zp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, in the switch row
xp3d mid gpd3 zp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dumps into mid, equal to the out side
cw_yp3 yp3 vss 1f $ wire estimate
cw_zp3 zp3 vss 13f $ wire estimate, from the extraction
xp4 yp4 vbpq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=16 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 16 units
xp4c zp4 vgp yp4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ cascode, holds the unit's drain
xp4o out gpo4 zp4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, in the switch row
xp4d mid gpd4 zp4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dumps into mid, equal to the out side
cw_yp4 yp4 vss 1f $ wire estimate
cw_zp4 zp4 vss 16f $ wire estimate, from the extraction
xpx ypx vbpq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one unit, completes the two's complement
xpxc zpx vgp ypx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ cascode, holds the unit's drain
xpxo out gpox zpx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, in the switch row
xpxd mid gpdx zpx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dumps into mid, equal to the out side
cw_ypx ypx vss 1f $ wire estimate
cw_zpx zpx vss 5f $ wire estimate, from the extraction

* source switch gates swing between the supplies
xpo0_pa po0x q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static nor, series stack
xpo0_pb po0 neg_winb po0x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static nor, series stack
xpo0_na po0 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nor, minimum
xpo0_nb po0 neg_winb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nor, minimum
xpo0i_p po0b po0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xpo0i_n po0b po0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xgpo0_p gpo0 po0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgpo0_s gpo0 po0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xgpd0_p gpd0 po0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgpd0_s gpd0 po0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xpo1_pa po1x q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static nor, series stack
xpo1_pb po1 neg_winb po1x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static nor, series stack
xpo1_na po1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nor, minimum
xpo1_nb po1 neg_winb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nor, minimum
xpo1i_p po1b po1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xpo1i_n po1b po1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xgpo1_p gpo1 po1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgpo1_s gpo1 po1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xgpd1_p gpd1 po1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgpd1_s gpd1 po1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xpo2_pa po2x q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static nor, series stack
xpo2_pb po2 neg_winb po2x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static nor, series stack
xpo2_na po2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nor, minimum
xpo2_nb po2 neg_winb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nor, minimum
xpo2i_p po2b po2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xpo2i_n po2b po2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xgpo2_p gpo2 po2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgpo2_s gpo2 po2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xgpd2_p gpd2 po2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgpd2_s gpd2 po2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xpo3_pa po3x q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static nor, series stack
xpo3_pb po3 neg_winb po3x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static nor, series stack
xpo3_na po3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nor, minimum
xpo3_nb po3 neg_winb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nor, minimum
xpo3i_p po3b po3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xpo3i_n po3b po3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xgpo3_p gpo3 po3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgpo3_s gpo3 po3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xgpd3_p gpd3 po3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgpd3_s gpd3 po3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xpo4_pa po4x q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static nor, series stack
xpo4_pb po4 neg_winb po4x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static nor, series stack
xpo4_na po4 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nor, minimum
xpo4_nb po4 neg_winb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nor, minimum
xpo4i_p po4b po4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
xpo4i_n po4b po4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xgpo4_p gpo4 po4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgpo4_s gpo4 po4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xgpd4_p gpd4 po4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgpd4_s gpd4 po4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xgpox_p gpox neg_win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgpox_s gpox neg_win vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xgpdx_p gpdx neg_winb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the minimum, for the switch gate's wire
xgpdx_s gpdx neg_winb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* mid node between the two arrays
* The sources dump into the sinks, so the cells draw 35 units instead of 66. Three surplus source units keep the
* diode on through the mismatch of the arrays, and the capacitor holds mid while a window takes cells to out.
xsx ysx vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one unit, matches xpx
xsxd mid vgn ysx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a dump side, always on
cw_ysx ysx vss 1f $ wire estimate
xpy ypy vbpq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=3 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ three surplus units
xpyd mid vgp ypy vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 m=3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a dump side, always on
cw_ypy ypy vss 1f $ wire estimate
xmid mid mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ sets mid near out
xcmid mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, a full-scale window moves mid by 0.12 V
cw_mid mid vss 3f $ wire estimate

cw_out out vss 2f $ wire estimate
.ends qdac
