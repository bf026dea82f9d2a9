"""Bit-exact reference of saat_ctrl's arithmetic, and the same steps in exact arithmetic."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LINEAR = ROOT / "rtl" / "saat_linear.svh"

CYCLES = 177
QUOTIENT_BITS = 20
QUOTIENT_MAX = (1 << QUOTIENT_BITS) - 1
OFFSET_FRACTION = 6
Y_FRACTION = 16
T_FRACTION = 10
V_SHIFT = 18
V_BITS = 22

FIRST, CALIBRATION, NORMAL = "first", "calibration", "normal"


def weight_sum(cycles=CYCLES):
    return cycles * (cycles - 1) // 2


def coi_sum(bits):
    """C = sum over cycles j of (N - 1 - j) b_j."""
    cycles = len(bits)
    if cycles < 2 or any(bit not in (0, 1) for bit in bits):
        raise ValueError("a conversion is at least two bits of 0 and 1")
    return sum((cycles - 1 - j) * bit for j, bit in enumerate(bits))


def read_linear(path=LINEAR):
    """A, B and T0 from the include file that the RTL reads."""
    text = Path(path).read_text()
    found = dict(re.findall(r"^localparam real LINEAR_(A|B|T0) = ([-+0-9.eE]+);$", text, re.M))
    if set(found) != {"A", "B", "T0"}:
        raise ValueError(f"{path} does not hold LINEAR_A, LINEAR_B and LINEAR_T0")
    return float(found["A"]), float(found["B"]), float(found["T0"])


def to_fixed(value, fraction):
    """SystemVerilog's cast of a real to an integer rounds halves away from zero."""
    scaled = value * 2.0**fraction
    return int(math.copysign(math.floor(abs(scaled) + 0.5), scaled))


@dataclass(frozen=True)
class Constants:
    weights: int
    k_fixed: int
    b_fixed: int
    t0_fixed: int

    @classmethod
    def build(cls, linear, cycles=CYCLES):
        a, b, t0 = linear
        return cls(weight_sum(cycles), to_fixed(a + b * t0, Y_FRACTION + T_FRACTION), to_fixed(b, Y_FRACTION),
                   to_fixed(t0, T_FRACTION))


def divide(dividend, divisor):
    """Restoring divide into QUOTIENT_BITS bits, saturated when the quotient does not fit."""
    if (dividend >> QUOTIENT_BITS) >= divisor:
        return QUOTIENT_MAX
    return dividend // divisor


@dataclass
class Calibration:
    passed: bool
    negative: bool
    magnitude: int


def calibrate(coi, constants):
    """The offset D = 2C - W of a calibration conversion; it fails when 4|D| > W."""
    offset = 2 * coi - constants.weights
    return Calibration(4 * abs(offset) <= constants.weights, offset < 0, abs(offset))


def reading(coi, calibration, v_cal, v_prev, trim, constants):
    """One corrected reading: temp in 1/256 C and the VBE figure V that the next reading rescales by."""
    if not -128 <= trim <= 127:
        raise ValueError(f"trim is eight bits, not {trim}")

    # offset rescaled by VBE at calibration over VBE now
    product = (calibration.magnitude << OFFSET_FRACTION) * v_cal
    offset = divide(product, v_prev)

    # 2 / mu
    corrected = (coi << OFFSET_FRACTION) + (offset if calibration.negative else -offset)
    if corrected <= 0:
        y0 = QUOTIENT_MAX
    else:
        y0 = divide((8 * constants.weights) << QUOTIENT_BITS, corrected)

    # trim and linearisation: T + T0 = (A + B T0) / (y + B)
    divisor = y0 + constants.b_fixed + (trim << (Y_FRACTION - 10))
    quotient = divide(constants.k_fixed, divisor)
    temp = (quotient - (constants.t0_fixed - 2)) >> 2
    temp = max(-32768, min(32767, temp))

    v = ((quotient * y0) >> V_SHIFT) & ((1 << V_BITS) - 1)
    return temp, v


class Controller:
    """The controller's readings over a sequence of conversions after a reset."""

    def __init__(self, linear, cycles=CYCLES):
        self.constants = Constants.build(linear, cycles)
        self.stage = FIRST
        self.attempts = 0
        self.err = False
        self.ready = False
        self.temp = 0
        self.calibration = None
        self.v_cal = 1
        self.v_prev = 1
        self.first = False

    def calibration_conversion(self, coi):
        """Returns whether another calibration follows."""
        result = calibrate(coi, self.constants)
        if result.passed:
            self.calibration = result
            self.v_cal = self.v_prev = 1
            self.first = True
            return False
        self.attempts += 1
        if self.attempts == 3:
            self.err = True
            return False
        return True

    def normal_conversion(self, coi, trim=0):
        if self.calibration is None or self.err:
            return
        self.temp, v = reading(coi, self.calibration, self.v_cal, self.v_prev, trim, self.constants)
        self.v_prev = v
        if self.first:
            self.v_cal = v
            self.first = False
        self.ready = True

    def conversion(self, coi, trim=0):
        """One whole conversion in the order after reset; returns the stage that it was."""
        stage = self.stage
        if stage == FIRST:
            self.stage = CALIBRATION
        elif stage == CALIBRATION:
            self.stage = CALIBRATION if self.calibration_conversion(coi) else NORMAL
        else:
            self.normal_conversion(coi, trim)
        return stage


def exact_celsius(mu, linear, trim=0):
    a, b, t0 = linear
    y = 2.0 / mu + trim / 1024.0
    return (a - y * t0) / (y + b)


def exact_readings(mu_cal, mus, linear, trim=0):
    """The same steps on the same counts in floating point, for each normal reading after the calibration."""
    t0 = linear[2]
    d = 2.0 * mu_cal - 1.0
    temps = []
    vbe_cal = vbe_prev = None
    for mu in mus:
        ratio = 1.0 if vbe_cal is None else vbe_cal / vbe_prev
        corrected = mu - d * ratio
        temp = exact_celsius(corrected, linear, trim)
        vbe = (temp + t0) * 2.0 / corrected
        if vbe_cal is None:
            vbe_cal = vbe
        vbe_prev = vbe
        temps.append(temp)
    return temps
