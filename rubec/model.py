"""Behavioural model of the RUBEC column, with its parameters taken from block runs at one corner."""

import dataclasses
import math

import numpy as np

from .budget import end_point_deviation, end_point_residuals
from .noise_post import window_noise

FULL_SCALE = 0.8          # V, the end-of-window output at 10 uA
FULL_SCALE_CURRENT = 10e-6


class ModelError(ValueError):
    """Parameters that are missing, inconsistent or outside the model's range."""


@dataclasses.dataclass(frozen=True)
class Window:
    """One integration window, its times taken from the current step's start (t = 0).

    The reset switch's gate crosses half of VDD at open (negative when it opens before the step),
    and the hold gate at close, where the steering switches take Z off the node."""
    open: float
    close: float

    def __post_init__(self):
        if not self.close > max(self.open, 0.0):
            raise ModelError(f"window closes at {self.close:g} s, before it opens or the step starts")


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Block runs at one corner.

    dc_input, dc_current: the conveyor's DC transfer, Iz into Z against Ix into X, with Z at VREF
    step_time, step_current: Iz after a current step into X that starts at t = 0, for each amplitude
    node_voltage, node_charge: charge put on the integrating node against VOUT - VREF, rising
    pedestal: the step of VOUT as the reset switch opens
    end_levels, end_errors: HOLD once the ADC switch is open, less VOUT's ramp at the hold gate's
        crossing, against that level of VOUT, rising, from windows driven through the conveyor
    noise_frequency, noise_density: the one-sided noise of Iz in A/sqrt(Hz)
    """
    corner: str
    temp_c: float
    dc_input: np.ndarray
    dc_current: np.ndarray
    step_time: np.ndarray
    step_current: dict
    node_voltage: np.ndarray
    node_charge: np.ndarray
    pedestal: float
    end_levels: np.ndarray
    end_errors: np.ndarray
    noise_frequency: np.ndarray
    noise_density: np.ndarray

    def __post_init__(self):
        if len(self.dc_input) < 3 or not np.all(np.diff(self.dc_input) > 0):
            raise ModelError("the DC sweep needs three or more rising inputs")
        if len(self.dc_current) != len(self.dc_input):
            raise ModelError("the DC sweep's columns differ in length")
        if not self.dc_input[0] < 0.0 < self.dc_input[-1]:
            raise ModelError("the DC sweep must span zero")
        for amplitude, current in self.step_current.items():
            if len(current) != len(self.step_time):
                raise ModelError(f"the {amplitude:g} A step has {len(current)} points for {len(self.step_time)} times")
        signs = {math.copysign(1.0, amplitude) for amplitude in self.step_current}
        if signs != {1.0, -1.0} or any(len(self.steps(sign)) < 2 for sign in signs):
            raise ModelError("the lag needs two step amplitudes of each sign")
        if len(self.node_voltage) < 3 or len(self.node_charge) != len(self.node_voltage):
            raise ModelError("the node's charge curve needs three or more points, each with a charge")
        if not (np.all(np.diff(self.node_voltage) > 0) and np.all(np.diff(self.node_charge) > 0)):
            raise ModelError("the node's charge must rise with its voltage")
        if not self.node_voltage[0] < 0.0 < self.node_voltage[-1]:
            raise ModelError("the node's charge curve must span VREF")
        if len(self.end_levels) < 3 or len(self.end_errors) != len(self.end_levels) \
                or not np.all(np.diff(self.end_levels) > 0):
            raise ModelError("the end-of-window error needs three or more rising levels, each with an error")
        if not self.end_levels[0] < 0.0 < self.end_levels[-1]:
            raise ModelError("the end-of-window error's levels must span VREF")
        if not np.all(np.isfinite(self.end_errors)):
            raise ModelError("an end-of-window error is not a number")
        if not 0.1e-12 < node_capacitance(self) < 10e-12:
            raise ModelError(f"{node_capacitance(self):g} F is not a plausible node capacitance")

    def steps(self, sign):
        return sorted(amplitude for amplitude in self.step_current if amplitude * sign > 0)


# DC transfer
def dc_current(p, ix):
    """Iz at DC, by linear interpolation of the sweep."""
    ix = np.asarray(ix, dtype=float)
    if np.any(ix < p.dc_input[0]) or np.any(ix > p.dc_input[-1]):
        raise ModelError("an input lies outside the DC sweep")
    return np.interp(ix, p.dc_input, p.dc_current)


def offset(p):
    """Iz at zero input: the conveyor's and the DAC's offset as the node sees it."""
    return float(dc_current(p, 0.0))


def gain(p, ix):
    """DC gain (Iz(Ix) - Iz(0)) / Ix, for either sign of Ix."""
    return float((dc_current(p, ix) - offset(p)) / ix)


# lag
def lag_fraction(p, amplitude, window):
    """Charge lost in the window by a step run, over the charge of the DC step in the same window.

    The conveyor must charge its mirror gates and the bitline capacitance before Iz reaches its DC
    value, so the lost charge is the integral of that shortfall."""
    time, current = p.step_time, p.step_current[amplitude]
    start, stop = max(window.open, 0.0), window.close
    if stop > time[-1]:
        raise ModelError(f"the step run ends at {time[-1]:g} s, before the window closes")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    shortfall = dc_current(p, amplitude) - np.interp(grid, time, current)
    lost = np.trapezoid(shortfall, grid)
    return float(lost / ((dc_current(p, amplitude) - offset(p)) * (stop - start)))


def lag(p, ix, window):
    """Lag fraction at any input, linear in |Ix| between the step amplitudes of its sign."""
    ix = np.asarray(ix, dtype=float)
    result = np.zeros_like(ix)
    for sign in (1.0, -1.0):
        amplitudes = p.steps(sign)
        magnitudes = np.abs(amplitudes)
        fractions = [lag_fraction(p, amplitude, window) for amplitude in amplitudes]
        order = np.argsort(magnitudes)
        magnitudes, fractions = magnitudes[order], np.array(fractions)[order]
        slope = (fractions[-1] - fractions[0]) / (magnitudes[-1] - magnitudes[0])
        side = ix * sign > 0
        result[side] = fractions[0] + slope * (np.abs(ix[side]) - magnitudes[0])
    return result


# end of the window
def charge(p, ix, window):
    """Charge that Z takes from the node between the reset's opening and the hold."""
    duration = window.close - max(window.open, 0.0)
    signal = (dc_current(p, ix) - offset(p)) * duration
    return offset(p) * duration + signal * (1.0 - lag(p, ix, window))


def node_swing(p, q):
    """VOUT - VREF that holds charge q on the node, from its measured charge curve. The junctions
    on the node make C change with the voltage, which is part of the INL. Beyond the curve
    its end slopes hold."""
    voltage, stored = p.node_voltage, p.node_charge
    q = np.asarray(q, dtype=float)
    low = voltage[0] + (q - stored[0]) * (voltage[1] - voltage[0]) / (stored[1] - stored[0])
    high = voltage[-1] + (q - stored[-1]) * (voltage[-1] - voltage[-2]) / (stored[-1] - stored[-2])
    return np.where(q < stored[0], low, np.where(q > stored[-1], high, np.interp(q, stored, voltage)))


def node_output(p, ix, window):
    """VOUT - VREF at the hold gate's crossing. Z takes the charge Q from the node, so VOUT falls
    for a positive input."""
    return p.pedestal + node_swing(p, -charge(p, ix, window))


def end_error(p, level):
    """HOLD less VOUT's ramp at the hold gate's crossing, for a window that ends at the given
    VOUT - VREF.

    The steering switches let some of Z's current and their own channel charge reach the node as
    they open, and the ADC switch then samples the held node with a charge of its own. All of it
    moves with the level, and with the current that goes with it, so the error is taken from the
    curve measured on windows driven through the conveyor. Beyond the curve its end slopes hold."""
    levels, errors = p.end_levels, p.end_errors
    level = np.asarray(level, dtype=float)
    low = errors[0] + (level - levels[0]) * (errors[1] - errors[0]) / (levels[1] - levels[0])
    high = errors[-1] + (level - levels[-1]) * (errors[-1] - errors[-2]) / (levels[-1] - levels[-2])
    return np.where(level < levels[0], low, np.where(level > levels[-1], high, np.interp(level, levels, errors)))


def end_of_window(p, ix, window):
    """HOLD - VREF once the ADC switch is open: VOUT at the hold gate's crossing plus the
    end-of-window error at that level."""
    level = node_output(p, ix, window)
    return level + end_error(p, level)


# noise and range
def node_capacitance(p):
    """dQ/dV at VREF."""
    near = np.argsort(np.abs(p.node_voltage))[:2]
    low, high = sorted(near)
    return float((p.node_charge[high] - p.node_charge[low]) / (p.node_voltage[high] - p.node_voltage[low]))


def noise(p):
    """Rms output noise after one 100 ns window on the real node, reset kT/C included."""
    return window_noise(p.noise_frequency, p.noise_density, node_capacitance(p), p.temp_c)


def full_scale_amplitude(p, window):
    """Half the output span between -10 and +10 uA, the amplitude of a full-scale sine."""
    span = end_of_window(p, -FULL_SCALE_CURRENT, window) - end_of_window(p, FULL_SCALE_CURRENT, window)
    return float(span) / 2.0


def dynamic_range_db(p, window):
    return 20.0 * math.log10(full_scale_amplitude(p, window) / math.sqrt(2.0) / noise(p))


def inl_pct(p, window, points=21):
    """End-point INL of the end-of-window output, in % of the 0.8 V full scale."""
    inputs = np.linspace(-FULL_SCALE_CURRENT, FULL_SCALE_CURRENT, points)
    return end_point_deviation(inputs, end_of_window(p, inputs, window)) / FULL_SCALE * 100.0


def deviation(inputs, outputs):
    """Distance of each output from the line through the end points, inputs rising."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if len(inputs) < 3 or inputs.shape != outputs.shape:
        raise ModelError("an end-point line needs three or more inputs, each with an output")
    if not np.all(np.diff(inputs) > 0):
        raise ModelError("the inputs must rise")
    return end_point_residuals(inputs, outputs)


def curve_distance_pct(inputs, predicted, simulated):
    """Largest distance between the end-point deviations of the model and of the transistors,
    in % of full scale."""
    return float(np.max(np.abs(deviation(inputs, predicted) - deviation(inputs, simulated)))) / FULL_SCALE * 100.0


def agreement_pct(predicted, simulated):
    """Largest distance between the model and the transistors, in % of full scale."""
    predicted, simulated = np.asarray(predicted, float), np.asarray(simulated, float)
    if predicted.shape != simulated.shape or not predicted.size:
        raise ModelError("the model and the transistor run give different sets of outputs")
    return float(np.max(np.abs(predicted - simulated))) / FULL_SCALE * 100.0


# the column as the trim sees it
@dataclasses.dataclass(frozen=True)
class TrimColumn:
    """The column during a trim step, at tt from the dac, comp and top benches."""
    c_node: float = 1.25e-12          # F, integrating node with its loads
    trim_window: float = 2e-6         # s, integration of one trim step
    dac_lsb: float = 24.9e-9          # A, DAC step
    dac_zero_code: int = 32           # code from which the steps count; the DAC's current there, half a step, is in offset_current
    comparator_reference: float = 20e-3   # V below VREF, half an LSB over the trim window
    comparator_sigma: float = 4.0e-3  # V, comparator input offset sigma

    def vout(self, offset_current, code):
        """Integrator output against VREF after one trim step. A positive net current into X
        discharges the node below VREF."""
        net = offset_current + (code - self.dac_zero_code) * self.dac_lsb
        return -net * self.trim_window / self.c_node


def trim_column():
    return TrimColumn()
