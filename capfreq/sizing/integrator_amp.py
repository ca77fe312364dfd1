"""Preset potentials of the integrator amplifier at 1.62 V, ss, -40 C."""

from .core import Device

VDD = 1.62

# Bias diode gate, the IB pin
BIAS = 0.82
TAIL = 1.37
INPUT = 0.6

# First-stage drains, also the second stage's gate. At 0.65 V the nfet sits about 0.05 V below
# its threshold and the second-stage device needs 186 um, so the drains are held at 0.75 V.
DRAIN1 = 0.75

OUT = 0.6
OUT_LOW = 0.3
OUT_HIGH = 0.9

TAIL_CURRENT = 10e-6
STAGE2_CURRENT = 65e-6

# Nulling gate at the second stage's gate potential. The low-Vt pfet carries the conductance, its
# n-well on its own terminal. Its gate comes from a replica: a diode pfet of the same length on a
# copy of the second stage's gate potential, carrying a fixed current, so the nulling pfet runs at the
# replica's overdrive and its resistance follows the square law of 1/gm6 over the corners. At
# ss_cold the replica's gate sits near VSS, where the sink is in triode.
NULLING_PFET = 4e3
NULLING_NFET = 300e3
NULLING_GATE = 0.05
REPLICA_CURRENT = 2e-6

MIRROR_LENGTH = 1
PAIR_LENGTH = 1.5
LOAD_LENGTH = 1
STAGE2_LENGTH = 0.5

DEVICES = [
    # bias diode and current sources
    Device("XMB", "pfet", MIRROR_LENGTH, BIAS, BIAS, VDD, VDD, current=2e-6),
    Device("XM5", "pfet", MIRROR_LENGTH, TAIL, BIAS, VDD, VDD, current=TAIL_CURRENT),
    Device("XM7", "pfet", MIRROR_LENGTH, OUT, BIAS, VDD, VDD, current=STAGE2_CURRENT),
    Device("XM7 at 0.3 V", "pfet", MIRROR_LENGTH, OUT_LOW, BIAS, VDD, VDD, same_as="XM7"),
    Device("XM7 at 0.9 V", "pfet", MIRROR_LENGTH, OUT_HIGH, BIAS, VDD, VDD, same_as="XM7"),

    # input pair, n-well on the tail
    Device("XM1", "pfet", PAIR_LENGTH, DRAIN1, INPUT, TAIL, TAIL, current=TAIL_CURRENT / 2),
    Device("XM2", "pfet", PAIR_LENGTH, DRAIN1, INPUT, TAIL, TAIL, same_as="XM1"),

    # mirror load
    Device("XM3", "nfet", LOAD_LENGTH, DRAIN1, DRAIN1, 0, 0, current=TAIL_CURRENT / 2),
    Device("XM4", "nfet", LOAD_LENGTH, DRAIN1, DRAIN1, 0, 0, same_as="XM3"),

    # second stage
    Device("XM6", "nfet", STAGE2_LENGTH, OUT, DRAIN1, 0, 0, current=STAGE2_CURRENT),
    Device("XM6 at 0.3 V", "nfet", STAGE2_LENGTH, OUT_LOW, DRAIN1, 0, 0, same_as="XM6"),
    Device("XM6 at 0.9 V", "nfet", STAGE2_LENGTH, OUT_HIGH, DRAIN1, 0, 0, same_as="XM6"),

    # nulling transmission gate
    Device("XMRP", "pfet", 0.35, DRAIN1, NULLING_GATE, DRAIN1, DRAIN1, resistance=NULLING_PFET),
    Device("XMRN", "nfet", 4, DRAIN1, VDD, DRAIN1, 0, resistance=NULLING_NFET),

    # nulling gate replica: feed, second-stage copy, overdrive diode and its sink
    Device("XM8", "pfet", MIRROR_LENGTH, DRAIN1, BIAS, VDD, VDD, current=2 * REPLICA_CURRENT),
    Device("XM11", "nfet", STAGE2_LENGTH, DRAIN1, DRAIN1, 0, 0, current=REPLICA_CURRENT),
    Device("XMD", "pfet", 0.35, NULLING_GATE, NULLING_GATE, DRAIN1, DRAIN1, current=REPLICA_CURRENT),
    Device("XM12", "nfet", STAGE2_LENGTH, NULLING_GATE, DRAIN1, 0, 0, current=REPLICA_CURRENT),
]
