# Sampled loop model
import numpy as np


def phase_step(initial, settled, gain, cycles):
    """Phase error per reference cycle after a step, for the first-order pump loop.

    Each cycle the pump moves VC by I_cp e / C_c and the line answers with K_line times that, so the
    error left after a cycle is (1 - a) of the one before, with a = K_line I_cp / C_c.
    """
    if not 0 < gain < 2:
        raise ValueError(f"loop gain {gain} is outside (0, 2), where the loop is unstable")
    k = np.arange(cycles)
    return settled + (initial - settled) * (1 - gain) ** k
