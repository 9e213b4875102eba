"""Bench settings that the decks and the measure step share."""

from bortune.reference import CORE

# devices whose headroom the op bench prints: the saturated ones by VDS - VDSAT, and M2C, held
# in triode on purpose, by its VDS alone
SATURATED = ("M1", "M2", "M5", "M5C", "M6", "M6C")
TRIODE = ("M2C",)

# the stability bench: VDD steps up by STEP_V in STEP_RISE_NS at STEP_AT_US, and the run ends at
# STOP_US; its internal step of at most MAX_STEP_NS resolves the loop's ringing near 150 kHz
STEP_AT_US = 100
STEP_V = 0.02
STEP_RISE_NS = 100
STOP_US = 400
PRINT_STEP_NS = 20
MAX_STEP_NS = 100


def copy_name(device):
    return f"xcopy_{device.lower()}"


def headroom_vectors():
    """The op bench's vectors, DEVICE_vds and DEVICE_vdsat of each copy, with their probes."""
    return {f"{device.lower()}_{quantity}":
            f"@m.{copy_name(device)}.m{CORE[device][0]}[{quantity}]"
            for device in SATURATED + TRIODE for quantity in ("vds", "vdsat")}
