TARGET_MHZ = 2440.0
CHANNEL_LOW_MHZ = 2400.0
CHANNEL_HIGH_MHZ = 2480.0
VC_MIN = 0.1
VC_SEARCH = 0.35  # the tuning curves flatten above about 0.7 V, so this sits near mid-band in frequency
VC_MAX = 1.2
CODE_BITS = 4
CODE_MAX = 2 ** CODE_BITS - 1


class TuningError(Exception):
    pass


def search_step(code, bit, freq_mhz, target_mhz=TARGET_MHZ):
    """Keep the trial bit while the frequency is at or above the target."""
    trial = code | (1 << bit)
    return trial if freq_mhz >= target_mhz else code


def nearer_code(code, freq_mhz, other_code, other_freq_mhz, target_mhz=TARGET_MHZ):
    if abs(other_freq_mhz - target_mhz) < abs(freq_mhz - target_mhz):
        return other_code
    return code


def band_search(measure, target_mhz=TARGET_MHZ):
    """Successive approximation on measure(code, vc) -> MHz at the search voltage.

    A higher code adds capacitance and runs slower, so each trial bit is kept while the frequency
    stays at or above the target.

    A plain search can stop one band short of the channel, so after the last bit the final code
    and the next higher one are both measured and the nearer kept.
    """
    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        code = search_step(code, bit, measure(trial, VC_SEARCH), target_mhz)
    if code < CODE_MAX:
        code = nearer_code(code, measure(code, VC_SEARCH), code + 1, measure(code + 1, VC_SEARCH), target_mhz)
    return code


def code_margin(f_vc_min_mhz, f_vc_max_mhz):
    """How far one code's range over vc reaches past each channel edge; the smaller of the two."""
    return min(f_vc_max_mhz - CHANNEL_HIGH_MHZ, CHANNEL_LOW_MHZ - f_vc_min_mhz)


def cover_margin(coverage):
    """Best code and its margin; coverage maps code to (f at VC_MIN, f at VC_MAX)."""
    if not coverage:
        raise TuningError("no codes for the coverage margin")
    best = max(sorted(coverage), key=lambda code: code_margin(*coverage[code]))
    return best, code_margin(*coverage[best])


def neighbour_codes(code):
    """The code and the codes on either side of it, within the bank."""
    return list(range(max(code - 1, 0), min(code + 1, CODE_MAX) + 1))


def neighbour_coverage(measure, code):
    """Frequency at VC_MIN and VC_MAX of the code and its neighbours, from measure(code, vc) -> MHz."""
    return {candidate: (measure(candidate, VC_MIN), measure(candidate, VC_MAX)) for candidate in neighbour_codes(code)}
