# ==============================================================================
# power.py: supply power and efficiency
# ==============================================================================
from .waveform import MeasurementError
from .window import mean_over


def mean_power(time, voltage, current, t0, t1):
    """Mean of voltage times current over [t0, t1]."""
    return mean_over(time, voltage * current, t0, t1)


def efficiency(load_power, supply_power):
    """Load power over supply power, in percent."""
    if supply_power <= 0:
        raise MeasurementError(f"supply power {supply_power:g} W is not positive")
    if load_power < 0:
        raise MeasurementError(f"load power {load_power:g} W is negative")
    if load_power > supply_power:
        raise MeasurementError("load power exceeds supply power")
    return 100.0 * load_power / supply_power
