"""Preset potentials of the bias mirror at 1.62 V, ss, -40 C."""

from .core import Device

VDD = 1.62
BRANCH = 2e-6

# Diode and cascode-gate nodes. IREF is only 0.12 V above Vt, because W L >= 200 um2 at
# L = 18 um needs W/L = 0.62 for 2 uA.
IREF = 0.73
NCAS = 1.00
PDIODE = 0.79
PCAS = 0.60

# The three NMOS units that set IUP and IDN (XMN1, the reference, and XMN2 and XMN3) are each two
# L = 15 um devices in series, a composite of 30 um, because their mismatch set most of the period
# sigma and the models stop at L = 20 um. The bias units XMN4 to XMN6 are two L = 11.5 um devices.
# The layout splits every device into two parallel halves, and at L = 11.5 the narrower half comes
# out 7.07 um wide, just inside the kit's 7 um width bin of XMN1 to XMN3, so that the units track
# over the corners. A longer unit would only add gate capacitance on IREF, which the 2 uA bench
# current charges at power-up. NMID is the node inside each composite.
NMID = 0.035
COMPOSITE_UNIT = 15
BIAS_UNIT = 11.5

# cascode sources, also the replica nodes NREP and PREP of the cascode-gate stacks
NSOURCE = 0.27
PSOURCE = 1.42

# outputs at their loads
IUP = 0.75
IDN = 0.59
IBIAS = 0.80

# start-up: reference pin pulled high while the cascode gate is still low
START_IREF = 1.40
START_NCAS = 0.60
START_CLAMP = 0.80

# nfet_01v8 above L = 18 um fails its model check at the sweep's first width (0.42 um)
NMOS_UNIT = 18
NMOS_CASCODE = 4
PMOS_UNIT = 20
PMOS_CASCODE = 4

DEVICES = [
    # NMOS mirror units: composites for the currents, single devices for the biases
    Device("XMN1A", "nfet", COMPOSITE_UNIT, NSOURCE, IREF, NMID, 0, current=BRANCH),
    Device("XMN1B", "nfet", COMPOSITE_UNIT, NMID, IREF, 0, 0, current=BRANCH),
    Device("XMN2A", "nfet", COMPOSITE_UNIT, NSOURCE, IREF, NMID, 0, same_as="XMN1A"),
    Device("XMN2B", "nfet", COMPOSITE_UNIT, NMID, IREF, 0, 0, same_as="XMN1B"),
    Device("XMN3A", "nfet", COMPOSITE_UNIT, NSOURCE, IREF, NMID, 0, same_as="XMN1A"),
    Device("XMN3B", "nfet", COMPOSITE_UNIT, NMID, IREF, 0, 0, same_as="XMN1B"),
    Device("XMN4A", "nfet", BIAS_UNIT, NSOURCE, IREF, NMID, 0, current=BRANCH),
    Device("XMN4B", "nfet", BIAS_UNIT, NMID, IREF, 0, 0, current=BRANCH),
    Device("XMN5A", "nfet", BIAS_UNIT, NSOURCE, IREF, NMID, 0, same_as="XMN4A"),
    Device("XMN5B", "nfet", BIAS_UNIT, NMID, IREF, 0, 0, same_as="XMN4B"),
    Device("XMN6A", "nfet", BIAS_UNIT, PCAS, IREF, NMID, 0, same_as="XMN4A"),
    Device("XMN6B", "nfet", BIAS_UNIT, NMID, IREF, 0, 0, same_as="XMN4B"),

    # NMOS cascodes
    Device("XMNC1", "nfet", NMOS_CASCODE, IREF, NCAS, NSOURCE, 0, current=BRANCH),
    Device("XMNC2", "nfet", NMOS_CASCODE, IDN, NCAS, NSOURCE, 0, current=BRANCH),
    Device("XMNC3", "nfet", NMOS_CASCODE, PDIODE, NCAS, NSOURCE, 0, current=BRANCH),
    Device("XMNC4", "nfet", NMOS_CASCODE, IBIAS, NCAS, NSOURCE, 0, current=BRANCH),
    Device("XMNC5", "nfet", NMOS_CASCODE, IBIAS, NCAS, NSOURCE, 0, current=BRANCH),

    # PMOS mirror units
    Device("XMP1", "pfet", PMOS_UNIT, PSOURCE, PDIODE, VDD, VDD, current=BRANCH),
    Device("XMP2", "pfet", PMOS_UNIT, PSOURCE, PDIODE, VDD, VDD, current=BRANCH),
    Device("XMP3", "pfet", PMOS_UNIT, NCAS, PDIODE, VDD, VDD, same_as="XMP1"),

    # PMOS cascodes
    Device("XMPC1", "pfet", PMOS_CASCODE, PDIODE, PCAS, PSOURCE, VDD, current=BRANCH),
    Device("XMPC2", "pfet", PMOS_CASCODE, IUP, PCAS, PSOURCE, VDD, current=BRANCH),

    # cascode-gate stacks
    Device("XMNB", "nfet", NMOS_CASCODE, NCAS, NCAS, NSOURCE, 0, current=BRANCH),
    Device("XMNT", "nfet", 8, NSOURCE, NCAS, 0, 0, current=BRANCH),
    Device("XMPB", "pfet", PMOS_CASCODE, PCAS, PCAS, PSOURCE, VDD, current=BRANCH),
    Device("XMPT", "pfet", 8, PSOURCE, PCAS, VDD, VDD, current=BRANCH),

    # start-up follower, sized at start and shown off at the operating point
    Device("XMS", "nfet", 1, VDD, START_IREF, START_NCAS, 0, current=1e-6),
    Device("XMS in operation", "nfet", 1, VDD, IREF, NCAS, 0, same_as="XMS"),

    # IREF clamp, sized with the supply still at zero and shown off at the operating point
    Device("XMC", "nfet", 1, START_CLAMP, START_CLAMP, 0, 0, current=BRANCH),
    Device("XMC in operation", "nfet", 1, IREF, IREF, VDD, 0, same_as="XMC"),
]
