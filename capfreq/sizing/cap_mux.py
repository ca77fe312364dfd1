"""Four-branch mux: force and sense switches at the virtual ground, and the select decoder."""

from .core import Device

VDD = 1.62
MID = VDD / 2
# the node between the two series pull-ups of a NOR gate, with the drop split evenly
STACK = (VDD + MID) / 2


def switches(branch, plate, select):
    """Force and sense switch of one branch, each at 0.6 V."""
    return [
        Device(f"XF{branch}", "nfet", 0.15, drain=0.61, gate=VDD, source=0.6, bulk=0.0, resistance=2e3,
               note=f"IFORCE to {plate}, gate {select}"),
        Device(f"XN{branch}", "nfet", 0.15, drain=0.61, gate=VDD, source=0.6, bulk=0.0, resistance=1e3,
               note=f"{plate} to INN, gate {select}"),
    ]


def inverter(name, pin):
    return [
        Device(f"XI{name}N", "nfet", 0.15, drain=MID, gate=VDD, source=0.0, bulk=0.0, current=200e-6,
               note=f"{pin} inverter, pull-down at mid swing"),
        Device(f"XI{name}P", "pfet", 0.35, drain=MID, gate=0.0, source=VDD, bulk=VDD, current=200e-6,
               note=f"{pin} inverter, pull-up at mid swing"),
    ]


def nor(name, output):
    """Two parallel pull-downs, each alone at 200 uA, and two series pull-ups sharing the drop."""
    return [
        Device(f"XG{name}N1", "nfet", 0.15, drain=MID, gate=VDD, source=0.0, bulk=0.0, current=200e-6,
               note=f"{output} pull-down"),
        Device(f"XG{name}N2", "nfet", 0.15, drain=MID, gate=VDD, source=0.0, bulk=0.0, current=200e-6,
               note=f"{output} pull-down"),
        Device(f"XG{name}P1", "pfet", 0.35, drain=STACK, gate=0.0, source=VDD, bulk=VDD, current=200e-6,
               note=f"{output} upper pull-up"),
        Device(f"XG{name}P2", "pfet", 0.35, drain=MID, gate=0.0, source=STACK, bulk=VDD, current=200e-6,
               note=f"{output} lower pull-up"),
    ]


DEVICES = (switches(1, "R1PLATE", "ON_R1") + switches(2, "CSN", "ON_A") + switches(3, "CSNB", "ON_B")
           + switches(4, "R2PLATE", "ON_R2")
           + inverter("R", "REFSEL") + inverter("B", "BSEL")
           + nor("A", "ON_A") + nor("B", "ON_B") + nor("R1", "ON_R1") + nor("R2", "ON_R2"))
