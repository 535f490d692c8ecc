import copy
import dataclasses
import math

import numpy as np

from . import range_rule

BITS = 10
CODES = 2 ** BITS
BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 32768 / 32

# Decision j (MSB first) falls 2 + j cycles after the top plates open, so the
# last one closes the 11-cycle hold window over which droop is measured.
HOLD_CYCLES = 11
DECISION_CYCLES = np.arange(2, 2 + BITS)

# Coherent test tone, 997 cycles in 4096 samples (249.25 Hz)
TONE_SAMPLES = 4096
TONE_CYCLES = 997
TONE_DBFS = -1.0

# Fixed noise draws, so a corner always gives the same SNDR
TONE_SEED = 1

# Reading noise of an unwired dummy in the capacitor deck
DUMMY_FLOOR = 1e-18


class ModelError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Parameters:
    """One converter at one corner. Capacitances in F, voltages in V."""

    cap_p: np.ndarray            # bits 0 to 9, then the dummy unit
    cap_n: np.ndarray
    top_p: float                 # whole top-plate capacitance, array plus parasitic
    top_n: float
    vcm: float
    refs: dict                   # range name to (refp, refn)
    temperature: float           # K, for kT/C
    noise: float = 0.0           # comparator, input-referred rms
    offset: float = 0.0          # comparator, inp - inn at its trip point
    decision_error: float = 0.0  # kickback through unequal DAC impedances
    droop: float = 0.0           # top_p - top_n drift over the hold window

    def __post_init__(self):
        for name in ("cap_p", "cap_n"):
            caps = np.asarray(getattr(self, name), dtype=float)
            if caps.shape != (BITS + 1,) or not np.all(np.isfinite(caps)):
                raise ModelError(f"{name} must hold {BITS + 1} capacitances")
            # A dummy that is not wired reads a few aF either side of zero.
            if np.any(caps[:BITS] <= 0) or caps[BITS] < -DUMMY_FLOOR:
                raise ModelError(f"{name}: every bit must be positive and the dummy not negative")
            caps[BITS] = max(caps[BITS], 0.0)
            object.__setattr__(self, name, caps)
        for name in ("top_p", "top_n", "temperature"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be a positive number, not {value!r}")
        if self.top_p < self.cap_p.sum() or self.top_n < self.cap_n.sum():
            raise ModelError("a top plate holds less capacitance than its array")
        for name in ("vcm", "noise", "offset", "decision_error", "droop"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ModelError(f"{name} must be a number, not {value!r}")
        if self.noise < 0 or self.decision_error < 0:
            raise ModelError("noise and decision error are magnitudes")
        for name, (refp, refn) in self.refs.items():
            if not refp > refn:
                raise ModelError(f"range {name}: refp must lie above refn")

    def vref(self, narrow):
        refp, refn = self.refs["narrow" if narrow else "wide"]
        return refp - refn

    def lsb(self, narrow):
        return 2 * self.vref(narrow) / CODES

    def attenuation(self):
        return self.cap_p.sum() / self.top_p, self.cap_n.sum() / self.top_n


def ideal(vref_wide=0.5, vref_narrow=0.125, vcm=0.9, unit=20e-15, temperature=300.0):
    """Unit-weighted arrays with no parasitic and no error term."""
    caps = unit * np.array([2.0 ** k for k in range(BITS)] + [1.0])
    refs = {"wide": (vcm + vref_wide / 2, vcm - vref_wide / 2),
            "narrow": (vcm + vref_narrow / 2, vcm - vref_narrow / 2)}
    return Parameters(caps, caps.copy(), caps.sum(), caps.sum(), vcm, refs, temperature)


# TRANSFER
def bit_matrix(codes):
    """Bits 0 to 9 of each code, one row a code."""
    codes = np.asarray(codes, dtype=np.int64)
    return (codes[..., None] >> np.arange(BITS)) & 1


def top_plates(params, trial, vinp, vinn, narrow):
    """Top-plate voltages for trial code D on the p side and its complement on the n side.

    Charge held at sampling: the top plate at vcm, each bottom plate at the input.
    In conversion each p bit goes to refp when set and to refn when clear, the
    n bits do the opposite, the p dummy sits on refn and the n dummy on refp:

        top = vcm + sum_k C_k (V_k - vin) / C_top
    """
    refp, refn = params.refs["narrow" if narrow else "wide"]
    bits = bit_matrix(trial)
    bottom_p = np.concatenate([np.where(bits == 1, refp, refn), np.full(bits.shape[:-1] + (1,), refn)], axis=-1)
    bottom_n = np.concatenate([np.where(bits == 1, refn, refp), np.full(bits.shape[:-1] + (1,), refp)], axis=-1)
    top_p = params.vcm + ((bottom_p - np.asarray(vinp)[..., None]) @ params.cap_p) / params.top_p
    top_n = params.vcm + ((bottom_n - np.asarray(vinn)[..., None]) @ params.cap_n) / params.top_n
    return top_p, top_n


def convert(params, vinp, vinn, narrow=False, rng=None):
    """Codes of the binary search, noiseless when rng is None.

    The comparator's inp faces top_n, so a bit is kept when
    top_n - top_p + droop(t) - offset + noise, pulled toward the wrong sign by
    the decision error, is positive.
    """
    vinp, vinn = np.broadcast_arrays(np.asarray(vinp, dtype=float), np.asarray(vinn, dtype=float))
    sampled_p = np.zeros(vinp.shape)
    sampled_n = np.zeros(vinp.shape)
    if rng is not None:
        # kT/C of each top plate, frozen when its switch opens
        sampled_p = rng.normal(0.0, math.sqrt(BOLTZMANN * params.temperature / params.top_p), vinp.shape)
        sampled_n = rng.normal(0.0, math.sqrt(BOLTZMANN * params.temperature / params.top_n), vinp.shape)

    kept = np.zeros(vinp.shape, dtype=np.int64)
    for step, bit in enumerate(reversed(range(BITS))):
        trial = kept | (1 << bit)
        top_p, top_n = top_plates(params, trial, vinp, vinn, narrow)
        drift = params.droop * DECISION_CYCLES[step] / HOLD_CYCLES
        seen = (top_n + sampled_n) - (top_p + sampled_p + drift) - params.offset
        if rng is not None and params.noise > 0:
            seen = seen + rng.normal(0.0, params.noise, vinp.shape)
        seen = seen - params.decision_error * np.sign(seen)
        kept = np.where(seen > 0, trial, kept)
    return kept


# AUTOMATIC RANGE
def auto_ranges(wide_codes, narrow_codes, release_sel, state=range_rule.RESET_STATE):
    """Range of each frame in the automatic mode (True for narrow), and the rule's state after the last frame.

    The codes hold each frame's code in either range. A frame converts in the
    range that the rule gave from the code and range of the frame before. The
    state is that frame's code, its range and the count of quiet wide frames.
    """
    code, narrow, quiet = state
    ranges = np.zeros(len(wide_codes), dtype=bool)
    for frame in range(len(wide_codes)):
        narrow, quiet = range_rule.next_range(code, narrow, quiet, True, release_sel, False)
        code = int(narrow_codes[frame] if narrow else wide_codes[frame])
        ranges[frame] = narrow
    return ranges, (code, narrow, quiet)


def both_ranges(params, vinp, vinn, rng=None):
    """Codes of the same frames in the wide and in the narrow range, with the same draws.

    A frame's kT/C and comparator noise do not depend on its range, so the
    automatic mode takes each frame's code from one of the two.
    """
    twin = copy.deepcopy(rng)
    return convert(params, vinp, vinn, False, rng), convert(params, vinp, vinn, True, twin)


def convert_auto(params, vinp, vinn, release_sel, rng=None, state=range_rule.RESET_STATE):
    """Codes of a sequence of frames in the automatic mode, and the range of each code."""
    wide_codes, narrow_codes = both_ranges(params, vinp, vinn, rng)
    ranges, _ = auto_ranges(wide_codes, narrow_codes, release_sel, state)
    return np.where(ranges, narrow_codes, wide_codes), ranges


def code_value(params, codes, narrow):
    """Differential input that each code reads as, (D - 511.5) LSB of its range."""
    lsb = np.where(narrow, params.lsb(True), params.lsb(False))
    return (np.asarray(codes) - (CODES - 1) / 2) * lsb


# STATIC LINEARITY
def code_edges(params, narrow=False):
    """Input of each code edge, D - 1 to D for D = 1 to 1023, common mode at vcm.

    The binary search is monotonic in its input whatever the DAC, because two
    inputs part at their first differing decision in the order of their
    values, so each edge is found by bisection of the noiseless transfer.
    """
    target = np.arange(1, CODES)
    span = 2 * params.vref(narrow)
    low = np.full(target.shape, -span)
    high = np.full(target.shape, span)
    for _ in range(60):
        middle = (low + high) / 2
        above = convert(params, params.vcm + middle / 2, params.vcm - middle / 2, narrow) >= target
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2


def dnl(params, narrow=False):
    """DNL of codes 1 to 1022 in LSB of the end-point line."""
    edges = code_edges(params, narrow)
    widths = np.diff(edges)
    lsb = (edges[-1] - edges[0]) / (CODES - 2)
    return widths / lsb - 1


def inl(params, narrow=False):
    """INL of edges 1 to 1023 in LSB of the end-point line."""
    edges = code_edges(params, narrow)
    lsb = (edges[-1] - edges[0]) / (CODES - 2)
    return (edges - edges[0]) / lsb - np.arange(CODES - 1)


# DYNAMIC
def tone(params, narrow=False, dbfs=TONE_DBFS, samples=TONE_SAMPLES, cycles=TONE_CYCLES):
    """Differential input of the coherent test tone about vcm."""
    amplitude = params.vref(narrow) * 10 ** (dbfs / 20)
    n = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * cycles * n / samples + 0.1)


def sine_codes(params, narrow=False, seed=TONE_SEED, **tone_args):
    vdiff = tone(params, narrow, **tone_args)
    rng = np.random.default_rng(seed)
    return convert(params, params.vcm + vdiff / 2, params.vcm - vdiff / 2, narrow, rng)


def level_records(params, dbfs, release_sel, state=range_rule.RESET_STATE, seed=TONE_SEED):
    """Input-referred records of the tone at dbfs of the wide range in the wide,
    narrow and automatic modes, and the range of each automatic frame.

    Every mode converts with the same draws. The tone repeats with the record,
    so the rule runs once over the record from state and the automatic record
    is its second pass, from the state that the first pass left.
    """
    vdiff = tone(params, False, dbfs)
    vinp, vinn = params.vcm + vdiff / 2, params.vcm - vdiff / 2
    wide_codes, narrow_codes = both_ranges(params, vinp, vinn, np.random.default_rng(seed))
    _, settled = auto_ranges(wide_codes, narrow_codes, release_sel, state)
    ranges, _ = auto_ranges(wide_codes, narrow_codes, release_sel, settled)
    auto_codes = np.where(ranges, narrow_codes, wide_codes)
    records = {"wide": code_value(params, wide_codes, False), "narrow": code_value(params, narrow_codes, True),
               "auto": code_value(params, auto_codes, ranges)}
    return records, ranges


def floor_dbfs(levels, sndr, band=(20.0, 40.0)):
    """Level at which SNDR reaches 0 dB on the line of slope one through the
    points whose SNDR lies in band, where the noise floor sets it."""
    levels = np.asarray(levels, dtype=float)
    sndr = np.asarray(sndr, dtype=float)
    used = (sndr >= band[0]) & (sndr <= band[1])
    if used.sum() < 3:
        raise ModelError(f"fewer than three levels with SNDR from {band[0]} to {band[1]} dB")
    return float(np.mean(levels[used] - sndr[used]))


def zero_sndr_dbfs(levels, sndr):
    """Level at which SNDR first falls through 0 dB from full scale down, between sweep points."""
    order = np.argsort(levels)[::-1]
    levels = np.asarray(levels, dtype=float)[order]
    sndr = np.asarray(sndr, dtype=float)[order]
    below = np.flatnonzero(sndr <= 0)
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the sweep does not cross 0 dB of SNDR from above")
    upper, lower = below[0] - 1, below[0]
    share = sndr[upper] / (sndr[upper] - sndr[lower])
    return float(levels[upper] + share * (levels[lower] - levels[upper]))


def sndr_db(codes, cycles=TONE_CYCLES):
    """SNDR of a coherent record of codes or of their values, every bin but DC and the tone counted as noise."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 16 or not np.all(np.isfinite(codes)):
        raise ModelError("a record of codes is needed")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    rest = power.sum() - signal
    if rest <= 0:
        raise ModelError("the record holds no noise, so it cannot be a quantised one")
    return 10 * math.log10(signal / rest)


def spectrum_dbfs(codes):
    """Power of each bin in dB relative to a full-scale sine."""
    codes = np.asarray(codes, dtype=float)
    full_scale = (CODES / 2) ** 2 * (len(codes) / 2) ** 2
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    return 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
