"""Ideal first-order incremental delta-sigma quantizer in Python, the reference that the
real-number model's cycle order is tested against."""

CIN = 50e-15
CFB = 25e-15
CINT = 100e-15
VREF = 0.3


def phase_count(inputs, slot_cycles, vref=VREF):
    """Ones-count of one phase: the integrator is reset once, then holds across the slots.

    inputs holds the modulator input V(col) - V(rep) of each slot, in volts.
    """
    if slot_cycles < 1:
        raise ValueError("slot_cycles must be positive")
    if vref <= 0:
        raise ValueError("vref must be positive")
    state = 0.0
    ones = 0
    for vin in inputs:
        step = CIN * float(vin) / CINT
        for _ in range(slot_cycles):
            bit = state > 0.0
            ones += bit
            state += step - (CFB * vref / CINT if bit else -CFB * vref / CINT)
    return ones


def predicted_count(inputs, slot_cycles, vref=VREF):
    """Count that an ideal modulator approaches: N (1/2 + Vin / vref) summed over the slots."""
    gain = CIN / (2.0 * CFB)
    return sum(slot_cycles * (0.5 + gain * float(vin) / vref) for vin in inputs)


def conversion_code(phase1_inputs, phase2_inputs, slot_cycles, vref=VREF):
    """Code of one conversion, ones1 - ones2."""
    return phase_count(phase1_inputs, slot_cycles, vref) - phase_count(phase2_inputs, slot_cycles, vref)
