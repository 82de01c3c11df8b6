import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import mash
from sim import measure, spice

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "mash.sv"
CHANNEL_FRAC = 125829
TOP_FRAC = (1 << 20) - 1
CYCLES = 3000

TESTBENCH = r"""
`timescale 1ns / 1ps

module mash_tb;
  parameter int CANCEL_DELAY = 0;
  localparam int HALF = 250;

  logic              fb = 1'b0;
  logic              rst_n;
  logic [4:0]        n_int;
  logic [19:0]       frac;
  logic              dither_en;
  logic              cancel_en;
  logic [3:0]        p;
  logic signed [5:0] q;
  logic [27:0]       stimulus [0:65535];
  string             path;
  int                cycles;

  mash #(.CANCEL_DELAY(CANCEL_DELAY)) dut (
    .fb(fb), .rst_n(rst_n), .n_int(n_int), .frac(frac),
    .dither_en(dither_en), .cancel_en(cancel_en), .p(p), .q(q)
  );

  // rst_n starts unknown so that its first fall is an edge; bit 27 pulses it
  // in the low phase before that cycle's fb edge
  initial begin
    if (!$value$plusargs("stimulus=%s", path) || !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "stimulus and cycles plusargs are required");
    rst_n = 1'b0;
    $readmemh(path, stimulus);
    {cancel_en, dither_en, n_int, frac} = stimulus[0][26:0];
    #1 $display("reset %b %b", p, q);
    #99 rst_n = 1'b1;
    for (int k = 0; k < cycles; k++) begin
      {cancel_en, dither_en, n_int, frac} = stimulus[k][26:0];
      if (stimulus[k][27]) begin
        #50 rst_n = 1'b0;
        #1 $display("reset %b %b", p, q);
        #49 rst_n = 1'b1;
        #(HALF - 100) fb = 1'b1;
      end else begin
        #HALF fb = 1'b1;
      end
      #HALF fb = 1'b0;
      $display("cycle %b %b", p, q);
    end
    $finish;
  end
endmodule
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check cannot run")
    return path


def signed6(bits):
    value = int(bits, 2)
    return value - 64 if value & 32 else value


class Stimulus:
    """Per-cycle inputs for the RTL bench and the model alike."""

    def __init__(self, cycles, frac, n_int=27, dither_en=1, cancel_en=1):
        self.frac = np.full(cycles, frac, dtype=np.int64)
        self.n_int = np.full(cycles, n_int, dtype=np.int64)
        self.dither_en = np.full(cycles, dither_en, dtype=np.int64)
        self.cancel_en = np.full(cycles, cancel_en, dtype=np.int64)
        self.reset = np.zeros(cycles, dtype=np.int64)

    def __len__(self):
        return len(self.frac)

    def words(self):
        return ((self.reset << 27) | (self.cancel_en << 26) | (self.dither_en << 25)
                | (self.n_int << 20) | self.frac)

    def expected(self, cancel_delay):
        """The model run from reset, restarted at every reset pulse."""
        starts = [0] + [int(k) for k in np.nonzero(self.reset)[0] if k > 0] + [len(self)]
        p, q = [], []
        for begin, end in zip(starts[:-1], starts[1:]):
            piece = slice(begin, end)
            trace = mash.run(self.frac[piece], end - begin, n_int=self.n_int[piece],
                             dither_en=self.dither_en[piece], cancel_en=self.cancel_en[piece],
                             cancel_delay=cancel_delay)
            p.append(trace.p)
            q.append(trace.q)
        return np.concatenate(p), np.concatenate(q)


@pytest.fixture(scope="module")
def rtl_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mash_rtl")
    (folder / "mash_tb.sv").write_text(TESTBENCH)
    images = {}

    def simulate(stimulus, cancel_delay=0):
        iverilog = tool("iverilog")
        vvp = tool("vvp")
        if cancel_delay not in images:
            image = folder / f"mash_tb_{cancel_delay}.vvp"
            subprocess.run([iverilog, "-g2012", "-s", "mash_tb",
                            f"-Pmash_tb.CANCEL_DELAY={cancel_delay}", "-o", str(image),
                            str(folder / "mash_tb.sv"), str(RTL)],
                           check=True, capture_output=True, text=True)
            images[cancel_delay] = image
        vectors = folder / "stimulus.hex"
        vectors.write_text("".join(f"{w:07x}\n" for w in stimulus.words()))
        result = subprocess.run([vvp, "-n", str(images[cancel_delay]), f"+stimulus={vectors}",
                                 f"+cycles={len(stimulus)}"],
                                check=True, capture_output=True, text=True)
        cycles, resets = [], []
        for line in result.stdout.splitlines():
            fields = line.split()
            if fields and fields[0] in ("cycle", "reset"):
                if any(c not in "01" for c in fields[1] + fields[2]):
                    pytest.fail(f"unknown output bits in '{line}'")
                row = (int(fields[1], 2), signed6(fields[2]))
                (cycles if fields[0] == "cycle" else resets).append(row)
        assert len(cycles) == len(stimulus), result.stdout[-2000:]
        return np.array(cycles), np.array(resets)

    return simulate


def compare(rtl_bench, stimulus, cancel_delay=0):
    outputs, resets = rtl_bench(stimulus, cancel_delay)
    p, q = stimulus.expected(cancel_delay)
    mismatch = np.nonzero((outputs[:, 0] != p) | (outputs[:, 1] != q))[0]
    assert mismatch.size == 0, (
        f"first mismatch at cycle {mismatch[0]}: rtl p={outputs[mismatch[0], 0]} "
        f"q={outputs[mismatch[0], 1]}, model p={p[mismatch[0]]} q={q[mismatch[0]]}")
    return outputs, resets


# model against its own equations

@pytest.mark.parametrize("frac", [0, 1, CHANNEL_FRAC, 524287, TOP_FRAC])
@pytest.mark.parametrize("dither_en", [0, 1])
def test_mean_output_is_the_fraction(frac, dither_en):
    cycles = 1 << 16
    trace = mash.run(frac, cycles, dither_en=dither_en)
    assert trace.y.min() >= -3 and trace.y.max() <= 4

    # sum(y) - sum(x) / 2^20 is exactly the final phase error
    assert int(trace.y.sum()) * mash.MODULUS - int(trace.x.sum()) == round(trace.e[-1] * mash.MODULUS)
    assert np.abs(trace.e).max() < 2

    dither_mean = trace.x.mean() - frac
    if dither_en:
        assert 0.49 < dither_mean < 0.51
    else:
        assert dither_mean == 0
    assert abs(trace.y.mean() - frac / mash.MODULUS) <= 1 / mash.MODULUS + 2 / cycles


@pytest.mark.parametrize("frac", [1, CHANNEL_FRAC, TOP_FRAC])
def test_third_order_shaping(frac):
    # the double sum of e is minus the third accumulator, so it stays in (-1, 0]
    trace = mash.run(frac, 20000)
    third = np.cumsum(np.cumsum(trace.e))
    assert third.max() <= 0 and third.min() > -1


@pytest.mark.parametrize("frac", [0, CHANNEL_FRAC, TOP_FRAC])
def test_q_is_16e_of_the_same_edge(frac):
    cycles = 50000
    trace = mash.run(frac, cycles)
    error = np.cumsum(trace.y * mash.MODULUS - trace.x) / mash.MODULUS
    assert np.array_equal(trace.e, error)
    assert trace.q.min() >= -32 and trace.q.max() <= 31

    # first-order requantizer: within one LSB each cycle, unbiased on average
    held = (16 * error >= 31) | (16 * error <= -32)
    assert held.mean() < 1e-3
    assert np.abs(trace.q - 16 * error)[~held].max() < 1
    assert abs(np.mean(trace.q - 16 * error)) < 0.01


def test_cancel_delay_and_disable():
    plain = mash.run(CHANNEL_FRAC, 2000)
    late = mash.run(CHANNEL_FRAC, 2000, cancel_delay=2)
    assert np.array_equal(late.q[2:], plain.q[:-2])
    assert np.array_equal(late.q[:2], [0, 0])
    assert np.array_equal(late.p, plain.p)
    assert not mash.run(CHANNEL_FRAC, 2000, cancel_en=0).q.any()


def test_divider_word_follows_y_and_holds_at_the_ends():
    trace = mash.run(CHANNEL_FRAC, 2000, n_int=26)
    assert np.array_equal(trace.p, 26 + trace.y - 16)
    high = mash.run(TOP_FRAC, 2000, n_int=31)
    assert high.p.max() == 15 and (31 + high.y > 31).any()
    low = mash.run(1, 2000, n_int=16)
    assert low.p.min() == 0 and (16 + low.y < 16).any()


# rtl against the model, cycle by cycle

RTL_CASES = {
    "zero": dict(frac=0, n_int=27, dither_en=0),
    "zero_dither": dict(frac=0, n_int=27, dither_en=1),
    "channel": dict(frac=CHANNEL_FRAC, n_int=27, dither_en=1),
    "channel_plain": dict(frac=CHANNEL_FRAC, n_int=27, dither_en=0),
    "top": dict(frac=TOP_FRAC, n_int=26, dither_en=1),
    "top_plain": dict(frac=TOP_FRAC, n_int=26, dither_en=0),
    "cancel_off": dict(frac=CHANNEL_FRAC, n_int=27, cancel_en=0),
    "high_clamp": dict(frac=TOP_FRAC, n_int=31),
    "low_clamp": dict(frac=1, n_int=16),
}


@pytest.mark.parametrize("case", RTL_CASES)
def test_rtl_matches_model(rtl_bench, case):
    stimulus = Stimulus(CYCLES, **RTL_CASES[case])
    outputs, _ = compare(rtl_bench, stimulus)
    if case == "zero":
        assert (outputs[:, 0] == 11).all() and not outputs[:, 1].any()


@pytest.mark.parametrize("cancel_delay", [1, 2])
def test_rtl_matches_model_with_cancel_delay(rtl_bench, cancel_delay):
    compare(rtl_bench, Stimulus(CYCLES, CHANNEL_FRAC), cancel_delay)


def test_rtl_fsk_steps_mode_changes_and_reset(rtl_bench):
    # 4.8 kbit/s is 417 reference cycles a bit, deviation 10486 LSB
    stimulus = Stimulus(6000, CHANNEL_FRAC)
    bits = np.random.default_rng(7).integers(0, 2, size=15)
    for index, bit in enumerate(bits):
        stimulus.frac[index * 417:(index + 1) * 417] += 10486 if bit else -10486
    stimulus.n_int[3000:] = 26
    stimulus.frac[3000:] = 697303
    stimulus.dither_en[1200:1800] = 0
    stimulus.cancel_en[2500:2600] = 0
    stimulus.reset[4500] = 1
    outputs, resets = compare(rtl_bench, stimulus, cancel_delay=1)
    assert resets.tolist() == [[11, 0], [11, 0]]


def test_rtl_outputs_known_in_reset(rtl_bench):
    _, resets = rtl_bench(Stimulus(10, CHANNEL_FRAC))
    assert resets.tolist() == [[mash.P_RESET, 0]]


def test_synthesis_has_no_latches(tmp_path):
    yosys = tool("yosys")
    script = (f"read_slang {RTL}; synth -top mash; "
              "select -assert-none t:$_DLATCH* t:$dlatch*; check -assert; stat")
    result = subprocess.run([yosys, "-q", "-p", script], cwd=tmp_path, capture_output=True,
                            text=True, env={**os.environ, "TMPDIR": "/tmp"})
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]


# d_cosim in ngspice, driven through kit cells

COSIM_CYCLES = 300
RESET_RELEASE = 1.1e-6
PERIOD = 500e-9
OUTPUT_BITS = ["q5", "q4", "q3", "q2", "q1", "q0", "p3", "p2", "p1", "p0"]


def cosim_deck(model_card, vdd=1.8):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    cells = pdk / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    models = pdk / "libs.tech/combined/sky130.lib.spice"
    if not cells.exists() or not models.exists():
        pytest.fail(f"the sky130A kit is missing under {pdk}")
    digital = " ".join(f"{name}_d" for name in OUTPUT_BITS)
    bridged = " ".join(f"{name}_b" for name in OUTPUT_BITS)
    stop = RESET_RELEASE + (COSIM_CYCLES + 1.5) * PERIOD
    lines = [
        "* mash d_cosim check",
        f".lib {models} tt",
        f".include {cells}",
        f".param vdd={vdd}",
        "vdd vdd 0 {vdd}",
        "",
        "* fb and rst_n through kit inverters",
        "vclk clk_src 0 pulse(0 {vdd} 250n 150p 150p 249.85n 500n)",
        f"vrst rst_src 0 pwl(0 {{vdd}} {RESET_RELEASE} {{vdd}} {RESET_RELEASE + 150e-12} 0)",
        "xclk clk_src 0 0 vdd vdd fb sky130_fd_sc_hd__inv_1",
        "xrst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1",
        "",
        "abridge_in [rst_n vdd vdd fb] [rst_n_d dither_en_d cancel_en_d fb_d] mash_in",
        f"amash [rst_n_d dither_en_d cancel_en_d fb_d] [{digital}] mash_rtl",
        f"abridge_out [{digital}] [{bridged}] mash_out",
        ".model mash_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        model_card,
        ".model mash_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p",
        "",
        "* output drivers, each loaded by a gate and a wire",
    ]
    for name in OUTPUT_BITS:
        lines += [
            f"xdrive_{name} {name}_b 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_1",
            f"xload_{name} {name} 0 0 vdd vdd {name}_n sky130_fd_sc_hd__inv_1",
            f"cwire_{name} {name} 0 2f",
        ]
    probes = " ".join(f"v({name})" for name in ["fb"] + OUTPUT_BITS)
    lines += [
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1n {stop:.4g} 0 10n",
        f"wrdata cosim.txt {probes}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_cosim_in_ngspice(tmp_path, simulator):
    tool("ngspice")
    tool("iverilog" if simulator == "icarus" else "verilator")
    build = subprocess.run([str(ROOT / "benches/cosim/build.sh"), str(tmp_path / "build"), "0",
                            simulator], cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    image = build.stdout.split()[-1]
    if simulator == "icarus":
        card = f'.model mash_rtl d_cosim simulation="ivlng" sim_args=["{image}"] delay=300p'
    else:
        card = f'.model mash_rtl d_cosim simulation="{image}" delay=300p'

    spice.run(cosim_deck(card), "check", tmp_path)
    wave = spice.read_wrdata(tmp_path / "cosim.txt")
    time = wave["time"]
    edges = measure.crossings(time, wave["v(fb)"], 0.9, "rise")
    edges = edges[edges > RESET_RELEASE]
    assert len(edges) >= COSIM_CYCLES

    # reset values after two fb edges in reset, then the outputs of edge k
    # read just before edge k+1
    samples = np.concatenate([[RESET_RELEASE - 20e-9], edges[1:COSIM_CYCLES + 1] - 20e-9])
    assert len(samples) == COSIM_CYCLES + 1
    bits = {name: np.interp(samples, time, wave[f"v({name})"]) > 0.9 for name in OUTPUT_BITS}
    p = sum(bits[f"p{i}"].astype(int) << i for i in range(4))
    q = sum(bits[f"q{i}"].astype(int) << i for i in range(6))
    q = np.where(q >= 32, q - 64, q)
    assert (p[0], q[0]) == (mash.P_RESET, 0)
    p, q = p[1:], q[1:]

    trace = mash.run(CHANNEL_FRAC, COSIM_CYCLES)
    assert np.array_equal(p, trace.p)
    assert np.array_equal(q, trace.q)
    assert abs(p.mean() - (27 + CHANNEL_FRAC / mash.MODULUS - 16)) < 2 / COSIM_CYCLES + 1 / mash.MODULUS

    # each output settles 0.3 to 0.8 ns after the fb edge, with real edges
    settle = []
    for name in OUTPUT_BITS:
        for edge in ("rise", "fall"):
            for when in measure.crossings(time, wave[f"v({name})"], 0.9, edge):
                if when > edges[0]:
                    settle.append(when - edges[edges < when].max())
    settle = np.array(settle)
    assert settle.size > 100
    assert 0.3e-9 < settle.min() and settle.max() < 0.8e-9
