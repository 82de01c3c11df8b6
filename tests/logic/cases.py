"""Cases of the logic bench, run by cocotb in Icarus around the phase-domain model."""

import collections
import functools
import importlib
import json
import math
import os

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge
from cocotb.utils import get_sim_time

with open(os.environ["LOGIC_PLANTS"]) as plants_file:
    PLANTS = json.load(plants_file)
CORNERS = ["typical", "slow", "fast"]
synth_module = importlib.import_module(os.environ.get("LOGIC_SYNTH", "model.pll"))

REF_HZ = 2e6
REF_PS = 500000
FB_SLOTS = 4
MIN_FB_GAP_PS = 100000
FRACTION = 1 << 20

# registers
CHANNEL, MODE, DEVIATION, IF_OFFSET, CONTROL, BAND, ICP, STATUS = range(8)
ENABLE, START, HOLD_BAND, HOLD_PUMP, DITHER, CANCEL = (1 << k for k in range(6))
LOCKED, LOST, CAL_DONE, CAL_FAILED = (1 << k for k in range(4))
RUN = ENABLE | DITHER | CANCEL

IF_OFFSET_DEFAULT = 477102
DEVIATION_DEFAULT = 10486
CHANNEL_DEFAULT = 27 * FRACTION + 125829

# lock time limit of 400 us, then the detector's four windows and one partial window
LOCK_TIMEOUT_PERIODS = 1120
FAIL_TIMEOUT_PERIODS = 1600
SETTLED_PERIODS = 128
SETTLE_AFTER_LOCK = 200
PRECHARGE_US = 65
PHASE_LIMIT_PS = 200000


def channel_word(carrier_mhz):
    return round(carrier_mhz * FRACTION)


def word_for(channel, mode, data=0):
    """The modulator's word for a channel: receive offset, or the transmit carrier moved by the deviation."""
    if mode:
        return channel + (DEVIATION_DEFAULT if data else -DEVIATION_DEFAULT)
    return channel - IF_OFFSET_DEFAULT


def lo_hz(word):
    return word / FRACTION * REF_HZ / 2


def scaled(value, factor):
    if isinstance(value, list):
        return [scaled(item, factor) for item in value]
    return value * factor


def scaled_plant(plant, factor):
    """The same plant with every VCO frequency multiplied by factor."""
    copy = json.loads(json.dumps(plant))
    vco = copy["vco"]
    known = [key for key in ("hz", "middle_hz", "periods") if key in vco]
    if not known:
        raise KeyError("the plant's VCO surface has neither frequencies nor periods")
    for key in known:
        vco[key] = scaled(vco[key], 1 / factor if key == "periods" else factor)
    return copy


class StuckTune:
    """A plant whose closed loop can't move the LO off a fixed frequency, for the detector's steady-error case.

    Its feedback edges follow the divider words that the logic gave at each fb edge, one edge for each word,
    so a slow LO also gives fewer fb edges than reference edges.
    """

    def __init__(self, synth, f_lo):
        object.__setattr__(self, "synth", synth)
        object.__setattr__(self, "f_lo", f_lo)
        object.__setattr__(self, "lo_phase", 0.0)
        object.__setattr__(self, "next_edge", None)
        object.__setattr__(self, "fired_words", [])

    def __setattr__(self, name, value):
        if name in ("coarse", "band", "icp", "force", "pchg"):
            setattr(self.synth, name, value)
        else:
            object.__setattr__(self, name, value)

    def __getattr__(self, name):
        return getattr(self.synth, name)

    def period(self, p, q):
        if self.synth.force is not None:
            return self.synth.period(p, q)
        f_vco = 2 * self.f_lo
        edges = []
        if self.next_edge is None:
            self.next_edge = self.start_s
            edges.append(self.next_edge)
            self.fired_words = []
        for word in self.fired_words:
            self.next_edge += (16 + word) / f_vco
            edges.append(self.next_edge)
        before = math.floor(self.lo_phase)
        self.lo_phase += self.f_lo / REF_HZ
        return {"lo_edges": math.floor(self.lo_phase) - before, "fb_edges_s": edges,
                "vtune": self.synth.vtune, "f_lo": self.f_lo}


def feedback_times(reference_ps, result, p):
    """fb edges of one period in ps: none, the model's first, and a second one divider period later.

    The model gives only the first edge's time. A second edge comes only far from lock, and is placed
    16 + p VCO periods after the first.
    """
    edges = result.get("fb_edges", 0 if result["fb_offset"] is None else 1)
    if edges == 0:
        return []
    first = reference_ps + round(result["fb_offset"] * 1e12)
    times = [first]
    for _ in range(edges - 1):
        times.append(times[-1] + round((16 + p) / (2 * result["f_lo"]) * 1e12))
    return times


class Bench:
    """Drives the logic's clocks from the plant once a reference period and records what it reports."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.synth = plant
        self.writing = False
        self.records = []
        self.slot = 0
        self.periods = 0
        self.fb_queue = collections.deque()
        self.last_edge = 0
        self.started_ps = 0
        self.fired = 0

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.write.value = 0
        dut.address.value = STATUS
        dut.data.value = 0
        for _ in range(3):
            await RisingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        for _ in range(2):
            await RisingEdge(dut.ref_clk)
        self.started_ps = round(get_sim_time("ps"))

    async def write(self, address, value):
        # the host port changes just after a rising edge, so the status read
        # at each falling edge never sees a half-changed address
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        self.writing = True
        dut.address.value = address
        dut.write_data.value = value
        dut.write.value = 1
        await RisingEdge(dut.ref_clk)
        dut.write.value = 0
        dut.address.value = STATUS
        await FallingEdge(dut.ref_clk)
        self.writing = False

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        self.writing = True
        dut.address.value = address
        await FallingEdge(dut.ref_clk)
        value = int(dut.read_data.value)
        await RisingEdge(dut.ref_clk)
        dut.address.value = STATUS
        await FallingEdge(dut.ref_clk)
        self.writing = False
        return value

    def status(self):
        return self.records[-1]["status"] if self.records else 0

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.ref_clk)
            now = round(get_sim_time("ps"))
            record = {"time_ps": now, "status": None if self.writing else int(dut.read_data.value) & 15}
            if int(dut.en.value):
                synth = self.synth
                synth.coarse = int(dut.coarse.value)
                synth.band = int(dut.band.value)
                synth.icp = int(dut.icp.value)
                synth.pchg = bool(int(dut.pchg.value))
                if int(dut.frc_lo.value):
                    synth.force = "lo"
                elif int(dut.frc_mid.value):
                    synth.force = "mid"
                elif int(dut.frc_hi.value):
                    synth.force = "hi"
                else:
                    synth.force = None
                fired = int(dut.fb_edges.value)
                if isinstance(synth, StuckTune):
                    history = int(dut.p_history.value)
                    count = min(fired - self.fired, 32)
                    synth.fired_words = [(history >> (4 * k)) & 15 for k in reversed(range(count))]
                    synth.start_s = (now + REF_PS // 2) * 1e-12
                self.fired = fired
                result = synth.period(int(dut.p.value), dut.q.value.to_signed())
                self.periods += 1

                # lo_dig edges over the coming period
                dut.lo_count.value = int(result["lo_edges"])
                dut.lo_span_ps.value = REF_PS
                dut.lo_arm.value = 1 - int(dut.lo_arm.value)

                # fb edges kept in order and apart; each is handed to the
                # testbench in the period before it falls
                if "fb_edges_s" in result:
                    times = [round(s * 1e12) for s in result["fb_edges_s"]]
                else:
                    times = feedback_times(now + REF_PS // 2, result, int(dut.p.value))
                for edge in times:
                    edge = max(edge, now + MIN_FB_GAP_PS, self.last_edge + MIN_FB_GAP_PS)
                    self.last_edge = edge
                    self.fb_queue.append(edge)
                arm = int(dut.fb_arm.value)
                while self.fb_queue and self.fb_queue[0] < now + REF_PS:
                    getattr(dut, f"fb_at{self.slot}").value = self.fb_queue.popleft()
                    arm ^= 1 << self.slot
                    self.slot = (self.slot + 1) % FB_SLOTS
                dut.fb_arm.value = arm
                record.update(pchg=synth.pchg, force=synth.force, code=(synth.coarse << 5) | synth.band,
                              f_lo=result["f_lo"], vtune=result["vtune"], fb_offset=result.get("fb_offset"),
                              lo_edges=result["lo_edges"])
            if record["status"] is None:
                record["status"] = self.status()
            self.records.append(record)

    async def periods_elapse(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.ref_clk)

    async def until(self, mask, periods):
        """Wait until every bit of mask is set in status, at most periods; return whether it happened."""
        for _ in range(periods):
            await FallingEdge(self.dut.ref_clk)
            if self.records and self.records[-1]["status"] & mask == mask:
                return True
        return False

    def mean_f_lo(self, periods):
        values = [r["f_lo"] for r in self.records[-periods:] if "f_lo" in r]
        if len(values) < periods:
            raise AssertionError("the plant ran for fewer periods than the average needs")
        return sum(values) / len(values)

    def word(self):
        return int(self.dut.dut.handshake.fb_word.value) & (1 << 25) - 1

    def check_phase_locked(self, since, label):
        """Every period since the index has its fb edge within PHASE_LIMIT_PS of the reference edge."""
        closed = [r for r in self.records[since:] if "fb_offset" in r]
        assert closed, f"{label}: the plant did not run"
        for r in closed:
            offset = r["fb_offset"]
            assert offset is not None and abs(offset) * 1e12 < PHASE_LIMIT_PS, (
                f"{label}: fb edge {'missing' if offset is None else f'{offset * 1e9:+.0f} ns from the reference'}"
                f" at {(r['time_ps'] - self.started_ps) * 1e-6:.1f} us")

    def seen(self, bit, since=0):
        return any(r["status"] & bit for r in self.records[since:])


current = {}


def traced(case):
    """Writes the records of a failed case to a file of its own in the run folder."""

    @functools.wraps(case)
    async def wrapper(dut, **arguments):
        try:
            await case(dut, **arguments)
        except BaseException:
            bench = current.get("bench")
            if bench is not None:
                name = "_".join([case.__name__] + [str(v) for v in arguments.values()])
                with open(f"records_{name}.json", "w") as out:
                    json.dump(bench.records, out)
            raise
        finally:
            current.clear()

    return wrapper


async def start(dut, plant, control=RUN, writes=()):
    bench = Bench(dut, plant)
    current["bench"] = bench
    await bench.reset()
    cocotb.start_soon(bench.run())
    for address, value in writes:
        await bench.write(address, value)
    await bench.write(CONTROL, control)
    return bench


def new_synth(corner, factor=1.0):
    plant = PLANTS[corner]
    if factor != 1.0:
        plant = scaled_plant(plant, factor)
    return synth_module.Synth(plant, seed=1, dither=True, cancel=True)


def check_precharge(bench, label):
    """The precharge must be held through band search and trim, for at least PRECHARGE_US, until the loop closes."""
    forced = [r for r in bench.records if r.get("force")]
    assert forced, f"{label}: no forced voltage was seen"
    assert all(r["pchg"] for r in forced), f"{label}: a forced voltage was counted without the precharge"
    held = [r["time_ps"] for r in bench.records if r.get("pchg")]
    span_us = (held[-1] - held[0]) * 1e-6 + REF_PS * 1e-6
    assert span_us >= PRECHARGE_US, f"{label}: precharge held for only {span_us:.1f} us"
    closed = [r for r in bench.records if "force" in r and r["force"] is None]
    assert closed and not any(r["pchg"] for r in closed), f"{label}: the loop ran closed with the precharge on"


async def lock_and_settle(bench, word, label):
    """Lock with calibration, then the word and the phase held while the loop settles and a window more."""
    locked = await bench.until(LOCKED | CAL_DONE, LOCK_TIMEOUT_PERIODS)
    status = bench.status()
    assert not status & CAL_FAILED, f"{label}: calibration failed"
    assert locked, f"{label}: no lock within {LOCK_TIMEOUT_PERIODS} reference periods (status {status:04b})"
    lock_us = (bench.records[-1]["time_ps"] - bench.started_ps) * 1e-6
    mark = len(bench.records)
    await bench.periods_elapse(SETTLE_AFTER_LOCK + SETTLED_PERIODS)
    assert bench.word() == word, f"{label}: the modulator runs on word {bench.word()}, not {word}"
    bench.check_phase_locked(mark, label)
    icp = await bench.read(ICP)
    assert 8 <= icp <= 63, f"{label}: pump code {icp} outside 8 to 63"
    check_precharge(bench, label)
    assert not bench.seen(LOST), f"{label}: lost lock asserted"
    error = bench.mean_f_lo(SETTLED_PERIODS) - lo_hz(word)
    cocotb.log.info(f"{label}: locked {lock_us:.0f} us after reset, pump code {icp}, "
                    f"model LO {error:+.0f} Hz from the word over the last {SETTLED_PERIODS} periods")


# cold start and the channels' edges, transmit and receive

CHANNELS = {
    "default_tx": (CHANNEL_DEFAULT, 1),
    "low_tx": (channel_word(26.957), 1),
    "high_tx": (channel_word(27.283), 1),
    "low_rx": (channel_word(26.957), 0),
    "high_rx": (channel_word(27.283), 0),
}


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, channel=list(CHANNELS))
@traced
async def cold_start(dut, corner, channel):
    word, mode = CHANNELS[channel]
    bench = await start(dut, new_synth(corner), writes=[(CHANNEL, word), (MODE, mode)])
    await lock_and_settle(bench, word_for(word, mode), f"{corner} {channel}")


# calibration results held and written back, then a restart without search or trim

@cocotb.test()
@traced
async def held_codes(dut):
    bench = await start(dut, new_synth("typical"), writes=[(MODE, 1)])
    await lock_and_settle(bench, word_for(CHANNEL_DEFAULT, 1), "search and trim")
    band = await bench.read(BAND)
    icp = await bench.read(ICP)
    await bench.write(CONTROL, RUN | HOLD_BAND | HOLD_PUMP)
    await bench.write(BAND, band)
    await bench.write(ICP, icp)
    mark = len(bench.records)
    await bench.write(CONTROL, RUN | HOLD_BAND | HOLD_PUMP | START)
    bench.records = bench.records[mark:]
    await lock_and_settle(bench, word_for(CHANNEL_DEFAULT, 1), "held codes")
    codes = {r["code"] for r in bench.records if "code" in r}
    assert codes == {band}, f"the VCO saw codes {sorted(codes)} with the band held at {band:#04x}"
    assert await bench.read(ICP) == icp, "the held pump code changed"


# TX/RX switch: a step of the word by the receive offset, lock held

@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
@traced
async def tx_rx_switch(dut, corner):
    bench = await start(dut, new_synth(corner), writes=[(MODE, 1)])
    await lock_and_settle(bench, word_for(CHANNEL_DEFAULT, 1), f"{corner} transmit")
    for mode, name in ((0, "receive"), (1, "transmit")):
        mark = len(bench.records)
        await bench.write(MODE, mode)
        await bench.periods_elapse(SWITCH_PERIODS)
        label = f"{corner} {name}"
        assert bench.word() == word_for(CHANNEL_DEFAULT, mode), f"{label}: the word did not follow the mode"
        assert not bench.seen(LOST, mark), f"{label}: lost lock asserted after the switch"
        assert bench.status() & LOCKED, f"{label}: not locked {SWITCH_PERIODS // 2} us after the switch"
        bench.check_phase_locked(len(bench.records) - SETTLED_PERIODS, label)
        error = bench.mean_f_lo(SETTLED_PERIODS) - lo_hz(word_for(CHANNEL_DEFAULT, mode))
        cocotb.log.info(f"{label}: model LO {error:+.0f} Hz from the word, {SWITCH_PERIODS // 2} us after the switch")


# transmit FSK at 4.8 kbit/s with the default deviation

BIT_PERIODS = 417
SWITCH_PERIODS = 400
FSK_BITS = [1, 0, 0, 1, 0, 1, 1, 0]


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
@traced
async def fsk(dut, corner):
    bench = await start(dut, new_synth(corner), writes=[(MODE, 1)])
    await lock_and_settle(bench, word_for(CHANNEL_DEFAULT, 1), f"{corner} carrier")
    mark = len(bench.records)
    errors = []
    for number, bit in enumerate(FSK_BITS):
        bench.dut.data.value = bit
        begin = len(bench.records)
        await bench.periods_elapse(BIT_PERIODS // 4)
        label = f"{corner} bit {number}"
        assert bench.word() == word_for(CHANNEL_DEFAULT, 1, bit), f"{label}: the word did not follow the data"
        await bench.periods_elapse(BIT_PERIODS - BIT_PERIODS // 4)
        middle = bench.records[begin + BIT_PERIODS // 4:begin + 3 * BIT_PERIODS // 4]
        measured = sum(r["f_lo"] for r in middle) / len(middle) - lo_hz(CHANNEL_DEFAULT)
        expected = lo_hz(word_for(CHANNEL_DEFAULT, 1, bit)) - lo_hz(CHANNEL_DEFAULT)
        errors.append(100 * (measured / expected - 1))
    bench.check_phase_locked(mark, corner)
    assert not bench.seen(LOST, mark), f"{corner}: lost lock asserted during FSK"
    cocotb.log.info(f"{corner}: model deviation error over the middle half of each bit, "
                    + " ".join(f"{e:+.1f}%" for e in errors))


# R6: lock held for 1 ms with dither and cancellation

@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
@traced
async def lock_held(dut, corner):
    bench = await start(dut, new_synth(corner), writes=[(MODE, 1)])
    await lock_and_settle(bench, word_for(CHANNEL_DEFAULT, 1), f"{corner} lock")
    mark = len(bench.records)
    await bench.periods_elapse(2000)
    dropped = [r["time_ps"] for r in bench.records[mark:] if not r["status"] & LOCKED]
    assert not bench.seen(LOST, mark), f"{corner}: lost lock asserted while locked"
    assert not dropped, f"{corner}: locked fell at {dropped[0] * 1e-6:.1f} us"
    bench.check_phase_locked(mark, corner)


# R7: calibration that can't succeed, and a first count above 255

async def expect_failure(dut, factor, label):
    bench = await start(dut, new_synth("typical", factor), writes=[(MODE, 1)])
    failed = await bench.until(CAL_FAILED, FAIL_TIMEOUT_PERIODS)
    assert failed, f"{label}: calibration did not fail (status {bench.status():04b})"
    assert not bench.seen(CAL_DONE) and not bench.seen(LOCKED), f"{label}: done or locked was shown"
    assert not int(dut.pump_en.value), f"{label}: the pump runs after the failure"
    return bench


@cocotb.test()
@traced
async def target_below_band_0(dut):
    bench = await expect_failure(dut, 2.5, "VCO 2.5 times fast")
    band = await bench.read(BAND)
    assert band == 0, f"the failed search ended at code {band:#04x}, not at the lowest band"


@cocotb.test()
@traced
async def target_above_band_31(dut):
    bench = await expect_failure(dut, 0.4, "VCO 0.4 times fast")
    band = await bench.read(BAND)
    assert band == 0x7F, f"the failed search ended at code {band:#04x}, not at the highest band"


@cocotb.test()
@traced
async def first_count_above_255(dut):
    bench = await start(dut, new_synth("typical", 1.5), writes=[(MODE, 1)])
    await lock_and_settle(bench, word_for(CHANNEL_DEFAULT, 1), "VCO 1.5 times fast")
    first = next(r for r in bench.records if r.get("code") == 0x50 and r.get("lo_edges"))
    assert 16 * first["lo_edges"] > 255, f"the first count is only about {16 * first['lo_edges']}"


# L1: a steady 0.5% frequency error never shows lock

@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
@traced
async def steady_error(dut, corner):
    plant = StuckTune(new_synth(corner), 0.995 * lo_hz(word_for(CHANNEL_DEFAULT, 1)))
    bench = await start(dut, plant, writes=[(MODE, 1)])
    done = await bench.until(CAL_DONE, FAIL_TIMEOUT_PERIODS)
    assert done, f"{corner}: calibration did not finish"
    mark = len(bench.records)
    await bench.periods_elapse(2000)
    assert not bench.seen(LOCKED, mark), f"{corner}: lock shown with the LO 0.5% off"
