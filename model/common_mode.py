# ============================================================================
# common_mode.py -- output common mode against trim code
# ============================================================================

import numpy as np

from .conversion import ModelError

BITS = 4
CODES = 1 << BITS
MID_CODE = 8
TARGET_DROP = 0.9


def sink_current(code, bit_currents):
    """Sink current of one code, the sum of its bits' currents."""
    if len(bit_currents) != BITS:
        raise ModelError(f"expected {BITS} bit currents, got {len(bit_currents)}")
    if not 0 <= code < CODES:
        raise ModelError(f"code {code} is out of range")
    return sum(current for bit, current in enumerate(bit_currents) if code >> bit & 1)


def drops(drop_mid, impedance, bit_currents):
    """VDD - VCM at every code, moved from the mid-scale drop by Zcm x I_sink."""
    if not impedance > 0:
        raise ModelError(f"common-mode impedance must be positive, got {impedance!r}")
    if not all(current > 0 for current in bit_currents):
        raise ModelError("every bit must sink a positive current")
    mid = sink_current(MID_CODE, bit_currents)
    return np.array([drop_mid + impedance * (sink_current(code, bit_currents) - mid)
                     for code in range(CODES)])


def nearest_code(code_drops, target=TARGET_DROP):
    """The code whose drop is nearest the target."""
    if len(code_drops) != CODES:
        raise ModelError(f"expected {CODES} drops, got {len(code_drops)}")
    return int(np.argmin(np.abs(np.asarray(code_drops) - target)))
