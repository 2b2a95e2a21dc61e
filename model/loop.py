# Sampled loop model
import numpy as np


def phase_step(initial, settled, gain, cycles, first_offset=0.0):
    """Phase error per reference cycle after a step, for the first-order pump loop.

    Each cycle the pump moves VC by I_cp e / C_c and the line answers with K_line times that, so the
    error left after a cycle is (1 - a) of the one before, with a = K_line I_cp / C_c. The first
    comparison after standby also carries the line's first-edge offset, which the pump sees once
    but the line does not keep.
    """
    if not 0 < gain < 2:
        raise ValueError(f"loop gain {gain} is outside (0, 2), where the loop is unstable")
    if cycles < 1:
        raise ValueError(f"need at least one cycle, not {cycles}")
    errors = np.empty(cycles)
    errors[0] = initial
    if cycles > 1:
        second = settled + (1 - gain) * (initial - settled) - first_offset
        errors[1:] = settled + (second - settled) * (1 - gain) ** np.arange(cycles - 1)
    return errors
