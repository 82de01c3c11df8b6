"""Band search and pump trim as the sequencer decides them, on counts of lo_dig."""

# trim constant K = 32 pi T R_force N fc / R2 for a 90 kHz unity-gain frequency, with the 64-period
# count (32 us), R_force = 62.5 kOhm and R2 = 230 kOhm of the same resistor, at N = 27.12, gives 2134.
# C2, the R3 C3 pole and the sampling put the loop's crossing 8% below that formula's, so K is raised
# by 1/0.92 to 2320
TRIM_K = 2320
CODE_MIN, CODE_MAX = 8, 63
SEARCH_PERIODS = 16
TRIM_PERIODS = 64
SETTLE_BAND = 1
SETTLE_FORCE = 7
START_CODE = 0b10_10000
FINE_TOP = 31
COUNT_MAX = 1023

# reference cycles of the RTL's sequence, read from sequencer.sv and lo_counter.sv at revision
# c8b5484 and checked on that RTL by the sequence testbench
BIAS_CYCLES = 20
REQUEST_CYCLES = 1
START_CYCLES = 1
PICK_CYCLES = 1
EDGE_CYCLES = 1
TRIM_CYCLES = 1
DIVIDE_STEPS = 13
CLOSED_CYCLES = 1
PRECHARGE_CYCLES = 140
DONE_CYCLES = 1

# frc_lo, frc_mid, frc_hi, pchg and pump_en change on the edge that changes the state
OUTPUT_REGISTER_CYCLES = 0

# the drain waits for the lo side's busy flag to fall through the two reference flops, and the
# edge after that sees it low
DRAIN_CYCLES = 3


class CalibrationFailed(RuntimeError):
    pass


def target16(channel, if_offset):
    """Count over 16 reference periods of the LO halfway between TX and RX, in sixteenths (target_full[27:16])."""
    full = ((channel << 3) - (if_offset << 2)) & ((1 << 28) - 1)
    return full >> 16


def pump_code(low, high, trim_k=TRIM_K):
    """K / (high - low), rounded as the divider does it, (2K + d) // 2d."""
    delta = high - low
    if delta <= 0:
        raise CalibrationFailed(f"the trim counts do not rise ({low} to {high})")
    return (2 * trim_k + delta) // (2 * delta)


def gate_offset(settle):
    """Reference cycles from the sequencer's request to the opening of the counter's gate."""
    return REQUEST_CYCLES + START_CYCLES + settle


def count_cycles(periods, settle):
    """Reference cycles from the edge that requests a count to the edge that decides on it."""
    return gate_offset(settle) + periods + DRAIN_CYCLES + DONE_CYCLES


def closed_cycles(elapsed):
    """Cycles in CLOSED up to cal_done, entered elapsed cycles after BIAS; the precharge counter
    starts on the edge after BIAS is entered, and cal_done waits for it to pass PRECHARGE_CYCLES."""
    return max(CLOSED_CYCLES, PRECHARGE_CYCLES + 1 - elapsed)


def run(target, measure, trim_k=TRIM_K, enter=None, held_code=None, hold_pump=False):
    """The sequencer's decisions: measure(code, force, periods, settle) returns the count of one request.

    code is the 7-bit vco code (coarse in bits 6:5, fine band in 4:0) and force is "mid", "lo" or "hi".
    enter(state, cycles, code), if given, is called as the RTL enters each state (its name in lower
    case), with the reference cycles that the state spends before its first count, or in all if it
    makes none, and the vco code of those cycles (None where the code is left as it was). A count
    request spends count_cycles(periods, settle) more. Nothing is called after a failure.
    held_code stands for hold_band with that code in the band register, which skips the search and
    the edge check; hold_pump skips the trim and returns icp None, as the RTL then loads no code.
    """
    trials = []
    elapsed = 0

    def state(name, cycles=0, code=None):
        nonlocal elapsed
        elapsed += cycles
        if enter is not None:
            enter(name, cycles, code)

    def count(code, force, periods, settle):
        nonlocal elapsed
        value = min(measure(code, force, periods, settle), COUNT_MAX)
        trials.append((code, force, periods, value))
        elapsed += count_cycles(periods, settle)
        return value

    def at_or_below(value):
        return value * 16 <= target

    state("bias", BIAS_CYCLES, held_code)
    code = held_code if held_code is not None else search(target, state, count, at_or_below)

    # pump trim from the count step between the low and high forced voltages
    state("trim", TRIM_CYCLES, code)
    trim_low = trim_high = icp = None
    if not hold_pump:
        state("trim_low", 0, code)
        trim_low = count(code, "lo", TRIM_PERIODS, SETTLE_FORCE)
        state("trim_high", 0, code)
        trim_high = count(code, "hi", TRIM_PERIODS, SETTLE_FORCE)
        icp = pump_code(trim_low, trim_high, trim_k)
        state("divide", DIVIDE_STEPS + 1, code)
        if not CODE_MIN <= icp <= CODE_MAX:
            raise CalibrationFailed(f"pump code {icp} is outside {CODE_MIN} to {CODE_MAX}")
    state("closed", closed_cycles(elapsed), code)
    return {"code": code, "coarse": code >> 5, "band": code & FINE_TOP, "icp": icp, "target": target,
            "trim_low": trim_low, "trim_high": trim_high, "trials": trials}


def search(target, state, count, at_or_below):
    """Band search, neighbour count, pick and edge check; the code of the band kept."""

    # coarse bits, then fine bits, MSB first, at the middle voltage
    state("search", 0, START_CODE)
    code = START_CODE
    low_count = high_count = 0
    low_known = False
    for bit in range(6, -1, -1):
        value = count(code, "mid", SEARCH_PERIODS, SETTLE_BAND)
        below = at_or_below(value)
        if bit <= 4:
            if below:
                low_count, low_known = value, True
            else:
                high_count = value
        if bit == 0:
            break
        if not below:
            code &= ~(1 << bit)
        if bit != 5:
            code |= 1 << (bit - 1)

    # the neighbouring band, keeping the nearer of the two around the target
    if below:
        low_code = code
        if code & FINE_TOP != FINE_TOP:
            state("neighbour", 0, code + 1)
            high_count = count(code + 1, "mid", SEARCH_PERIODS, SETTLE_BAND)
    else:
        low_code = code & ~1
        if not low_known:
            state("neighbour", 0, low_code)
            low_count = count(low_code, "mid", SEARCH_PERIODS, SETTLE_BAND)
    state("pick", PICK_CYCLES)
    low_distance = abs(low_count * 16 - target)
    high_distance = abs(high_count * 16 - target)
    code = low_code
    if low_code & FINE_TOP != FINE_TOP and high_distance < low_distance:
        code = low_code + 1

    # an edge band is counted again at its far forced voltage
    state("edge", EDGE_CYCLES, code)
    if code & FINE_TOP == 0:
        if not at_or_below(count(code, "lo", SEARCH_PERIODS, SETTLE_FORCE)):
            raise CalibrationFailed("the target lies below band 0 at the low forced voltage")
    elif code & FINE_TOP == FINE_TOP:
        if count(code, "hi", SEARCH_PERIODS, SETTLE_FORCE) * 16 < target:
            raise CalibrationFailed("the target lies above band 31 at the high forced voltage")
    return code
