"""The calibration logic's trim search, as the model bench replays it on a block."""


def sar_search(sign_at, bits=6):
    """Successive approximation from the MSB down, as the calibration logic runs it.

    sign_at(code) is the block's sign with that code and the half cell on. A sign of 1 means
    the code went too far, so the trial bit is cleared again.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if not sign_at(trial):
            code = trial
    return code


def code_bits(code, half, cal, bits=6):
    """Deck parameters b0 to b5, half and cal for one state of a trimmed block."""
    if not 0 <= code < (1 << bits):
        raise ValueError(f"code {code} is outside 0 to {(1 << bits) - 1}")
    values = {f"b{bit}": (code >> bit) & 1 for bit in range(bits)}
    values["half"] = int(bool(half))
    values["cal"] = int(bool(cal))
    return values
