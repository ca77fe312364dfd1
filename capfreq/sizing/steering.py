"""Steering switches and the dump loads that keep each source in saturation."""

from .core import Device

VDD = 1.62

DEVICES = [
    Device("XS1", "nfet", 0.15, drain=0.61, gate=VDD, source=0.6, bulk=0.0, resistance=5e3,
           note="IUP to IFORCE, gate CH"),
    Device("XS2", "nfet", 0.15, drain=0.61, gate=VDD, source=0.6, bulk=0.0, resistance=5e3,
           note="IUP to its dump, gate CHB"),
    Device("XS3", "nfet", 0.15, drain=0.61, gate=VDD, source=0.6, bulk=0.0, resistance=5e3,
           note="IFORCE to IDN, gate CHB"),
    Device("XS4", "nfet", 0.15, drain=0.66, gate=VDD, source=0.65, bulk=0.0, resistance=5e3,
           note="IDN dump to IDN, gate CH"),
    Device("XD1", "nfet", 2.0, drain=0.6, gate=0.6, source=0.0, bulk=0.0, current=2e-6,
           note="IUP dump diode, holds the dumped source near the virtual-ground level"),
    Device("XD2", "pfet", 4.0, drain=0.65, gate=0.65, source=VDD, bulk=VDD, current=2e-6,
           note="IDN dump diode"),
]
