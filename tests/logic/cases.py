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

from model import calibration, sequence

with open(os.environ["LOGIC_PLANTS"]) as plants_file:
    PLANTS = json.load(plants_file)
CORNERS = ["typical", "slow", "fast"]
synth_module = importlib.import_module(os.environ.get("LOGIC_SYNTH", "model.pll"))

# The fault test runs the loss cases for their loss checks alone and turns this off; the bench
# always compares.
COMPARE_TIME = os.environ.get("LOGIC_COMPARE_TIME", "1") != "0"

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

# sequencer states and counter phases, in the order of their enums
OFF, BIAS, SEARCH, NEIGHBOUR, PICK, EDGE, TRIM, TRIM_LOW, TRIM_HIGH, DIVIDE, CLOSED, FAILED = range(12)
STATE_NAMES = ["OFF", "BIAS", "SEARCH", "NEIGHBOUR", "PICK", "EDGE", "TRIM", "TRIM_LOW", "TRIM_HIGH", "DIVIDE",
               "CLOSED", "FAILED"]
PHASE_NAMES = ["decide", "settle", "gate", "drain"]

# Two counts of the same plant can differ by one, which moves the pump code by up to one at the trim
# steps seen (66 to 90 counts). The RTL's time to calibration done may differ from the model's by two
# cycles for the clock crossing of the LO count.
SEARCH_PERIODS = 16
COUNT_TOLERANCE = 1
CODE_TOLERANCE = 1
TIME_TOLERANCE = 2
VTUNE_RANGE = (0.70, 1.00)

# loss of lock, the lock time-out and a stopped LO, in reference cycles
WINDOW = 64
LOCK_TIMEOUT_CYCLES = 8 * WINDOW
CALIBRATION_BOUND = 400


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
        # a recalibration starts the held edges afresh when the loop closes again
        if self.synth.force is not None:
            self.next_edge = None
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


class HeldOff(StuckTune):
    """The plain plant until holding is set; then the closed loop's LO is held at f_lo like StuckTune's."""

    def __init__(self, synth, f_lo):
        super().__init__(synth, f_lo)
        object.__setattr__(self, "holding", False)

    def period(self, p, q):
        if not self.holding:
            self.next_edge = None
            return self.synth.period(p, q)
        return super().period(p, q)


def period_without_reference(synth, p, q):
    """One period of the plant in which its detector sees the feedback edges and no reference edge."""
    edge = synth._edge
    synth._edge = lambda sign: edge(sign) if sign < 0 else None
    try:
        return synth.period(p, q)
    finally:
        del synth._edge


def plant_count(synth, code, force, periods):
    """lo_dig edges over periods at a code and forced voltage, from the plant's own tune curve."""
    synth.coarse, synth.band = code >> 5, code & 31
    return periods * synth.vco(synth.forced[force])[0] / 2 / REF_HZ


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

    def __init__(self, dut, plant, fresh):
        self.dut = dut
        self.synth = plant
        self.fresh = fresh
        self.channel = CHANNEL_DEFAULT
        self.writing = False
        self.records = []
        self.counts = []
        self.calibrations = []
        self.misses = []
        self.slot = 0
        self.periods = 0
        self.fb_queue = collections.deque()
        self.last_edge = 0
        self.started_ps = 0
        self.fired = 0
        self.reference = True
        self.lo_running = True
        self.last_state = OFF
        self.last_done = 0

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

    def miss(self, text):
        """A check whose failure is reported at the end of the case, so that the case's other checks still run."""
        cocotb.log.error(text)
        self.misses.append(text)

    def track(self, record):
        """Sequencer state, counter phase, each count's answer and each calibration's span."""
        dut = self.dut
        state = int(dut.dut.control.state.value)
        done = int(dut.dut.control.cal_done.value)
        record.update(state=state, phase=int(dut.dut.counter.phase.value), done=done)
        index = len(self.records)
        if int(dut.dut.counter.done.value):
            self.counts.append({"index": index, "state": state, "code": int(dut.dut.control.vco_code.value),
                                "force": ("lo" if int(dut.frc_lo.value) else "hi" if int(dut.frc_hi.value)
                                          else "mid" if int(dut.frc_mid.value) else None),
                                "count": int(dut.dut.counter.count.value)})
        if state == BIAS and self.last_state != BIAS:
            self.calibrations.append({"start": index, "start_ps": record["time_ps"], "end": None})
        if done and not self.last_done and self.calibrations and self.calibrations[-1]["end"] is None:
            span = self.calibrations[-1]
            span["end"] = index
            span["cycles"] = (record["time_ps"] - span["start_ps"]) // REF_PS
        self.last_state, self.last_done = state, done

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.ref_base)
            dut.ref_run.value = int(self.reference)
            now = round(get_sim_time("ps"))
            record = {"time_ps": now, "status": None if self.writing else int(dut.read_data.value) & 15,
                      "reference": self.reference}
            self.track(record)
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
                if self.reference:
                    result = synth.period(int(dut.p.value), dut.q.value.to_signed())
                else:
                    result = period_without_reference(synth, int(dut.p.value), dut.q.value.to_signed())
                self.periods += 1
                if not self.lo_running:
                    result = dict(result, lo_edges=0)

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
            await FallingEdge(self.dut.ref_base)

    async def until(self, mask, periods, clear=0):
        """Wait until every bit of mask is set and every bit of clear is clear in status, at most periods;
        return whether it happened."""
        for _ in range(periods):
            await FallingEdge(self.dut.ref_base)
            status = self.records[-1]["status"] if self.records else 0
            if status & mask == mask and not status & clear:
                return True
        return False

    def index_of(self, bit, since=0):
        """Index of the first record since the index whose status has the bit, or None."""
        return next((k for k in range(since, len(self.records)) if self.records[k]["status"] & bit), None)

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

    def analog_off(self):
        dut = self.dut
        return not any(int(getattr(dut, name).value) for name in ("en", "pump_en", "pchg", "frc_lo", "frc_mid", "frc_hi"))


current = {}


def traced(case):
    """Writes the records of a failed case to a file of its own in the run folder."""

    @functools.wraps(case)
    async def wrapper(dut, **arguments):
        try:
            await case(dut, **arguments)
            bench = current.get("bench")
            if bench is not None and bench.misses:
                raise AssertionError("; ".join(bench.misses))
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


async def start(dut, corner, factor=1.0, wrap=None, control=RUN, writes=()):
    """The plant of a corner, its VCO scaled by factor and wrapped if asked; reset, the writes, then the control word."""
    plant = new_synth(corner, factor)
    if wrap is not None:
        plant = wrap(plant)
    bench = Bench(dut, plant, lambda: new_synth(corner, factor))
    current["bench"] = bench
    await bench.reset()
    cocotb.start_soon(bench.run())
    for address, value in writes:
        if address == CHANNEL:
            bench.channel = value
        await bench.write(address, value)
    await bench.write(CONTROL, control)
    return bench


def new_synth(corner, factor=1.0):
    plant = PLANTS[corner]
    if factor != 1.0:
        plant = scaled_plant(plant, factor)
    return synth_module.Synth(plant, seed=1, dither=True, cancel=True)


def check_precharge(bench, label, since=0):
    """The precharge must be held through band search and trim, for at least PRECHARGE_US, until the loop closes."""
    records = bench.records[since:]
    forced = [r for r in records if r.get("force")]
    assert forced, f"{label}: no forced voltage was seen"
    assert all(r["pchg"] for r in forced), f"{label}: a forced voltage was counted without the precharge"
    held = [r["time_ps"] for r in records if r.get("pchg")]
    span_us = (held[-1] - held[0]) * 1e-6 + REF_PS * 1e-6
    assert span_us >= PRECHARGE_US, f"{label}: precharge held for only {span_us:.1f} us"
    closed = [r for r in records if "force" in r and r["force"] is None]
    assert closed and not any(r["pchg"] for r in closed), f"{label}: the loop ran closed with the precharge on"


def calibration_cycles(records, span):
    """Reference cycles of one calibration by sequencer state, and by counter phase."""
    if span.get("end") is None or not 0 <= span["start"] < span["end"] <= len(records):
        raise ValueError(f"no finished calibration spans records {span.get('start')} to {span.get('end')}")
    by_state, by_phase = collections.Counter(), collections.Counter()
    for record in records[span["start"]:span["end"]]:
        by_state[STATE_NAMES[record["state"]]] += 1
        by_phase[PHASE_NAMES[record["phase"]]] += 1
    return by_state, by_phase


def nearest_band(counts, target):
    """The code whose count, in sixteenths, is nearest the target, the lower code on a tie."""
    if not counts:
        raise ValueError("no count to pick a band from")
    return min(sorted(counts), key=lambda code: abs(16 * counts[code] - target))


async def check_calibration(bench, label):
    """What the last calibration found, against the plant's own counts, the RTL's formula and the model."""
    spans = [span for span in bench.calibrations if span["end"] is not None]
    assert spans, f"{label}: no calibration finished"
    span = spans[-1]
    counts = [c for c in bench.counts if span["start"] <= c["index"] <= span["end"]]
    target = calibration.target16(bench.channel, IF_OFFSET_DEFAULT)
    band = await bench.read(BAND)
    icp = await bench.read(ICP)
    plant = bench.fresh()

    # band: each middle-voltage count within a count of the plant's own, and the pick the nearest
    # of the counted bands of its coarse range, the lower one on a tie
    searched = {}
    for c in counts:
        if c["state"] in (SEARCH, NEIGHBOUR):
            own = plant_count(plant, c["code"], "mid", SEARCH_PERIODS)
            if abs(c["count"] - own) > COUNT_TOLERANCE:
                bench.miss(f"{label}: code {c['code']:#04x} counted {c['count']}, the plant's own count is {own:.1f}")
            if c["code"] >> 5 == band >> 5:
                searched[c["code"]] = c["count"]
    if not searched:
        bench.miss(f"{label}: no count at the middle voltage in the picked band's coarse range")
    else:
        nearest = nearest_band(searched, target)
        if band != nearest:
            bench.miss(f"{label}: band {band:#04x} picked, the counted band nearest the target {target} is "
                       f"{nearest:#04x} ({', '.join(f'{k:#04x}: {v}' for k, v in sorted(searched.items()))})")

    # pump code from the RTL's own trim counts
    trims = {c["state"]: c["count"] for c in counts if c["state"] in (TRIM_LOW, TRIM_HIGH)}
    if set(trims) != {TRIM_LOW, TRIM_HIGH}:
        bench.miss(f"{label}: the trim counts were not both seen")
        return
    formula = calibration.pump_code(trims[TRIM_LOW], trims[TRIM_HIGH])
    if icp != formula:
        bench.miss(f"{label}: pump code {icp}, the formula on the RTL's counts {trims[TRIM_LOW]} and "
                   f"{trims[TRIM_HIGH]} gives {formula}")

    # the model's calibration of a copy of the plant, run as the RTL's sequence
    try:
        model = sequence.calibrate(bench.fresh(), channel=bench.channel, if_offset=IF_OFFSET_DEFAULT)
    except calibration.CalibrationFailed as error:
        bench.miss(f"{label}: the model's calibration of the same plant failed: {error}")
        return
    # The two runs' counts can differ by one, which may turn a near tie the other way; a different band
    # is accepted only when the plant's own counts put the two within a count of the target's distance.
    if model["code"] != band:
        ours, theirs = (abs(16 * plant_count(plant, code, "mid", SEARCH_PERIODS) - target) / 16
                        for code in (band, model["code"]))
        if abs(ours - theirs) > COUNT_TOLERANCE:
            bench.miss(f"{label}: band {band:#04x} {ours:.2f} counts from the target, the model's calibration "
                       f"picked {model['code']:#04x} {theirs:.2f} counts from it")
    if abs(model["icp"] - icp) > CODE_TOLERANCE:
        bench.miss(f"{label}: pump code {icp}, the model's calibration gives {model['icp']} "
                   f"(trim step {trims[TRIM_HIGH] - trims[TRIM_LOW]} against {model['trim_high'] - model['trim_low']})")
    cocotb.log.info(f"{label}: band {band:#04x}, pump code {icp} from trim counts {trims[TRIM_LOW]} and "
                    f"{trims[TRIM_HIGH]}; the model's calibration gives {model['code']:#04x} and {model['icp']}")


def check_time(bench, label):
    """Reference cycles from leaving OFF to cal_done, against the model's calibration of a copy of the plant."""
    span = bench.calibrations[0] if bench.calibrations else None
    if span is None or span["end"] is None:
        bench.miss(f"{label}: the first calibration did not finish")
        return
    by_state, by_phase = calibration_cycles(bench.records, span)
    cocotb.log.info(f"{label}: calibration took {span['cycles']} reference cycles; by state "
                    + ", ".join(f"{name} {by_state[name]}" for name in STATE_NAMES if by_state[name])
                    + "; by counter phase " + ", ".join(f"{name} {by_phase[name]}" for name in PHASE_NAMES))
    if not COMPARE_TIME:
        cocotb.log.info(f"{label}: calibration time not compared with the model in this run")
        return
    try:
        model = sequence.calibrate(bench.fresh(), channel=bench.channel, if_offset=IF_OFFSET_DEFAULT)
    except Exception as error:
        bench.miss(f"{label}: the model's calibration of the same plant failed: {error!r}")
        return
    expected = model.get("cycles_to_done")
    if expected is None:
        bench.miss(f"{label}: the model's calibration gives no cycles_to_done, so its time can't be compared "
                   f"with the RTL's {span['cycles']} cycles")
    elif abs(span["cycles"] - expected) > TIME_TOLERANCE:
        bench.miss(f"{label}: calibration took {span['cycles']} reference cycles, the model's {expected}")


async def lock_and_settle(bench, word, label, since=0, lost_allowed=False, calibrates=True):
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
    settled = bench.records[-SETTLED_PERIODS:]
    vtune = sum(r["vtune"] for r in settled) / len(settled)
    icp = await bench.read(ICP)
    assert 8 <= icp <= 63, f"{label}: pump code {icp} outside 8 to 63"
    check_precharge(bench, label, since)
    if not lost_allowed:
        assert not bench.seen(LOST), f"{label}: lost lock asserted"
    if not VTUNE_RANGE[0] <= vtune <= VTUNE_RANGE[1]:
        bench.miss(f"{label}: settled tune voltage {vtune:.3f} V outside {VTUNE_RANGE[0]:.2f} to {VTUNE_RANGE[1]:.2f} V")
    if calibrates:
        await check_calibration(bench, label)
        if since == 0:
            check_time(bench, label)
    error = bench.mean_f_lo(SETTLED_PERIODS) - lo_hz(word)
    cocotb.log.info(f"{label}: locked {lock_us:.0f} us after reset, pump code {icp}, tune {vtune:.3f} V, "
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
    bench = await start(dut, corner, writes=[(CHANNEL, word), (MODE, mode)])
    await lock_and_settle(bench, word_for(word, mode), f"{corner} {channel}")


# calibration results held and written back, then a restart without search or trim

@cocotb.test()
@traced
async def held_codes(dut):
    bench = await start(dut, "typical", writes=[(MODE, 1)])
    await lock_and_settle(bench, word_for(CHANNEL_DEFAULT, 1), "search and trim")
    band = await bench.read(BAND)
    icp = await bench.read(ICP)
    await bench.write(CONTROL, RUN | HOLD_BAND | HOLD_PUMP)
    await bench.write(BAND, band)
    await bench.write(ICP, icp)
    mark = len(bench.records)
    await bench.write(CONTROL, RUN | HOLD_BAND | HOLD_PUMP | START)
    await lock_and_settle(bench, word_for(CHANNEL_DEFAULT, 1), "held codes", since=mark, calibrates=False)
    codes = {r["code"] for r in bench.records[mark:] if "code" in r}
    assert codes == {band}, f"the VCO saw codes {sorted(codes)} with the band held at {band:#04x}"
    assert await bench.read(ICP) == icp, "the held pump code changed"


# TX/RX switch: a step of the word by the receive offset, lock held

@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
@traced
async def tx_rx_switch(dut, corner):
    bench = await start(dut, corner, writes=[(MODE, 1)])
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
    bench = await start(dut, corner, writes=[(MODE, 1)])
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
    bench = await start(dut, corner, writes=[(MODE, 1)])
    await lock_and_settle(bench, word_for(CHANNEL_DEFAULT, 1), f"{corner} lock")
    mark = len(bench.records)
    await bench.periods_elapse(2000)
    dropped = [r["time_ps"] for r in bench.records[mark:] if not r["status"] & LOCKED]
    assert not bench.seen(LOST, mark), f"{corner}: lost lock asserted while locked"
    assert not dropped, f"{corner}: locked fell at {dropped[0] * 1e-6:.1f} us"
    bench.check_phase_locked(mark, corner)


# R7: calibration that can't succeed, and a first count above 255

async def expect_failure(dut, factor, label):
    bench = await start(dut, "typical", factor, writes=[(MODE, 1)])
    failed = await bench.until(CAL_FAILED, FAIL_TIMEOUT_PERIODS)
    assert failed, f"{label}: calibration did not fail (status {bench.status():04b})"
    assert not bench.seen(CAL_DONE) and not bench.seen(LOCKED), f"{label}: done or locked was shown"
    assert bench.analog_off(), f"{label}: an analog block, the pump or a forced voltage is on after the failure"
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
    bench = await start(dut, "typical", 1.5, writes=[(MODE, 1)])
    await lock_and_settle(bench, word_for(CHANNEL_DEFAULT, 1), "VCO 1.5 times fast")
    first = next(r for r in bench.records if r.get("code") == 0x50 and r.get("lo_edges"))
    assert 16 * first["lo_edges"] > 255, f"the first count is only about {16 * first['lo_edges']}"


# L1: a steady 0.5% frequency error never shows lock

@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
@traced
async def steady_error(dut, corner):
    f_lo = 0.995 * lo_hz(word_for(CHANNEL_DEFAULT, 1))
    bench = await start(dut, corner, wrap=lambda synth: StuckTune(synth, f_lo), writes=[(MODE, 1)])
    done = await bench.until(CAL_DONE, FAIL_TIMEOUT_PERIODS)
    assert done, f"{corner}: calibration did not finish"
    check_time(bench, corner)
    mark = len(bench.records)
    await bench.periods_elapse(2000)
    assert not bench.seen(LOCKED, mark), f"{corner}: lock shown with the LO 0.5% off"


# loss of lock: sticky status, precharge back on, recalibration and relock

# The detector sums a 0.5% error at 0.32 feedback edges a window and reports loss at two, which
# takes seven windows and part of the one in progress.
HELD_OFF_BOUND = 8 * WINDOW
# ten periods without a reference edge, then the rest of the window that holds them
REFERENCE_STOP_CYCLES = 10
REFERENCE_STOP_BOUND = REFERENCE_STOP_CYCLES + WINDOW


async def relock(bench, lost_at, word, label):
    """After lost lock at a record: the precharge back on, recalibration and relock with the lost status
    held, then the status cleared by a write of its bit."""
    await lock_and_settle(bench, word, f"{label} relock", since=lost_at, lost_allowed=True)
    records = bench.records[lost_at:]
    assert any(r.get("pchg") for r in records), f"{label}: the precharge did not come back on after the loss"
    assert any(span["start"] >= lost_at and span["end"] is not None for span in bench.calibrations), (
        f"{label}: no recalibration after the loss")
    fallen = next((r for r in records if not r["status"] & LOST), None)
    assert fallen is None, (f"{label}: the lost status fell "
                            f"{(fallen['time_ps'] - records[0]['time_ps']) // REF_PS} cycles after the loss, unwritten")
    await bench.write(STATUS, LOST)
    await bench.periods_elapse(2)
    status = bench.status()
    assert not status & LOST, f"{label}: the lost status is still set after its write"
    assert status & LOCKED, f"{label}: not locked after the lost status was written"


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
@traced
async def lost_lock_held_off(dut, corner):
    word = word_for(CHANNEL_DEFAULT, 1)
    bench = await start(dut, corner, wrap=lambda synth: HeldOff(synth, 0.995 * lo_hz(word)), writes=[(MODE, 1)])
    await lock_and_settle(bench, word, f"{corner} first lock")
    mark = len(bench.records)
    bench.synth.holding = True
    lost = await bench.until(LOST, 2 * HELD_OFF_BOUND)
    bench.synth.holding = False
    lost_at = len(bench.records) - 1
    assert lost, f"{corner}: no lost lock within {2 * HELD_OFF_BOUND} cycles of the LO held 0.5% off"
    cycles = lost_at - mark
    cocotb.log.info(f"{corner}: lost lock {cycles} cycles after the LO was held 0.5% off")
    assert cycles <= HELD_OFF_BOUND, f"{corner}: lost lock took {cycles} cycles, more than {HELD_OFF_BOUND}"
    await relock(bench, lost_at, word, corner)


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
@traced
async def reference_stops(dut, corner):
    word = word_for(CHANNEL_DEFAULT, 1)
    bench = await start(dut, corner, writes=[(MODE, 1)])
    await lock_and_settle(bench, word, f"{corner} first lock")
    mark = len(bench.records)
    bench.reference = False
    await bench.periods_elapse(REFERENCE_STOP_CYCLES)
    bench.reference = True
    lost = await bench.until(LOST, 2 * REFERENCE_STOP_BOUND)
    lost_at = len(bench.records) - 1
    stopped = sum(not r["reference"] for r in bench.records[mark:])
    assert stopped == REFERENCE_STOP_CYCLES, f"{corner}: the reference stopped for {stopped} cycles"
    assert lost, f"{corner}: no lost lock within {2 * REFERENCE_STOP_BOUND} cycles of the reference stopping"
    cycles = lost_at - mark
    cocotb.log.info(f"{corner}: lost lock {cycles} cycles after the reference stopped")
    assert cycles <= REFERENCE_STOP_BOUND, f"{corner}: lost lock took {cycles} cycles, more than {REFERENCE_STOP_BOUND}"
    await relock(bench, lost_at, word, corner)


# the lock time-out: two calibrations, then failure after the retry

NEVER_LOCK_BOUND = 2 * (CALIBRATION_BOUND + LOCK_TIMEOUT_CYCLES)


@cocotb.test()
@traced
async def never_locks(dut):
    f_lo = 0.995 * lo_hz(word_for(CHANNEL_DEFAULT, 1))
    bench = await start(dut, "typical", wrap=lambda synth: StuckTune(synth, f_lo), writes=[(MODE, 1)])
    failed = await bench.until(CAL_FAILED, NEVER_LOCK_BOUND + 4 * WINDOW)
    assert failed, f"calibration did not fail within {NEVER_LOCK_BOUND + 4 * WINDOW} cycles (status {bench.status():04b})"
    enabled = bench.calibrations[0]["start"]
    cycles = len(bench.records) - 1 - enabled
    dones = sum(1 for a, b in zip(bench.records[enabled:], bench.records[enabled + 1:]) if b["done"] and not a["done"])
    cocotb.log.info(f"calibration failed {cycles} cycles after enable, done {dones} times before")
    assert dones == 2, f"calibration was done {dones} times before it failed, not twice"
    assert cycles <= NEVER_LOCK_BOUND, f"calibration failed after {cycles} cycles, more than {NEVER_LOCK_BOUND}"
    assert not bench.seen(LOCKED), "lock shown with the LO 0.5% off"
    await bench.periods_elapse(2)
    assert bench.analog_off(), "an analog block, the pump or a forced voltage is on after the failure"
    check_time(bench, "never locks")


# lo_dig stopping inside a count

# The first count's drain times out after 16 cycles and answers zero. Every later count sees no gate and
# answers zero at once, so the search runs to band 31, whose count at the high voltage fails. That is
# half a gate and the drain, then seven counts of about 21 cycles.
LO_STOP_BOUND = 200


async def until_gate(bench, periods):
    for _ in range(periods):
        await FallingEdge(bench.dut.ref_base)
        if bench.records and bench.records[-1]["phase"] == PHASE_NAMES.index("gate"):
            return True
    return False


async def lo_stopped_in_first_gate(dut):
    """A bench at typical whose lo_dig stops halfway through the first count's gate."""
    bench = await start(dut, "typical", writes=[(MODE, 1)])
    assert await until_gate(bench, 100), "the first count's gate did not open"
    await bench.periods_elapse(SEARCH_PERIODS // 2)
    bench.lo_running = False
    return bench


@cocotb.test()
@traced
async def lo_stops_in_search(dut):
    bench = await lo_stopped_in_first_gate(dut)
    stopped_at = len(bench.records)
    failed = await bench.until(CAL_FAILED, 2 * LO_STOP_BOUND)
    assert failed, f"calibration did not fail within {2 * LO_STOP_BOUND} cycles of lo_dig stopping"
    cycles = len(bench.records) - 1 - stopped_at
    cocotb.log.info(f"calibration failed {cycles} cycles after lo_dig stopped; counts "
                    + " ".join(str(c["count"]) for c in bench.counts))
    assert cycles <= LO_STOP_BOUND, f"calibration failed {cycles} cycles after lo_dig stopped, more than {LO_STOP_BOUND}"
    assert not bench.seen(CAL_DONE), "calibration was done with lo_dig stopped"
    await bench.periods_elapse(2)
    assert bench.analog_off(), "an analog block, the pump or a forced voltage is on after the failure"


@cocotb.test()
@traced
async def count_restarts_from_zero(dut):
    bench = await lo_stopped_in_first_gate(dut)
    for _ in range(100):
        await bench.periods_elapse(1)
        if bench.counts:
            break
    assert bench.counts and bench.counts[0]["count"] == 0, "the count that lo_dig stopped in did not answer zero"

    # lo_dig comes back halfway through the next gate
    assert await until_gate(bench, 100), "the second count's gate did not open"
    await bench.periods_elapse(SEARCH_PERIODS // 2)
    bench.lo_running = True
    resumed_at = len(bench.records)
    for _ in range(100):
        await bench.periods_elapse(1)
        if len(bench.counts) > 1:
            break
    assert len(bench.counts) > 1, "the second count did not answer"
    gate = [r for r in bench.records[resumed_at:] if r["phase"] == PHASE_NAMES.index("gate")]
    edges = sum(r["lo_edges"] for r in gate)

    # up to one period of edges either way for the gate's place in the bench's periods, and three for
    # the synchroniser
    slack = max(r["lo_edges"] for r in gate) + 3
    count = bench.counts[1]["count"]
    cocotb.log.info(f"the count after lo_dig resumed is {count}, with {edges} edges in the open gate")
    assert abs(count - edges) <= slack, f"the count after lo_dig resumed is {count}, not {edges} within {slack}"
