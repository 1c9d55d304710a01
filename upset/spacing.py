import argparse
import itertools
import os
import sys

# The GDS reader of the build's layer check, with its messages in our name
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import gds_layers  # noqa: E402
from gds_layers import db  # noqa: E402

gds_layers.PREFIX = "spacing"

DEFAULT_SUPPLIES = ["VDD", "VSS"]
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


def fail(message):
    print(f"spacing: {message}", file=sys.stderr)
    sys.exit(1)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        fail(message)


# INPUTS
def load_layout(path, cell_name):
    layout, cell = gds_layers.load(path, cell_name)
    cell.flatten(True)
    return layout, cell


def load_schematic(path, cell_name):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    netlist = db.Netlist()
    try:
        netlist.read(path, db.NetlistSpiceReader())
    except RuntimeError as error:
        fail(f"{path} does not read as CDL: {error}")
    if netlist.circuit_by_name(cell_name) is None:
        fail(f"{path} has no subcircuit {cell_name}")

    # Compare the cell alone, with any subcircuits it calls opened up
    for circuit in list(netlist.each_circuit_bottom_up()):
        if circuit.name.lower() != cell_name.lower():
            netlist.flatten_circuit(circuit)
    return netlist


# EXTRACTION
def extract(layout, cell):
    # pwell is the cell's extent outside NWell
    extent_index = layout.layer()
    cell.shapes(extent_index).insert(cell.bbox())

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def drawn(layer, datatype, name):
        return l2n.make_polygon_layer(layout.layer(layer, datatype), name)

    activ = drawn(1, 0, "activ")
    gatpoly = drawn(5, 0, "gatpoly")
    cont = drawn(6, 0, "cont")
    metal1 = drawn(8, 0, "metal1")
    metal1_pin = drawn(8, 2, "metal1_pin")
    metal1_text = l2n.make_text_layer(layout.layer(8, 25), "metal1_text")
    via1 = drawn(19, 0, "via1")
    metal2 = drawn(10, 0, "metal2")
    metal2_pin = drawn(10, 2, "metal2_pin")
    metal2_text = l2n.make_text_layer(layout.layer(10, 25), "metal2_text")
    psd = drawn(14, 0, "psd")
    nwell = drawn(31, 0, "nwell")
    extent = l2n.make_polygon_layer(extent_index, "extent")

    # DERIVED LAYERS
    pwell = extent - nwell
    nactiv = activ - psd
    pactiv = activ & psd
    gate = gatpoly & activ
    ngate = nactiv & gate
    pgate = pactiv & gate
    nsd = (nactiv - nwell).interacting(ngate) - ngate
    psd_fet = (pactiv & nwell).interacting(pgate) - pgate
    ntap = (nactiv & nwell) - gatpoly
    ptap = (pactiv & pwell) - gatpoly
    for name, region in (("pwell", pwell), ("ngate", ngate), ("pgate", pgate),
                         ("nsd", nsd), ("psd_fet", psd_fet), ("ntap", ntap), ("ptap", ptap)):
        l2n.register(region, name)

    # DEVICES
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor(NMOS),
                        {"SD": nsd, "G": ngate, "W": pwell,
                         "tS": nsd, "tD": nsd, "tG": gatpoly})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor(PMOS),
                        {"SD": psd_fet, "G": pgate, "W": nwell,
                         "tS": psd_fet, "tD": psd_fet, "tG": gatpoly})

    # CONNECTIVITY
    # A layer joins its own touching shapes only once it is declared alone.
    for region in (nsd, psd_fet, ntap, ptap, pwell, nwell, gatpoly, cont,
                   metal1, metal1_pin, via1, metal2, metal2_pin):
        l2n.connect(region)
    for lower, upper in ((nsd, cont), (psd_fet, cont), (ntap, cont), (ptap, cont),
                         (gatpoly, cont), (nwell, ntap), (pwell, ptap),
                         (cont, metal1), (metal1, metal1_pin), (metal1, metal1_text),
                         (metal1, via1), (via1, metal2), (metal2, metal2_pin),
                         (metal2, metal2_text)):
        l2n.connect(lower, upper)

    # The VSS rails on the top and bottom edges meet only in the row, so
    # labels of one name make one net.
    l2n.join_net_names("*")
    l2n.extract_netlist()

    for entry in l2n.each_error():
        if entry.severity == db.LogEntryData.Error:
            fail(f"extraction of {cell.name}: {entry.message}")
    return l2n, (nsd, psd_fet)


# COMPARE
class CompareLog(db.GenericNetlistCompareLogger):
    def __init__(self):
        super().__init__()
        self.pairs = []
        self.ambiguous = []
        self.reasons = []

    def match_nets(self, layout_net, schematic_net):
        self.pairs.append((layout_net, schematic_net))

    def match_ambiguous_nets(self, layout_net, schematic_net, message=""):
        self.pairs.append((layout_net, schematic_net))
        self.ambiguous.append((layout_net, schematic_net))

    def log_entry(self, severity, message):
        if severity == db.GenericNetlistCompareLogger.Error:
            self.reasons.append(message)

    def device_mismatch(self, layout_device, schematic_device, message=""):
        if layout_device is None:
            self.reasons.append(f"device {schematic_device.expanded_name()} "
                                f"({schematic_device.device_class().name}) of the CDL "
                                "has no match in the layout")
        elif schematic_device is None:
            self.reasons.append(f"layout device {layout_device.expanded_name()} "
                                f"({layout_device.device_class().name}) "
                                "has no match in the CDL")

    def match_devices_with_different_parameters(self, layout_device, schematic_device):
        sizes = ", ".join(f"{name} {layout_device.parameter(name):g} against "
                          f"{schematic_device.parameter(name):g}" for name in ("W", "L"))
        self.reasons.append(f"layout device {layout_device.expanded_name()} pairs with "
                            f"{schematic_device.expanded_name()} of the CDL at other sizes "
                            f"({sizes} um)")

    def match_devices_with_different_device_classes(self, layout_device, schematic_device):
        self.reasons.append(f"layout device {layout_device.expanded_name()} "
                            f"({layout_device.device_class().name}) pairs with "
                            f"{schematic_device.expanded_name()} "
                            f"({schematic_device.device_class().name}) of the CDL")

    def circuit_mismatch(self, layout_circuit, schematic_circuit, message=""):
        self.reasons.append(message or "circuits do not match")


def describe(net):
    return net.expanded_name() if net is not None else "(none)"


def name_nets(l2n, schematic, cell_name):
    layout_netlist = l2n.netlist()
    layout_netlist.make_top_level_pins()
    layout_netlist.combine_devices()
    schematic.combine_devices()

    log = CompareLog()
    if not db.NetlistComparer(log).compare(layout_netlist, schematic):
        reasons = "; ".join(dict.fromkeys(log.reasons)) or "no reason given"
        fail(f"layout of {cell_name} does not match its CDL: {reasons}")

    names = {}
    for layout_net, schematic_net in log.pairs:
        if layout_net is None or schematic_net is None:
            fail(f"compare left net {describe(layout_net)} of the layout "
                 f"without a CDL net {describe(schematic_net)}")
        names[layout_net.cluster_id] = schematic_net.name.lower()

        # A label on the wrong net or a lost pin label still leaves the
        # topology equal, so the names are checked here.
        label = layout_net.name.lower()
        if label and label != schematic_net.name.lower():
            fail(f"label {layout_net.name} is on the layout net that the CDL calls "
                 f"{schematic_net.name}")
    for layout_net, schematic_net in log.ambiguous:
        if layout_net.name.lower() != schematic_net.name.lower():
            fail(f"compare paired layout net {describe(layout_net)} with "
                 f"{schematic_net.name} only by choice among equal nets")

    circuit = schematic.circuit_by_name(cell_name)
    labelled = {layout_net.name.lower() for layout_net, _ in log.pairs}
    for pin in circuit.each_pin():
        net = circuit.net_for_pin(pin)
        if net is not None and net.name.lower() not in labelled:
            fail(f"pin {net.name} of the CDL has no label in the layout")
    return layout_netlist.circuit_by_name(cell_name), names


# NODES
def nodes_of(circuit, names, supplies):
    parent = {name: name for name in names.values() if name not in supplies}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for device in circuit.each_device():
        ends = [names[device.net_for_terminal(terminal).cluster_id]
                for terminal in ("S", "D") if device.net_for_terminal(terminal)]
        ends = [name for name in ends if name not in supplies]
        if len(ends) == 2:
            parent[root(ends[0])] = root(ends[1])

    groups = {}
    for name in parent:
        groups.setdefault(root(name), []).append(name)
    return {name: "+".join(sorted(groups[root(name)])) for name in parent}


# DISTANCE
def edge_gap(first, second):
    if first.intersects(second):
        return 0.0
    return min(first.euclidian_distance(second.p1), first.euclidian_distance(second.p2),
               second.euclidian_distance(first.p1), second.euclidian_distance(first.p2))


def region_gap(first, second, dbu):
    if not first.interacting(second).is_empty():
        return 0.0

    # Integer edges round a diagonal distance to whole database units.
    ones = [edge.to_dtype(dbu) for edge in first.edges()]
    others = [edge.to_dtype(dbu) for edge in second.edges()]
    return min(edge_gap(one, other) for one in ones for other in others)


# MAIN
def main():
    parser = Parser(prog="spacing.py")
    parser.add_argument("gds")
    parser.add_argument("cdl")
    parser.add_argument("cell")
    parser.add_argument("nets", nargs="+", metavar="net")
    parser.add_argument("--supply", action="append", metavar="NAME")
    arguments = parser.parse_args()
    supplies = {name.lower() for name in arguments.supply or DEFAULT_SUPPLIES}
    struck = [name.lower() for name in arguments.nets]

    layout, cell = load_layout(arguments.gds, arguments.cell)
    schematic = load_schematic(arguments.cdl, arguments.cell)
    l2n, diffusion_layers = extract(layout, cell)
    circuit, names = name_nets(l2n, schematic, arguments.cell)

    for name in struck:
        if name in supplies:
            fail(f"net {name} is a supply")
        if name not in names.values():
            fail(f"net {name} is not in {arguments.cell}")
    node_of = nodes_of(circuit, names, supplies)

    # Source and drain diffusion of every net and node
    net_diffusion = {}
    for net in circuit.each_net():
        name = names.get(net.cluster_id)
        if name in node_of:
            region = db.Region()
            for layer in diffusion_layers:
                region = region + l2n.shapes_of_net(net, layer, True)
            net_diffusion[name] = region
    diffusion = {}
    for name, region in net_diffusion.items():
        if not region.is_empty():
            node = node_of[name]
            diffusion[node] = diffusion.get(node, db.Region()) + region

    nodes = sorted({node_of[name] for name in struck})
    for name in struck:
        has = not net_diffusion.get(name, db.Region()).is_empty()
        print(f"net {name} node {node_of[name]} diffusion {'yes' if has else 'no'}")
    for node in nodes:
        members = " ".join(sorted(node.split("+")))
        print(f"node {node} {members}")
    for first, second in itertools.combinations([node for node in nodes if node in diffusion], 2):
        gap = region_gap(diffusion[first], diffusion[second], layout.dbu)
        print(f"distance {first} {second} {gap:.4f}")


if __name__ == "__main__":
    main()
