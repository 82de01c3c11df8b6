"""Bit-exact model of the MASH 1-1-1 modulator in rtl/mash.sv."""

from dataclasses import dataclass

import numpy as np

FRACTION_BITS = 20
MODULUS = 1 << FRACTION_BITS
LFSR_BITS = 23
LFSR_SEED = 0x5A3C96
P_RESET = 11
Q_MIN, Q_MAX = -32, 31

# requantizer: q has 1/16 period steps, the phase error 2^-20
RESIDUE_BITS = FRACTION_BITS - 4
RESIDUE_MODULUS = 1 << RESIDUE_BITS


@dataclass
class Trace:
    """Per-cycle values after fb edge k."""

    x: np.ndarray       # modulator input, frac plus dither bit
    y: np.ndarray       # modulator output, -3..4
    p: np.ndarray       # divider word, ratio 16 + p
    q: np.ndarray       # DAC word at the output
    e: np.ndarray       # phase error in VCO periods carried by q[k]
    q_ideal: np.ndarray  # 16 e before requantization, aligned with q


def lfsr_step(state):
    feedback = ((state >> 22) ^ (state >> 17)) & 1
    return ((state << 1) | feedback) & ((1 << LFSR_BITS) - 1)


def per_cycle(value, cycles):
    array = np.broadcast_to(np.asarray(value, dtype=np.int64), (cycles,))
    return [int(v) for v in array]


def run(frac, cycles, n_int=27, dither_en=True, cancel_en=True, cancel_delay=0):
    """Run the modulator for a number of fb cycles from reset.

    frac, n_int, dither_en and cancel_en may be scalars or per-cycle sequences.
    """
    frac = per_cycle(frac, cycles)
    n_int = per_cycle(n_int, cycles)
    dither_en = per_cycle(dither_en, cycles)
    cancel_en = per_cycle(cancel_en, cycles)
    for value in frac:
        if not 0 <= value < MODULUS:
            raise ValueError(f"frac {value} is outside 20 bits")

    lfsr = LFSR_SEED
    acc1 = acc2 = acc3 = 0
    c2_d = c3_d = c3_dd = 0
    error = 0
    residue = 0
    line = [0] * cancel_delay
    error_line = [0] * cancel_delay

    x_out, y_out, p_out, q_out, e_out = [], [], [], [], []
    for k in range(cycles):
        dither = dither_en[k] & (lfsr & 1)
        x = frac[k] + dither

        # three accumulators, each fed with the previous new residue
        c1, acc1 = divmod(acc1 + x, MODULUS)
        c2, acc2 = divmod(acc2 + acc1, MODULUS)
        c3, acc3 = divmod(acc3 + acc2, MODULUS)
        y = c1 + (c2 - c2_d) + (c3 - 2 * c3_d + c3_dd)
        c2_d, c3_dd, c3_d = c2, c3_d, c3

        ratio = n_int[k] + y
        p = min(max(ratio - 16, 0), 15)

        # e = sum(y - x / 2^20), kept with 20 fraction bits
        error += y * MODULUS - x

        # first-order requantizer of 16 e, floor with the residue carried
        q_whole, residue = divmod(error + residue, RESIDUE_MODULUS)
        q_next = min(max(q_whole, Q_MIN), Q_MAX)

        if cancel_delay:
            line.append(q_next)
            error_line.append(error)
            q_next = line.pop(0)
            e_carried = error_line.pop(0)
        else:
            e_carried = error
        q = q_next if cancel_en[k] else 0

        lfsr = lfsr_step(lfsr)
        x_out.append(x)
        y_out.append(y)
        p_out.append(p)
        q_out.append(q)
        e_out.append(e_carried / MODULUS)

    e = np.array(e_out)
    return Trace(
        x=np.array(x_out),
        y=np.array(y_out),
        p=np.array(p_out),
        q=np.array(q_out),
        e=e,
        q_ideal=16 * e,
    )


def loop_words(frac, cancel_delay):
    """Divider and dac words for a per-cycle fraction word, and the error in vco periods that each
    feedback edge carries, which is the error of the cycles before it."""
    frac = [int(value) for value in frac]
    cycles = len(frac)
    words = run(frac, cycles, cancel_delay=cancel_delay)
    error = run(frac, cycles).e
    return words.p, words.q, np.concatenate(([0.0], error[:-1]))
