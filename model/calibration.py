"""Band search and pump trim as the sequencer decides them, on counts of lo_dig."""

TRIM_K = 2320
CODE_MIN, CODE_MAX = 8, 63
SEARCH_PERIODS = 16
TRIM_PERIODS = 64
SETTLE_BAND = 1
SETTLE_FORCE = 7
START_CODE = 0b10_10000
FINE_TOP = 31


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


def run(target, measure, trim_k=TRIM_K):
    """The sequencer's decisions: measure(code, force, periods, settle) returns the count of one request.

    code is the 7-bit vco code (coarse in bits 6:5, fine band in 4:0) and force is "mid", "lo" or "hi".
    """
    trials = []

    def count(code, force, periods, settle):
        value = measure(code, force, periods, settle)
        trials.append((code, force, periods, value))
        return value

    def at_or_below(value):
        return value * 16 <= target

    # coarse bits, then fine bits, MSB first, at the middle voltage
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
            high_count = count(code + 1, "mid", SEARCH_PERIODS, SETTLE_BAND)
    else:
        low_code = code & ~1
        if not low_known:
            low_count = count(low_code, "mid", SEARCH_PERIODS, SETTLE_BAND)
    low_distance = abs(low_count * 16 - target)
    high_distance = abs(high_count * 16 - target)
    code = low_code
    if low_code & FINE_TOP != FINE_TOP and high_distance < low_distance:
        code = low_code + 1

    # an edge band is counted again at its far forced voltage
    if code & FINE_TOP == 0:
        if not at_or_below(count(code, "lo", SEARCH_PERIODS, SETTLE_FORCE)):
            raise CalibrationFailed("the target lies below band 0 at the low forced voltage")
    elif code & FINE_TOP == FINE_TOP:
        if count(code, "hi", SEARCH_PERIODS, SETTLE_FORCE) * 16 < target:
            raise CalibrationFailed("the target lies above band 31 at the high forced voltage")

    # pump trim from the count step between the low and high forced voltages
    trim_low = count(code, "lo", TRIM_PERIODS, SETTLE_FORCE)
    trim_high = count(code, "hi", TRIM_PERIODS, SETTLE_FORCE)
    icp = pump_code(trim_low, trim_high, trim_k)
    if not CODE_MIN <= icp <= CODE_MAX:
        raise CalibrationFailed(f"pump code {icp} is outside {CODE_MIN} to {CODE_MAX}")
    return {"code": code, "coarse": code >> 5, "band": code & FINE_TOP, "icp": icp, "target": target,
            "trim_low": trim_low, "trim_high": trim_high, "trials": trials}
