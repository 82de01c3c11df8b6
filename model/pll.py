"""Cycle-by-cycle model of the synthesizer: tristate detector, pump and dac into the loop filter, ring vco and divider."""

import math

import numpy as np

REF_HZ = 2e6
T_REF = 1.0 / REF_HZ
CODE_REFERENCE = 32
# the vco period that turns the modulator's carried error into time is the mean of the periods
# before the feedback edge, as the settling run takes it from its clock edges
PERIOD_MEAN_CYCLES = 8
TRAIL_STEPS = 64


def phi1(lam, h):
    """Integral of exp(lam t) from 0 to h."""
    x = lam * h
    if abs(x) < 1e-8:
        return h * (1.0 + 0.5 * x)
    return math.expm1(x) / lam


def phi2(lam, h):
    """Integral of phi1(lam, t) from 0 to h."""
    x = lam * h
    if abs(x) < 1e-4:
        return h * h * (0.5 + x / 6.0 + x * x / 24.0)
    return (phi1(lam, h) - h) / lam


class Network:
    """Node voltages of a linear RC network, dv/dt = A v + g, solved in its modes."""

    def __init__(self, a_matrix):
        lam, vectors = np.linalg.eig(a_matrix)
        if np.max(np.abs(lam.imag)) > 1e-9 * np.max(np.abs(lam)):
            raise ValueError("the filter network has complex modes")
        self.lam = [float(x) for x in lam.real]
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)

    def step(self, v, g, h):
        """Voltages after h, and the integral of the voltages over h."""
        z0 = self.inverse @ v
        w = self.inverse @ g
        z = np.empty(3)
        iz = np.empty(3)
        for i, lam in enumerate(self.lam):
            p1 = phi1(lam, h)
            z[i] = math.exp(lam * h) * z0[i] + p1 * w[i]
            iz[i] = p1 * z0[i] + phi2(lam, h) * w[i]
        return self.vectors @ z, self.vectors @ iz


class Loop:
    """The loop filter, C1 in series with R2 and C2 at the pump node, then R3 and C3 to the tune node."""

    ZERO, PUMP, OUT = 0, 1, 2

    def __init__(self, values, precharge_ohm=None):
        r2, c1, c2, r3, c3 = (values[k] for k in ("r2", "c1", "c2", "r3", "c3"))
        self.capacitance = np.array([c1, c2, c3])
        conductance = np.array([[1 / r2, -1 / r2, 0.0],
                                [-1 / r2, 1 / r2 + 1 / r3, -1 / r3],
                                [0.0, -1 / r3, 1 / r3]])
        self.closed = Network(-conductance / self.capacitance[:, None])
        self.precharge_g = None
        if precharge_ohm is not None:
            self.precharge_g = 1.0 / precharge_ohm
            held = conductance + np.diag([0.0, self.precharge_g, self.precharge_g])
            self.precharged = Network(-held / self.capacitance[:, None])

    def drive(self, current, precharge_v=None):
        """The constant part g of dv/dt for a pump current and, while precharging, the precharge voltage."""
        feed = np.array([0.0, current, 0.0])
        if precharge_v is not None:
            feed[1] += self.precharge_g * precharge_v
            feed[2] += self.precharge_g * precharge_v
        return feed / self.capacitance


def tune_curve(volts, hz):
    """Cubic least-squares fit of frequency against tune voltage, extended by straight lines beyond the data."""
    volts = np.asarray(volts, dtype=float)
    coefficients = np.polyfit(volts, np.asarray(hz, dtype=float), 3)
    slope = np.polyder(coefficients)
    low, high = float(volts[0]), float(volts[-1])
    ends = [(low, float(np.polyval(coefficients, low)), float(np.polyval(slope, low))),
            (high, float(np.polyval(coefficients, high)), float(np.polyval(slope, high)))]
    c3, c2, c1, c0 = (float(x) for x in coefficients)

    def curve(v):
        if v < low:
            return ends[0][1] + ends[0][2] * (v - low), ends[0][2]
        if v > high:
            return ends[1][1] + ends[1][2] * (v - high), ends[1][2]
        return ((c3 * v + c2) * v + c1) * v + c0, (3 * c3 * v + 2 * c2) * v + c1

    return curve


class Synth:
    """One reference period a call. The logic sets coarse, band, icp, force and pchg before each period.

    A period spans half a reference period either side of its reference edge. Its feedback edges
    take the divider word p and the dac word q given with it; a second edge in the same period
    (only while the loop is far from lock) keeps p and has no dac word. The caller's modulator
    makes p and q, so dither is taken for the interface only; seed places the vco's starting phase,
    and cancel=False leaves the dac off.
    """

    def __init__(self, params, seed=1, dither=True, cancel=True):
        self.params = params
        self.cancel = cancel
        rng = np.random.default_rng(seed)
        tune = params["tune"]
        pump = params["pump"]
        timing = params["timing"]

        self.forced = {"lo": tune["lo"], "mid": tune["mid"], "hi": tune["hi"]}
        self.force_tau = tune["force_tau_s"]
        self.precharge_v = tune["mid"]
        self.loop = Loop(params["filter"], precharge_ohm=tune["precharge_ohm"])

        self.codes = pump["codes"]
        self.up_a = pump["up_a"]
        self.down_a = pump["down_a"]
        self.pump_volts = pump["volts"]
        self.up_shape = np.asarray(pump["up_volts_a"]) / np.interp(0.85, pump["volts"], pump["up_volts_a"])
        self.down_shape = np.asarray(pump["down_volts_a"]) / np.interp(0.85, pump["volts"], pump["down_volts_a"])
        self.leak = pump["leak_a"]
        # the dac's window charge per word, as a current over its measured window, where the plant has it;
        # else its current held on at each word (the logic bench's plant)
        dac = params.get("dac")
        if dac is not None:
            self.dac_words_measured = np.asarray(dac["words"], dtype=float)
            self.dac_currents = np.asarray(dac["charge_c"], dtype=float) / dac["window_s"]
            self.dac_code = dac["code"]
        elif "dac_words" in pump:
            self.dac_words_measured = np.asarray(pump["dac_words"], dtype=float)
            self.dac_currents = np.asarray(pump["dac_a"], dtype=float)
            self.dac_code = CODE_REFERENCE
        else:
            self.dac_words_measured = np.array([-32.0, 31.0])
            self.dac_currents = pump["dac_slope_a"] * self.dac_words_measured + pump["dac_offset_a"]
            self.dac_code = CODE_REFERENCE

        self.fb_delay = timing["clk_to_fb_s"]
        self.window_delay = timing["win_delay_periods"]
        self.window_length = timing["win_periods"]

        detector = params.get("detector")
        if detector is not None:
            self.correction_offsets = np.asarray(detector["offsets_s"])
            self.correction_charge = np.asarray(detector["correction_c"])
            self.correction_code = detector.get("code", CODE_REFERENCE)
        else:
            self.correction_offsets = None

        self.coarse = 2
        self.band = 16
        self.icp = 32
        self.force = "mid"
        self.pchg = True
        self._curve_key = None

        # state
        self._was_open = True
        self.k = 0
        self.t = -0.5 * T_REF
        self.v = np.zeros(3)
        self.vtune = 0.0
        self.phase = float(rng.uniform(0.0, 2.0))
        self.pfd = 0
        self.pulse_start = None
        self.next_fb = self.phase + 27.0
        self.crossed = None
        self.fb_event = None
        self.dac_on = None
        self.dac_off = None
        self.dac_current = 0.0
        self.ratio = 27
        self.pulses = []
        self.dac_words = []
        self.dac_word = 0
        self.fb_period = None
        self.fb_crossing = None
        self.crossed_at = None
        self.trail = []

    def start_in_lock(self, vtune, fb_offset, coarse, band, icp):
        """Close the loop with every filter node at vtune, and place the next feedback edge at the
        detector fb_offset after this period's reference edge. Call before the first period."""
        self.coarse, self.band, self.icp = int(coarse), int(band), int(icp)
        self.force, self.pchg, self._was_open = None, False, False
        self.v = np.full(3, float(vtune))
        self.vtune = float(vtune)
        self.pfd, self.pulse_start = 0, None
        self.crossed = self.fb_event = None
        # the phase is placed afresh below, so no step before this start can be replayed
        self.trail = []
        self.dac_on = self.dac_off = None
        self.dac_current = 0.0

        # the vco phase that meets the divider's crossing one retiming delay before the edge
        crossing = self.k * T_REF + fb_offset - self.fb_delay
        h = crossing - self.t
        if not 0 < h < T_REF:
            raise ValueError(f"a feedback edge {fb_offset * 1e9:.2f} ns from the reference edge lies outside "
                             "this period")
        _, _, phase_at, _ = self._advance(h)
        self.phase = self.next_fb - phase_at(h)[0]

    # plant pieces

    def vco(self, v):
        key = (self.coarse, self.band)
        if key != self._curve_key:
            surface = self.params["vco"]
            middle = surface["middle_hz"][self.coarse][self.band]
            self._curve = tune_curve(surface["volts"], [middle * r for r in surface["ratios"][self.coarse]])
            self._curve_key = key
        return self._curve(v)

    def pump_current(self, sign, v):
        if sign > 0:
            return float(np.interp(self.icp, self.codes, self.up_a) * np.interp(v, self.pump_volts, self.up_shape))
        if sign < 0:
            return -float(np.interp(self.icp, self.codes, self.down_a) * np.interp(v, self.pump_volts, self.down_shape))
        return 0.0

    def detector_correction(self, width):
        """Measured charge of a pulse pair beyond the pump current times its width, scaled from the
        curve's own pump code to this one."""
        if self.correction_offsets is None:
            return 0.0
        charge = float(np.interp(width, self.correction_offsets, self.correction_charge))
        return charge * self.icp / self.correction_code

    # integration

    def _tune_path(self, h):
        """Tune voltage after h and its integral over h, for the present mode."""
        if self.force is not None:
            target = self.forced[self.force]
            decay = math.exp(-h / self.force_tau)
            return target + (self.vtune - target) * decay, target * h + (self.vtune - target) * self.force_tau * (1 - decay)
        if self.pchg:
            return self.vtune, self.vtune * h
        return None

    def _advance(self, h):
        """Move filter, tune voltage and vco phase by h with the present inputs; returns the phase increment function."""
        closed = self.force is None and not self.pchg
        current = self.leak + self.dac_current
        if closed and self.pfd:
            current += self.pump_current(self.pfd, self.v[Loop.PUMP])
        precharging = self.pchg
        network = self.loop.precharged if precharging else self.loop.closed
        g = self.loop.drive(current, self.precharge_v if precharging else None)
        v0 = self.vtune
        f0, slope = self.vco(v0)

        def phase_at(t):
            if t <= 0:
                return 0.0, v0
            if closed:
                end, integral = network.step(self.v, g, t)
                v_end, v_integral = end[Loop.OUT], integral[Loop.OUT]
            else:
                v_end, v_integral = self._tune_path(t)
            return f0 * t + slope * (v_integral - v0 * t), v_end

        return network, g, phase_at, closed

    def _solve(self, phase_at, need, h, rise):
        """The time within a step of length h at which its phase increment reaches need: Newton's method
        on the vco's frequency, kept inside a bracket that halves when a step leaves it."""
        lo, hi = 0.0, h
        t = h * need / rise if rise > 0 else 0.0
        for _ in range(60):
            value, v_end = phase_at(t)
            if abs(value - need) < 1e-9:
                break
            if value > need:
                hi = t
            else:
                lo = t
            t_new = t - (value - need) / self.vco(v_end)[0]
            t = t_new if lo < t_new < hi else 0.5 * (lo + hi)
            if hi - lo < 1e-16:
                break
        return t

    def _run_until(self, t_stop):
        """Integrate to t_stop, stopping early at a divider crossing; returns the time reached."""
        h = t_stop - self.t
        if h <= 0:
            return self.t
        network, g, phase_at, closed = self._advance(h)
        rise, _ = phase_at(h)
        if self.crossed is None and self.phase + rise >= self.next_fb:
            h = max(self._solve(phase_at, self.next_fb - self.phase, h, rise), 1e-18)
            self.crossed = self.next_fb
            self.crossed_at = self.t + h
            self.fb_event = self.t + h + self.fb_delay
        rise, v_end = phase_at(h)
        # a closed step keeps what its phase depends on; an open one is interpolated
        kept = (network, g, self.v.copy(), self.vtune) if closed else None
        self.trail.append((self.t, self.phase, h, rise, kept))
        del self.trail[:-TRAIL_STEPS]
        end, _ = network.step(self.v, g, h)
        self.v = end
        if closed:
            self.vtune = float(end[Loop.OUT])
        else:
            self.vtune = v_end
        self.phase += rise
        self.t += h
        return self.t

    # events

    def _edge(self, sign):
        """A reference edge (+1) or feedback edge (-1) at the tristate detector."""
        if self.force is not None or self.pchg:
            self.pfd = 0
            self.pulse_start = None
            return
        if self.pfd == 0:
            self.pfd = sign
            self.pulse_start = (self.t, sign)
            return
        if self.pfd == -sign:
            start, first = self.pulse_start
            width = first * (self.t - start)
            self.pulses.append(width)
            self.v = self.v + np.array([0.0, self.detector_correction(width) / self.loop.capacitance[1], 0.0])
            self.pfd = 0
            self.pulse_start = None

    def time_at_phase(self, target):
        """The time at which the vco's phase passed target, from the steps that are still in the trail."""
        for t0, phase0, h, rise, kept in reversed(self.trail):
            if phase0 <= target <= phase0 + rise:
                need = target - phase0
                if kept is None:
                    return t0 + (h * need / rise if rise > 0 else 0.0)
                network, g, v_start, v0 = kept
                f0, slope = self.vco(v0)

                def phase_at(tau):
                    end, integral = network.step(v_start, g, tau)
                    return f0 * tau + slope * (integral[Loop.OUT] - v0 * tau), end[Loop.OUT]

                return t0 + self._solve(phase_at, need, h, rise)
        return None

    def mean_period(self, crossing, crossed_at, cycles=PERIOD_MEAN_CYCLES):
        """Mean vco period over the cycles before the divider's crossing.

        Before the trail reaches back so far after start_in_lock, the vco ran at its start
        frequency, so the period at the crossing is taken. A full trail that does not reach back
        is an error.
        """
        start = self.time_at_phase(crossing - cycles)
        if start is None:
            if len(self.trail) >= TRAIL_STEPS:
                raise ValueError(f"the last {TRAIL_STEPS} steps do not reach {cycles} vco cycles before the crossing")
            return 1.0 / self.vco(self.vtune)[0]
        return (crossed_at - start) / cycles

    def _feedback(self, p, q, first):
        self.fb_event = None
        tc = self.t
        period = 1.0 / self.vco(self.vtune)[0]
        if first:
            self.fb_period = period
            self.fb_crossing = (self.crossed, self.crossed_at)
            self.ratio = 16 + int(p)
            word = int(q) if self.cancel else 0
            self.dac_words.append(word)
            if word:
                self.dac_on = tc + self.window_delay * period
                self.dac_off = self.dac_on + self.window_length * period
                self.dac_word = word
        self.next_fb = self.crossed + self.ratio
        self.crossed = None
        self._edge(-1)
        return tc

    def period(self, p, q):
        if not (0 <= int(p) <= 15):
            raise ValueError(f"divider word {p} is outside 0 to 15")
        if not (-32 <= int(q) <= 31):
            raise ValueError(f"dac word {q} is outside -32 to 31")
        if self.force not in (None, "lo", "mid", "hi"):
            raise ValueError(f"no forced voltage {self.force!r}")
        if not (0 <= self.icp <= 63 and 0 <= self.coarse <= 3 and 0 <= self.band <= 31):
            raise ValueError("a code is out of range")
        if self.force is None and not self.pchg and self._was_open:
            # closing the loop connects the tune node back to the filter output
            self.vtune = float(self.v[Loop.OUT])
        self._was_open = self.force is not None or self.pchg

        ref_time = self.k * T_REF
        t_end = ref_time + 0.5 * T_REF
        start_phase = self.phase
        fb_times = []
        ref_done = False
        while True:
            events = [(t_end, "end")]
            if not ref_done:
                events.append((ref_time, "ref"))
            if self.fb_event is not None and self.fb_event < t_end:
                events.append((self.fb_event, "fb"))
            if self.dac_on is not None and self.dac_on < t_end:
                events.append((self.dac_on, "dac_on"))
            if self.dac_off is not None and self.dac_off < t_end and self.dac_on is None:
                events.append((self.dac_off, "dac_off"))
            when, kind = min(events)
            reached = self._run_until(max(when, self.t))
            if reached < when:
                continue
            if kind == "end":
                break
            if kind == "ref":
                ref_done = True
                self.phase_at_ref = self.phase
                self._edge(+1)
            elif kind == "fb":
                fb_times.append(self._feedback(p, q, not fb_times))
            elif kind == "dac_on":
                self.dac_on = None
                # the dac's measured current at each word, for the pump code of its measurement
                current = np.interp(self.dac_word, self.dac_words_measured, self.dac_currents)
                self.dac_current = float(current) * self.icp / self.dac_code
            elif kind == "dac_off":
                self.dac_off = None
                self.dac_current = 0.0
        self.k += 1
        f_vco = self.vco(self.vtune)[0]
        return {
            "lo_edges": int(math.floor(self.phase / 2.0) - math.floor(start_phase / 2.0)),
            "fb_offset": (fb_times[0] - ref_time) if fb_times else None,
            "fb_edges": len(fb_times),
            "vtune": float(self.vtune),
            "f_lo": 0.5 * f_vco,
            "fb_period": self.fb_period if fb_times else None,
        }
