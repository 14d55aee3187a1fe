# ==============================================================================
# power.py: efficiency from load and supply power
# ==============================================================================
from .waveform import MeasurementError


def efficiency(load_power, supply_power):
    """Load power over supply power, in percent."""
    if supply_power <= 0:
        raise MeasurementError(f"supply power {supply_power:g} W is not positive")
    if load_power < 0:
        raise MeasurementError(f"load power {load_power:g} W is negative")
    if load_power > supply_power:
        raise MeasurementError("load power exceeds supply power")
    return 100.0 * load_power / supply_power
