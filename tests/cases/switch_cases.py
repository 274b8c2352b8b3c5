from yadek.transistors import NMOS, PMOS, Circuit, Device

# netlists for the switch-level evaluation: one device a line, kind gate end end [width]

# a TSPC first stage and its precharged second stage, both restored in every cycle
TSPC_STAGE = """
p D VDD n1
p CK n1 X
n D X VSS
p CK VDD Y
n X Y n2
n CK n2 VSS
p Y VDD OUTB
n Y OUTB VSS
"""

# the same first stage on a virtual supply behind a header on EN, with no clamp on X
GATED_STAGE = """
p EN VDD V
p D V n1
p CK n1 X
n D X VSS
p CK VDD Y
n X Y n2
n CK n2 VSS
p Y VDD OUTB
n Y OUTB VSS
"""

# the gated stage with a clamp that holds X at VSS while EN is high
CLAMPED_STAGE = GATED_STAGE + """
n EN X VSS
"""

# an inverter that a low TE_B enables, driving the output Z only
THREE_STATE = """
p A VDD n1
p TE_B n1 Z
n TE VSS n2
n A n2 Z
p TE_B VDD TE
n TE_B TE VSS
"""

# a ratioed E-TSPC first stage: the nMOS on D wins over the 0.30 um clocked pMOS
RATIOED = """
p CK VDD A 0.30
n D A VSS 0.52
p A VDD OUT
n A OUT VSS
"""


def circuit(text, pins, name="case"):
    devices = []
    for k, line in enumerate(line for line in text.strip().splitlines() if line.strip()):
        words = line.split()
        width = float(words[4]) if len(words) > 4 else 0.5
        bulk = "VDD" if words[0] == "p" else "VSS"
        devices.append(Device(f"M{k}", PMOS if words[0] == "p" else NMOS, words[1], (words[2], words[3]), bulk,
                              width, 0.13, None))
    return Circuit(name, devices, set(pins.split()) | {"VDD", "VSS"})
