"""The tune control's sequence deck with the loop filter and the real bias, which the tunectl testbench, the model's
parameters and the loop's calibration all run."""

# sequence, in microseconds
BIAS_WAIT = 10.0
PRECHARGE = 80.0
FORCE = 5.0
LOCK = 10.0
T_PCHG = BIAS_WAIT
T_LOW = T_PCHG + PRECHARGE
T_HIGH = T_LOW + FORCE
T_LOCK = T_HIGH + FORCE
T_END = T_LOCK + LOCK

UNITS_LADDER = 32
UNITS_IB = 5
TOLERANCE = 0.010
LEAK_VOLTS = (0.70, 0.85, 1.00)


def common(c):
    return f"""* tunectl with lf and bias
.include {c['header']}
.include {c['netlist']}

* supplies, tunectl on its own source for its current
vddb vddb 0 pwl(0 0 1u {c['vdd']})
vddt vddt 0 pwl(0 0 1u {c['vdd']})

* bias and its other clients' input diodes
xbias vddb 0 en ib_cp ib_vco ib_tune bias
xcp ib_cp ib_cp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdac ib_cp ib_cp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xvco ib_vco ib_vco vddb vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
vib ib ib_tune 0

* device under test
xtune vddt 0 ib frc_lo frc_mid frc_hi pchg fin fout vtune tunectl
xlf 0 fin fout lf

* loads: pump and qdac junctions, vco tuning gate, top-level wire
cpump fin 0 26f
xgate vtune 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
cw_fin fin 0 4f
cw_fout fout 0 3f
cw_vtune vtune 0 3f
"""


def driver(name, pulse):
    """A logic input: a source with 150 ps edges through a kit inverter."""
    return (f"v{name} {name}_n 0 {pulse}\n"
            f"x{name}p {name} {name}_n vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58\n"
            f"x{name}n {name} {name}_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42\n")


def window(vdd, start, stop):
    """Inverted pulse, so the inverter output is high from start to stop (microseconds)."""
    return f"pwl(0 {vdd} {start}u {vdd} {start + 1.5e-4}u 0 {stop}u 0 {stop + 1.5e-4}u {vdd})"


def sequence_deck(c):
    vdd = c["vdd"]
    deck = common(c)
    deck += "\n* logic\n"
    deck += driver("en", window(vdd, 0.5, 1e3))
    deck += driver("pchg", window(vdd, T_PCHG, T_LOCK))
    deck += driver("frc_mid", window(vdd, T_PCHG, T_LOW))
    deck += driver("frc_lo", window(vdd, T_LOW, T_HIGH))
    deck += driver("frc_hi", window(vdd, T_HIGH, T_LOCK))
    deck += f"""
* kit value of r_force at this corner
vrk rk_top 0 1
xrk1 rk_top rk_mid 0 sky130_fd_pr__res_high_po_0p35 l=30.44
xrk2 rk_mid rk_bot 0 sky130_fd_pr__res_high_po_0p35 l=30.44
vrk_bot rk_bot 0 0

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fin) v(fout) v(vtune) v(xlf.zero) i(vddt) i(vib) i(vrk_bot)
tran 5n {T_END}u 0 20n uic
wrdata sequence.dat v(fin) v(fout) v(vtune) v(xlf.zero) i(vddt) i(vib) i(vrk_bot)
.endc
.end
"""
    return deck
