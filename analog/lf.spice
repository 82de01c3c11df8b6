.subckt lf vss in out

* Every capacitor is drawn smaller than its loop value by the estimated node parasitics.
* in, 1.0 pF: pump 7f, qdac 19f, tunectl 15f, top-level wire 4f, wire here 3f, r2 and r3 body 3f
* out, 1.0 pF: vco vtune gate 20f, tunectl 12f, top-level wire 6f, wire here 2f, r3 body 1f
* zero node, 46 pF: r2 body 2f, wire here 2f

* zero
xr2 in zero vss sky130_fd_pr__res_high_po_0p35 l=230.20 $ 230k with its heads
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.59 l=29.59 m=26 $ 46 pF less 4 fF, in 26 plates
cw_zero zero vss 2f

* pump node
xc2 in vss sky130_fd_pr__cap_mim_m3_1 w=21.63 l=21.63 $ 0.949 pF drawn, 1.0 pF with parasitics

* output pole
xr3 in out vss sky130_fd_pr__res_high_po_0p35 l=129.69 $ 130k with its heads
xc3 out vss sky130_fd_pr__cap_mim_m3_1 w=21.75 l=21.75 $ 0.959 pF drawn, 1.0 pF with parasitics

* wire estimates
cw_in in vss 3f
cw_out out vss 2f
.ends lf
