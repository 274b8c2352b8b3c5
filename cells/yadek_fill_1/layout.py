SITES = 1
PORTS = "VDD VSS"
LEF_CLASS = "CORE SPACER"


def draw(cell):
    pass
