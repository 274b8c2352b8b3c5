from dataclasses import dataclass, field
from pathlib import Path

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "nSDBlock": (7, 21), "Metal1": (8, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
SUPPLIES = ("VDD", "VSS")
MARGIN = 5000


class ExtractionError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str
    gate: str
    ends: tuple
    bulk: str
    width: float
    length: float
    box: tuple


@dataclass
class Circuit:
    name: str
    devices: list
    labels: set
    shapes: dict = field(default_factory=dict)
    wells: dict = field(default_factory=dict)
    ties: dict = field(default_factory=dict)
    boundary: tuple = None

    def nets(self):
        found = set()
        for device in self.devices:
            found.update((device.gate, *device.ends))
        return found

    def gates(self):
        return {device.gate for device in self.devices}


def read_layout(path):
    import klayout.db as db

    if not Path(path).is_file():
        raise ExtractionError(f"GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ExtractionError(f"GDS {path} cannot be read: {error}") from None
    if not layout.cells():
        raise ExtractionError(f"GDS {path} holds no cell")
    return layout


def boundary_of(layout, cell):
    import klayout.db as db

    index = layout.find_layer(189, 4)
    if index is not None:
        box = db.Region(cell.begin_shapes_rec(index)).bbox()
        if not box.empty():
            return (box.left, box.bottom, box.right, box.top)
    box = cell.bbox()
    return (box.left, box.bottom, box.right, box.top)


def extract(layout, cell, keep_geometry=False):
    # transistors of one cell, flattened, with net names from the Metal1 and Metal2 labels
    import klayout.db as db

    # a placed block is extracted flat, so that its devices and wells land in one circuit
    if cell.child_cells():
        cell.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    l2n.threads = 1

    def polygons(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            index = layout.layer(*LAYERS[name])
        return l2n.make_polygon_layer(index, name)

    def texts(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            index = layout.layer(*LAYERS[name])
        return l2n.make_text_layer(index, name)

    activ, gatpoly, cont, psd = (polygons(n) for n in ("Activ", "GatPoly", "Cont", "pSD"))
    nsd_block, nwell, thick = (polygons(n) for n in ("nSDBlock", "NWell", "ThickGateOx"))
    metals = [polygons(n) for n in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")]
    vias = [polygons(n) for n in ("Via1", "Via2", "Via3", "Via4")]
    labels = [(texts("Metal1.text"), 0), (texts("Metal1.pin"), 0), (texts("Metal2.text"), 1),
              (texts("Metal2.pin"), 1)]

    # device and tie regions as the kit's LVS deck derives them
    bulk = db.Region(cell.bbox().enlarged(MARGIN, MARGIN))
    nactiv = activ - psd - nsd_block
    pactiv = activ & psd
    gate = gatpoly & activ
    ngate = (nactiv & gate) - thick
    pgate = (pactiv & gate) - thick
    nsd = nactiv & ((nactiv - nwell).interacting(ngate) - ngate)
    psd_fet = pactiv & ((pactiv & nwell).interacting(pgate) - pgate)
    ntap = (nactiv & nwell) - gatpoly
    pwell = bulk - nwell
    ptap = (pactiv & pwell) - gatpoly
    # source and drain diffusion butted against a tie is joined to it by the salicide
    nsd_butted = (nsd.edges() & ptap.edges()).extended(0, 0, 1, 1, False)
    psd_butted = (psd_fet.edges() & ntap.edges()).extended(0, 0, 1, 1, False)
    for region, name in ((ngate, "ngate"), (pgate, "pgate"), (nsd, "nsd"), (psd_fet, "psd_fet"),
                         (ntap, "ntap"), (ptap, "ptap"), (pwell, "pwell"), (nsd_butted, "nsd_butted"),
                         (psd_butted, "psd_butted")):
        l2n.register(region, name)

    l2n.extract_devices(db.DeviceExtractorMOS4Transistor(NMOS),
                        {"SD": nsd, "G": ngate, "tS": nsd, "tD": nsd, "tG": gatpoly, "W": pwell})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor(PMOS),
                        {"SD": psd_fet, "G": pgate, "tS": psd_fet, "tD": psd_fet, "tG": gatpoly, "W": nwell})

    for layer in (gatpoly, cont, nsd, psd_fet, ntap, ptap, nwell, pwell, *metals, *vias):
        l2n.connect(layer)
    for layer in (gatpoly, nsd, psd_fet, ntap, ptap):
        l2n.connect(layer, cont)
    l2n.connect(cont, metals[0])
    l2n.connect(nwell, ntap)
    for diffusion, butted, tie in ((nsd, nsd_butted, ptap), (psd_fet, psd_butted, ntap)):
        l2n.connect(butted)
        l2n.connect(diffusion, butted)
        l2n.connect(butted, tie)
    l2n.connect(pwell, ptap)
    for k, via in enumerate(vias):
        l2n.connect(metals[k], via)
        l2n.connect(via, metals[k + 1])
    for text, level in labels:
        l2n.connect(metals[level], text)
    l2n.extract_netlist()
    l2n.netlist().combine_devices()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise ExtractionError(f"no netlist was extracted for {cell.name}")

    def name_of(net):
        return net.name if net is not None and net.name else (net.expanded_name() if net else "?")

    devices = []
    for device in circuit.each_device():
        kind = device.device_class().name
        source, gate_net, drain, well = (device.net_for_terminal(k) for k in range(4))
        box = None
        if keep_geometry and gate_net is not None:
            merged = db.Region()
            for ref in gate_net.each_terminal():
                if ref.device().id() == device.id() and ref.terminal_id() == 1:
                    for region in l2n.shapes_of_terminal(ref).values():
                        merged += region
            if not merged.is_empty():
                b = merged.bbox()
                box = (b.left, b.bottom, b.right, b.top)
        devices.append(Device(device.expanded_name(), kind, name_of(gate_net),
                              (name_of(source), name_of(drain)), name_of(well),
                              device.parameter("W"), device.parameter("L"), box))

    labels = {net.name for net in circuit.each_net() if net.name}
    result = Circuit(cell.name, devices, labels, boundary=boundary_of(layout, cell))
    if keep_geometry:
        for net in circuit.each_net():
            key = name_of(net)
            shapes = db.Region()
            for layer in (metals[0], gatpoly):
                shapes += l2n.shapes_of_net(net, layer, True)
            result.shapes[key] = shapes
            for well_layer, tie_layer in ((nwell, ntap), (pwell, ptap)):
                well = l2n.shapes_of_net(net, well_layer, True)
                if not well.is_empty():
                    result.wells[key] = well
                    result.ties[key] = l2n.shapes_of_net(net, tie_layer, True)
    return result


def read_schematics(paths):
    # the lv devices of every subcircuit, as (model, gate, {drain, source}), and its ports
    found = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            continue
        subckt = None
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt" and len(words) > 1:
                subckt = words[1]
                found[subckt] = ([], set(words[2:]))
            elif head == ".ends":
                subckt = None
            elif subckt and head[0] in "xm" and len(words) >= 6 and words[5].lower() in (NMOS, PMOS):
                drain, gate, source = words[1:4]
                found[subckt][0].append((words[5].lower(), gate, frozenset((drain, source))))
    return found


def schematic_names(circuit, schematics):
    if circuit.name not in schematics:
        return {}
    devices, ports = schematics[circuit.name]
    return match_nets(circuit, devices, ports)


def match_nets(circuit, schematic, ports):
    # extracted net -> schematic net, growing from the named nets while every step is unique
    known = {name: name for name in circuit.labels if name in ports}
    layout = [(d.kind, d.gate, frozenset(d.ends)) for d in circuit.devices]
    used_layout, used_schematic = set(), set()
    changed = True
    while changed:
        changed = False
        for i, (kind, gate, ends) in enumerate(layout):
            if i in used_layout:
                continue
            candidates = []
            for j, (model, s_gate, s_ends) in enumerate(schematic):
                if j in used_schematic or model != kind:
                    continue
                if not consistent(known, gate, s_gate) or not ends_consistent(known, ends, s_ends):
                    continue
                candidates.append(j)
            if len(candidates) != 1:
                continue
            j = candidates[0]
            model, s_gate, s_ends = schematic[j]
            pinned = sum(1 for net in (gate, *ends) if net in known)
            if pinned < 2:
                continue
            used_layout.add(i)
            used_schematic.add(j)
            changed = True
            known.setdefault(gate, s_gate)
            free = [net for net in ends if net not in known]
            rest = [net for net in s_ends if net not in known.values()]
            if len(free) == 1 and len(rest) == 1:
                known[free[0]] = rest[0]
    return known


def consistent(known, net, s_net):
    if net in known:
        return known[net] == s_net
    return s_net not in known.values()


def ends_consistent(known, ends, s_ends):
    mapped = {known[net] for net in ends if net in known}
    return mapped <= set(s_ends)
