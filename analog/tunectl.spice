.subckt tunectl vdd vss ib frc_lo frc_mid frc_hi pchg fin fout vtune

* mode decode
xnor1 nor_a frc_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four in series, static only
xnor2 nor_b frc_mid nor_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four in series, static only
xnor3 nor_c frc_hi nor_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four in series, static only
xnor4 idle pchg nor_c vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four in series, static only
xnor5 idle frc_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xnor6 idle frc_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xnor7 idle frc_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xnor8 idle pchg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xact1 active idle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives switch gates only
xact2 active idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xinv1 lo_b frc_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one switch gate
xinv2 lo_b frc_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xinv3 mid_b frc_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one switch gate
xinv4 mid_b frc_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xinv5 hi_b frc_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one switch gate
xinv6 hi_b frc_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xinv7 pchg_b pchg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ two switch gates
xinv8 pchg_b pchg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* supply gating
* Every analog branch hangs from rail, so lock leaves only off-state leakage. The ib diode
* loses its source too, and the bias sink then pulls ib to vss with no current. The ladder
* and the precharge output are grounded in lock, because left floating they drift up to
* about 1.6 V on junction leakage and kick vtune and fin to vdd on the next wake.
xrail rail idle vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ a few mV of drop at 23 uA
xdivon dtop idle vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 mV at the tap
xnboff nb idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds sinks off, no current
xmidoff mid idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ ladder to vss in lock, no current
xpoutoff pout idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ precharge output to vss in lock, no current

* middle voltage divider, 8 of 17 units
xd1 dtop d1 vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ unit, 31.25k
xd2 d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ unit
xd3 d2 d3 vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ unit
xd4 d3 d4 vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ unit
xd5 d4 d5 vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ unit
xd6 d5 d6 vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ unit
xd7 d6 d7 vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ unit
xd8 d7 d8 vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ unit
xd9 d8 div vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ unit
xd10 div d10 vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ unit
xd11 d10 d11 vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ unit
xd12 d11 d12 vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ unit
xd13 d12 d13 vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ unit
xd14 d13 d14 vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ unit
xd15 d14 d15 vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ unit
xd16 d15 d16 vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ unit
xd17 d16 vss vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ unit

* reference mirror, 200 nA a unit
* The ladder source sits on its own gate line, held at vdd in lock. Sharing ib would leave
* its gate at vss when rail returns and flood the ladder before the sinks are biased. The
* nmos side stays on ib, so the sinks and buffer tails wake first.
xref ib ib rail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 5 units take the 1.0 uA from ib
xpg pg idle ib vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long, so the ladder source wakes after the sinks
xpgup pg active vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, copies off in lock
xsrc hi pg rail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=32 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 32 units into the ladder
xnref nx ib rail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 20 units, so nb wakes in a fraction of a microsecond
xnstk nx nx nb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drops xnref to the drain voltage of xref
xndio nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 20 units, long for matching
xsink lo nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 32 units out of the ladder

* forcing ladder, 62.5k between lo and hi
xrf1 hi mid vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ unit, half of r_force
xrf2 mid lo vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ unit, half of r_force

* ladder buffer
* Both load gates are held at vdd in lock, so the buffer wakes slew-limited and does not
* throw vtune and the filter toward vdd. Holding only the output gate would feed rail
* backwards through the load.
xa1 ax mid at vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ lvt keeps the tail out of triode at 0.8 V input
xa2 ao div at vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches xa1
xa3 at nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 uA tail
xa4 ax ax rail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ load, density of xa6 over 4
xa5 ao ax rail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches xa4
xa6 mid ao rail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 uA, no systematic offset
xa7 mid nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 uA, sinks ladder mismatch
xa8 ao az sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF miller
xa9 az mid vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ zero in the left half plane
xa10 ao active vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, holds xa6 off in lock
xa11 ax active vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, keeps the load from feeding rail

* precharge buffer
* Kept apart from the ladder buffer because it charges the filter while band search reads the ladder.
xb1 bx pout bt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ lvt keeps the tail out of triode at 0.8 V input
xb2 bo div bt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches xb1
xb3 bt nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 uA tail
xb4 bx bx rail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ load, density of xb6 over 8
xb5 bo bx rail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches xb4
xb6 pout bo rail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 4 uA idle, sources tens of uA into the filter
xb7 pout nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 4 uA sink
xb8 bo bz sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ 0.6 pF miller, 60 degrees with 2 pF of filter load
xb9 bz pout vss sky130_fd_pr__res_high_po_0p35 l=30.44 $ zero in the left half plane
xb10 bo active vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, holds xb6 off in lock
xb11 bx active vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, keeps the load from feeding rail

* precharge switches
xpn1 fin pchg pout vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ about 1k at ss and cold so fin stays within 10 mV of pout, standard vt for leakage
xpp1 fin pchg_b pout vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ pairs xpn1
xpn2 fout pchg pout vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ only 1 pF behind it
xpp2 fout pchg_b pout vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pairs xpn2

* vtune selection
xsn0 vtune idle fout vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 20 fF load, size set by leakage
xsp0 vtune active fout vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pairs xsn0
xsn1 vtune frc_lo lo vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ standard vt and long for leakage in lock
xsp1 vtune lo_b lo vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pairs xsn1
xsn2 vtune frc_mid mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ standard vt and long for leakage in lock
xsp2 vtune mid_b mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pairs xsn2
xsn3 vtune frc_hi hi vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ standard vt and long for leakage in lock
xsp3 vtune hi_b hi vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pairs xsn3

* wire estimates
cw_rail rail vss 5f
cw_div div vss 4f
cw_nb nb vss 4f
cw_pg pg vss 4f
cw_ladder mid vss 3f
cw_hi hi vss 2f
cw_lo lo vss 2f
cw_pout pout vss 4f
cw_idle idle vss 3f
cw_active active vss 3f
.ends tunectl
