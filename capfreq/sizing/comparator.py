"""Preset potentials of the comparator at 1.62 V, ss, -40 C."""

from .core import Device

VDD = 1.62

# Bias diode gate, the IB pin
BIAS = 0.86

# Input pair source node. With the input at 0.3 V the tail has 0.7 V and carries its
# current; at 0.9 V it is left with 0.1 V. A weak-inversion tail that carries 24 uA with
# 0.1 V does not fit in 200 um, so the tail and the pair are sized at the lower threshold
# and the upper one is shown as a check, where the tail starves to about 20 uA.
TAIL_LOW = 0.92
TAIL_HIGH = 1.52
INPUT_LOW = 0.3
INPUT_HIGH = 0.9

# Preamplifier drains, 12 uA in the load resistors
PREAMP = 0.3

# Gain stage. Its pair keeps its n-well on VDD so that the body effect lifts its source
# well above the diode loads.
TAIL2 = 1.12
GAIN = 0.75

# Mirror diode, also the push-pull output at balance; decision node; sink bias
MIRROR = 0.8
DECISION = 0.81
LIMIT = 0.8

TAIL_CURRENT = 24e-6
GAIN_CURRENT = 14e-6
PUSH_PULL_CURRENT = 8e-6
SINK_UNIT_CURRENT = 2e-6

# The gain-stage load is a diode with a cross-coupled device of 0.6 times its current in
# parallel. The loop gain of the pair of cross devices stays at 0.36, so there is no latch.
CROSS_SHARE = 0.6
DIODE_CURRENT = GAIN_CURRENT / 2 / (1 + CROSS_SHARE)
CROSS_CURRENT = GAIN_CURRENT / 2 - DIODE_CURRENT

BIAS_LENGTH = 2
PAIR_LENGTH = 0.4
GAIN_PAIR_LENGTH = 0.5
NMOS_LENGTH = 0.35
MIRROR_LENGTH = 0.35
LIMIT_LENGTH = 0.5

DEVICES = [
    # bias diode and tails
    Device("XMB", "pfet", BIAS_LENGTH, BIAS, BIAS, VDD, VDD, current=2e-6),
    Device("XMT", "pfet", BIAS_LENGTH, TAIL_LOW, BIAS, VDD, VDD, current=TAIL_CURRENT),
    Device("XMT at 0.9 V", "pfet", BIAS_LENGTH, TAIL_HIGH, BIAS, VDD, VDD, same_as="XMT"),
    Device("XMT2", "pfet", BIAS_LENGTH, TAIL2, BIAS, VDD, VDD, current=GAIN_CURRENT),

    # input pair, n-well on the tail
    Device("XM1", "pfet", PAIR_LENGTH, PREAMP, INPUT_LOW, TAIL_LOW, TAIL_LOW, current=TAIL_CURRENT / 2),
    Device("XM2", "pfet", PAIR_LENGTH, PREAMP, INPUT_LOW, TAIL_LOW, TAIL_LOW, same_as="XM1"),
    Device("XM1 at 0.9 V", "pfet", PAIR_LENGTH, PREAMP, INPUT_HIGH, TAIL_HIGH, TAIL_HIGH, same_as="XM1"),

    # gain stage
    Device("XM3", "pfet", GAIN_PAIR_LENGTH, GAIN, PREAMP, TAIL2, VDD, current=GAIN_CURRENT / 2),
    Device("XM4", "pfet", GAIN_PAIR_LENGTH, GAIN, PREAMP, TAIL2, VDD, same_as="XM3"),
    Device("XM5", "nfet", NMOS_LENGTH, GAIN, GAIN, 0, 0, current=DIODE_CURRENT),
    Device("XM6", "nfet", NMOS_LENGTH, GAIN, GAIN, 0, 0, same_as="XM5"),
    Device("XM7", "nfet", NMOS_LENGTH, GAIN, GAIN, 0, 0, current=CROSS_CURRENT),
    Device("XM8", "nfet", NMOS_LENGTH, GAIN, GAIN, 0, 0, same_as="XM7"),

    # push-pull stage
    Device("XM9", "nfet", NMOS_LENGTH, MIRROR, GAIN, 0, 0, current=PUSH_PULL_CURRENT),
    Device("XM12", "nfet", NMOS_LENGTH, MIRROR, GAIN, 0, 0, same_as="XM9"),
    Device("XM10", "pfet", MIRROR_LENGTH, MIRROR, MIRROR, VDD, VDD, current=PUSH_PULL_CURRENT),
    Device("XM11", "pfet", MIRROR_LENGTH, MIRROR, MIRROR, VDD, VDD, same_as="XM10"),

    # Decision stage: XM13 is a copy of the mirror diode, loaded by a sink of the same
    # current, so it switches where the push-pull output crosses the diode's own voltage.
    # The sink is four copies of the bias diode XMB3.
    Device("XM13", "pfet", MIRROR_LENGTH, DECISION, MIRROR, VDD, VDD, same_as="XM10"),
    Device("XMB2", "pfet", BIAS_LENGTH, LIMIT, BIAS, VDD, VDD, current=SINK_UNIT_CURRENT),
    Device("XMB3", "nfet", LIMIT_LENGTH, LIMIT, LIMIT, 0, 0, current=SINK_UNIT_CURRENT),
    Device("XM14A", "nfet", LIMIT_LENGTH, DECISION, LIMIT, 0, 0, same_as="XMB3"),
    Device("XM14B", "nfet", LIMIT_LENGTH, DECISION, LIMIT, 0, 0, same_as="XMB3"),
    Device("XM14C", "nfet", LIMIT_LENGTH, DECISION, LIMIT, 0, 0, same_as="XMB3"),
    Device("XM14D", "nfet", LIMIT_LENGTH, DECISION, LIMIT, 0, 0, same_as="XMB3"),

    # output inverters, OUTB ahead of OUT
    Device("XM15", "nfet", 0.3, 0, VDD, 0, 0, resistance=3.2e3),
    Device("XM16", "pfet", 0.35, VDD, 0, VDD, VDD, resistance=4.8e3),
    Device("XM17", "nfet", 0.15, 0, VDD, 0, 0, resistance=1.5e3),
    Device("XM18", "pfet", 0.35, VDD, 0, VDD, VDD, resistance=3e3),
    Device("XM19", "nfet", 0.15, 0, VDD, 0, 0, resistance=1.5e3, same_as="XM17"),
    Device("XM20", "pfet", 0.35, VDD, 0, VDD, VDD, resistance=3e3, same_as="XM18"),
]
