"""Period of the cuatick timer from the parameters of its blocks.

The half periods follow Section II-B of "An RC Oscillator With Comparator Offset Cancellation"
(Paidimarri et al., IEEE JSSC 2016), equations (5) to (9), with the ramp integrated over the measured
capacitance and current curves instead of taken as C*V/I, and with every part of the loop delay added
as its own term.
"""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import quad


@dataclass
class Ramp:
    """One ramp node with its capacitor switched in, as curves of the node's voltage."""

    volts: np.ndarray
    capacitor: np.ndarray     # C1 or C2 behind its closed switch (F)
    node: np.ndarray          # V1 or V2 alone: source, comparator input, switches, wires (F)
    source: np.ndarray        # I1 or I2 (A)
    leakage: np.ndarray       # the discharge switch's leakage off the capacitor (A)
    cap_volts: np.ndarray

    def capacitance(self, volts):
        return np.interp(volts, self.cap_volts, self.capacitor + self.node)

    def current(self, volts):
        return np.interp(volts, self.volts, self.source - self.leakage)

    def time(self, start, end):
        """Time for the node to ramp from start to end, the integral of C(V)/I(V)."""
        value, _ = quad(lambda volts: self.capacitance(volts) / self.current(volts), start, end, limit=200)
        return value


@dataclass
class Side:
    """A half period: the ramp on one node against the threshold held on the other."""

    ramp: Ramp
    hold_current: float       # the other source's current through the resistor (A)
    resistor: float           # R at the corner (Ohm)
    hold_switch: float        # S4 or S3 carrying the threshold current (Ohm)
    ramp_switch: float        # S1 or S2 carrying the ramp current (Ohm)
    offset: float             # trip of V(ramp) - V(hold), signed for this side (V)
    released: float           # the ramp node's level before the swap, the other side's threshold hold (V)
    comparator_delay: float   # from the trip to COMP at VDD/2 (s)
    phase_delay: float        # from COMP at VDD/2 to the switch gates at VDD/2 (s)
    drive_delay: float        # the rest up to the ramp's effective start: switch charge and dead time (s)

    @property
    def threshold(self):
        return self.hold_current * (self.resistor + self.hold_switch) + self.offset

    @property
    def start(self):
        """The ramp node over an empty capacitor: the ramp current's drop across its switch."""
        return self.ramp.current(0.0) * self.ramp_switch

    @property
    def ramp_time(self):
        return self.ramp.time(self.start, self.threshold)

    @property
    def sharing_delay(self):
        """The charge that the ramp node held at the threshold, handed to the empty capacitor at the swap."""
        charge, _ = quad(lambda volts: float(np.interp(volts, self.ramp.cap_volts, self.ramp.node)),
                         self.start, self.released)
        return -charge / self.ramp.current(self.start)

    @property
    def loop_delay(self):
        return self.comparator_delay + self.phase_delay + self.sharing_delay + self.drive_delay

    @property
    def half_period(self):
        return self.ramp_time + self.loop_delay


def effective_start(ramp, start_volts, sample_time, sample_volts):
    """The time at which a ramp seen at sample_volts would have left start_volts."""
    return sample_time - ramp.time(start_volts, sample_volts)


def period(phase0, phase1):
    return phase0.half_period + phase1.half_period


def first_order(phase0, phase1):
    """Equation (9) with the passives and currents at the middle of the ramp."""
    middle = 0.5 * phase0.threshold
    c1 = float(phase0.ramp.capacitance(middle))
    c2 = float(phase1.ramp.capacitance(middle))
    i1 = float(phase0.ramp.current(middle))
    i2 = float(phase1.ramp.current(middle))
    capacitance, current = (c1 + c2) / 2, (i1 + i2) / 2
    alpha = (c1 - c2) / (c1 + c2)
    beta = (i2 - i1) / (i1 + i2)
    resistor = (phase0.resistor + phase1.resistor) / 2
    swing = current * resistor
    ramps = 2 * resistor * capacitance * (1 + 2 * alpha * beta + phase0.offset / swing * (alpha + beta))
    return {"alpha": alpha, "beta": beta, "rc_us": resistor * capacitance * 1e6,
            "first_order_us": (ramps + phase0.loop_delay + phase1.loop_delay) * 1e6}
