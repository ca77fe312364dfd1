"""Reference and sensor mux: force and sense switches at the virtual ground."""

from .core import Device

VDD = 1.62

DEVICES = [
    Device("XF1", "nfet", 0.15, drain=0.61, gate=VDD, source=0.6, bulk=0.0, resistance=2e3,
           note="IFORCE to the reference plate, gate REFSEL"),
    Device("XN1", "nfet", 0.15, drain=0.61, gate=VDD, source=0.6, bulk=0.0, resistance=1e3,
           note="reference plate to INN, gate REFSEL"),
    Device("XF2", "nfet", 0.15, drain=0.61, gate=VDD, source=0.6, bulk=0.0, resistance=2e3,
           note="IFORCE to CSN, gate REFSELB"),
    Device("XN2", "nfet", 0.15, drain=0.61, gate=VDD, source=0.6, bulk=0.0, resistance=1e3,
           note="CSN to INN, gate REFSELB"),
    Device("XI1", "nfet", 0.15, drain=VDD / 2, gate=VDD, source=0.0, bulk=0.0, current=200e-6,
           note="REFSEL inverter, pull-down at mid swing"),
    Device("XI2", "pfet", 0.35, drain=VDD / 2, gate=0.0, source=VDD, bulk=VDD, current=200e-6,
           note="REFSEL inverter, pull-up at mid swing"),
]
