#!/usr/bin/env python3
import re
import sys

SUBCKT = "wur_logic_cells"
PORTS = (["vdd", "vss", "clk", "en_seq", "code0", "code1", "code2", "code3", "dout"]
         + [f"addr{bit}" for bit in range(16)] + ["tol0", "tol1",
         "bias_en", "rst1_n", "rst2_n", "trim0", "trim1", "trim2", "trim3",
         "comp_en", "valid", "match"])
BUSES = ("code", "trim", "addr", "tol")
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


# Pins go in the order of the kit's SPICE subcircuits, which is not the Liberty
# order that Yosys write_spice would use.
def kit_pin_orders(path):
    orders = {}
    lines = open(path).read().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            orders[words[1]] = words[2:]
    return orders


# An escaped hierarchical name such as \correlator.history [3] becomes correlator_history_3.
def node(net):
    net = net.strip().lstrip("\\")
    if not re.fullmatch(r"[\w.]+\s?(\[\d+\])?", net):
        sys.exit(f"net {net!r} is a constant or an expression; tie it with a kit cell")
    net = re.sub(r"\s", "", net).replace(".", "_")
    match = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    if match:
        name, bit = match.groups()
        return f"{name}{bit}" if name in BUSES else f"{name}_{bit}"
    return net


def instances(verilog):
    body = re.sub(r"/\*.*?\*/", "", verilog, flags=re.S)
    pattern = re.compile(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
    for cell, name, pins in pattern.findall(body):
        connections = dict(re.findall(r"\.(\w+)\s*\(\s*([^)]*?)\s*\)", pins))
        yield cell, name, connections


def main():
    verilog_path, kit_spice, out_path = sys.argv[1:4]
    try:
        verilog = open(verilog_path).read()
        orders = kit_pin_orders(kit_spice)
    except OSError as error:
        sys.exit(str(error))

    # Every output port must come from a cell, since a subcircuit cannot
    # join two of its ports without a device between them.
    if re.search(r"^\s*assign\b", verilog, flags=re.M):
        sys.exit(f"{verilog_path}: an assign is left; buffer it in the Yosys script")

    lines = [f".subckt {SUBCKT} " + " ".join(PORTS)]
    count = 0
    flops = 0
    used = set()
    for cell, name, connections in instances(verilog):
        if cell not in orders:
            sys.exit(f"{cell} is not in {kit_spice}")
        nodes = []
        for pin in orders[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections:
                nodes.append(node(connections[pin]))
            else:
                sys.exit(f"{name} ({cell}): pin {pin} is not connected")
        # a flop is named after its output, so a bench can set its latch by name
        flop = cell.startswith(("sg13g2_df", "sg13g2_sdf"))
        if flop and "Q" in connections:
            instance = "x" + node(connections["Q"])
        else:
            instance = "x" + re.sub(r"\W", "", name).strip("_")
        lines.append(f"{instance} " + " ".join(nodes) + f" {cell}")
        used.update(nodes)
        count += 1
        flops += flop
    lines.append(".ends")

    unconnected = [port for port in PORTS if port not in used]
    if unconnected:
        sys.exit(f"{verilog_path}: no cell on port(s) {' '.join(unconnected)}")

    with open(out_path, "w") as out:
        out.write("\n".join(lines) + "\n")
    print(f"{out_path}: {count} kit cells, {flops} flip-flops")


if __name__ == "__main__":
    main()
