* cp: cascoded charge pump, current = code x 200 nA
.subckt cp vdd vss en up upb dn dnb i0 i1 i2 i3 i4 i5 ib out

* code bits gated by en
xc0_pa c0b i0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc0_pb c0b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc0_na c0b i0 c0x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc0_nb c0x en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc0_ip c0 c0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static inverter, minimum
xc0_in c0 c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static inverter, minimum
xc1_pa c1b i1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc1_pb c1b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc1_na c1b i1 c1x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc1_nb c1x en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc1_ip c1 c1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static inverter, minimum
xc1_in c1 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static inverter, minimum
xc2_pa c2b i2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc2_pb c2b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc2_na c2b i2 c2x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc2_nb c2x en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc2_ip c2 c2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static inverter, minimum
xc2_in c2 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static inverter, minimum
xc3_pa c3b i3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc3_pb c3b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc3_na c3b i3 c3x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc3_nb c3x en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc3_ip c3 c3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static inverter, minimum
xc3_in c3 c3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static inverter, minimum
xc4_pa c4b i4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc4_pb c4b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc4_na c4b i4 c4x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc4_nb c4x en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc4_ip c4 c4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static inverter, minimum
xc4_in c4 c4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static inverter, minimum
xc5_pa c5b i5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc5_pb c5b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc5_na c5b i5 c5x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc5_nb c5x en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static nand, minimum
xc5_ip c5 c5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static inverter, minimum
xc5_in c5 c5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static inverter, minimum
cw_code c0 vss 1f $ wire estimate, one for the code bus

* input diode, 1.0 uA from bias
xmpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five pump units, 200 nA each
cw_ib ib vss 3f $ wire estimate, line over the array

* copy into the nmos side
xmpc pc ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five units, 1.0 uA
xmpcc vbn vcp pc vdd sky130_fd_pr__pfet_01v8 w=0.625 l=0.25 as=0.1813 ad=0.1813 ps=1.83 pd=1.83 $ density of the up steering at code 32
xmnd nd vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ five pump units, 200 nA each
xmndc vbn vcn nd vss sky130_fd_pr__nfet_01v8 w=0.625 l=0.25 as=0.1813 ad=0.1813 ps=1.83 pd=1.83 $ density of the down steering at code 32
cw_pc pc vss 1f $ wire estimate
cw_nd nd vss 1f $ wire estimate
cw_vbn vbn vss 3f $ wire estimate

* cascode gate references
xmcpn vcp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ copy of xmcn, 400 nA, kept off vbn because vbn can only start once vcp is down
xmcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ narrow diode, sets 0.25 V under the sources
xmcnp vcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two units, 400 nA
xmcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ narrow diode, sets 0.25 V over the sinks
xccp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, quiet line
xccn vcn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, quiet line

* steering gate rails, equal to vcn and vcp but apart from the mirror
* Every up or down edge moves about 10 fF of steering gate onto these rails, so they are kept off the cascodes of the nmos copy.
xmgnp vgn ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two units, 400 nA
xmgn vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ equal to xmcn
xmgpn vgp vgn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ copy of xmgn, 400 nA
xmgp vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ equal to xmcp
xcgp vgp vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF keeps the rail within 40 mV at an edge
xcgn vgn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF keeps the rail within 40 mV at an edge

* up sources, binary by code
* Each unit keeps its gate on its line (ib or vbn) and is switched at its drain. Switched gates put
* their charge on the lines at every code change and at en, and the lines' own small currents then
* took up to a microsecond to restore them.
xmu0 su0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one unit
xmu1 su1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two units
xmu2 su2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four units
xmu3 su3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ eight units
xmu4 su4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=16 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ sixteen units
xmu5 su5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=32 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ thirty-two units
cw_yp yp vss 5f $ wire estimate, long bus over the array
* Without the off units' drains on yp and yn the steering edges gave short pulses more charge and
* moved the detector's zero by 130 ps, so xcyp and xcyn put that capacitance back.
xcyp yp vss sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 $ 71 fF, the drains that code 32 leaves off the bus in a gate-switched array

* up source switches
xsu0 yp c0b su0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, at most 10 mV across it at typical
xsu1 yp c1b su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, at most 10 mV across it at typical
xsu2 yp c2b su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, at most 10 mV across it at typical
xsu3 yp c3b su3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ width doubles with the weight, so the drop stays near 10 mV
xsu4 yp c4b su4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ width doubles with the weight, so the drop stays near 10 mV
xsu5 yp c5b su5 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3 $ width doubles with the weight, so the drop stays near 10 mV

* down sinks, binary by code
xmd0 sd0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one unit
xmd1 sd1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ two units
xmd2 sd2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units
xmd3 sd3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ eight units
xmd4 sd4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sixteen units
xmd5 sd5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=32 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ thirty-two units
cw_yn yn vss 5f $ wire estimate, long bus over the array
xcyn yn vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 27 fF, as xcyp

* down sink switches
xsd0 yn c0 sd0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, at most 5 mV across it at typical
xsd1 yn c1 sd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, at most 5 mV across it at typical
xsd2 yn c2 sd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, at most 5 mV across it at typical
xsd3 yn c3 sd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, at most 5 mV across it at typical
xsd4 yn c4 sd4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ width doubles with the weight, so the drop stays under 5 mV
xsd5 yn c5 sd5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ width doubles with the weight, so the drop stays under 5 mV

* up steering; each side is the cascode of the sources while it conducts
xmuo out guo yp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ weak inversion at 6.4 uA for headroom, small gate
xmud vss gud yp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ equal to xmuo so yp holds still
cw_guo guo vss 2f $ wire estimate
cw_gud gud vss 2f $ wire estimate

* up steering gates swing between vdd and vgp
xuo_p guo up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ off edge in about 50 ps
xuo_n guo up vgp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ on edge in about 50 ps
xud_p gud upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xuo_p
xud_n gud upb vgp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xuo_n

* down steering
xmdo out gdo yn vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ weak inversion at 6.4 uA for headroom, small gate
xmdd vdd gdd yn vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ equal to xmdo so yn holds still
cw_gdo gdo vss 2f $ wire estimate
cw_gdd gdd vss 2f $ wire estimate

* down steering gates swing between vss and vgn
xdo_s gdo dn vgn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ low vt passes vgn at 1.71 V
xdo_n gdo dnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ off edge in about 50 ps
xdd_s gdd dnb vgn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xdo_s
xdd_n gdd dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xdo_n

cw_out out vss 2f $ wire estimate
.ends cp
