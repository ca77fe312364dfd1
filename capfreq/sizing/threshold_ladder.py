"""Threshold selector switches: 0.3 V through NMOS, 0.9 V through low-Vt PMOS."""

from .core import Device

VDD = 1.62

DEVICES = [
    Device("XS1", "nfet", 0.15, drain=0.31, gate=VDD, source=0.3, bulk=0.0, resistance=1e3,
           note="0.3 V tap to VTH, gate SEL"),
    Device("XS2", "pfet", 0.35, drain=0.91, gate=0.0, source=0.9, bulk=0.9, resistance=5e3,
           note="0.9 V tap to VTH, gate SEL, n-well on the 0.9 V tap"),
    # minor halves of each gate barely conduct at the sizing corner; they take the main half's width
    Device("XS3", "pfet", 0.35, drain=0.31, gate=0.0, source=0.3, bulk=0.9, resistance=5e3, same_as="XS2",
           note="0.3 V tap to VTH, gate SELB"),
    Device("XS4", "nfet", 0.15, drain=0.91, gate=VDD, source=0.9, bulk=0.0, resistance=5e3, same_as="XS1",
           note="0.9 V tap to VTH, gate SELB"),
]
