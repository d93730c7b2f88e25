"""Clock-domain crossings of a Yosys JSON netlist (python3 tb/cdc_check.py NETLIST.json [--top MODULE])."""
import argparse
import json
import re
import sys
from collections import defaultdict

# word-level flip-flops: clock, data, synchronous reset, enable ports
WORD_FLOPS = {
    "$dff": ("CLK", "D", None, None),
    "$dffe": ("CLK", "D", None, "EN"),
    "$adff": ("CLK", "D", None, None),
    "$adffe": ("CLK", "D", None, "EN"),
    "$sdff": ("CLK", "D", "SRST", None),
    "$sdffe": ("CLK", "D", "SRST", "EN"),
    "$sdffce": ("CLK", "D", "SRST", "EN"),
    "$dffsr": ("CLK", "D", None, None),
    "$dffsre": ("CLK", "D", None, "EN"),
}
GATE_FLOP = re.compile(r"^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE)_([NP01]+)_$")

# combinational cells whose output bit i depends on input bit i alone (when widths agree)
BITWISE = {"$not", "$pos", "$buf", "$and", "$or", "$xor", "$xnor"}
# combinational cells taken whole: every output bit depends on every input bit
WHOLE = {
    "$neg", "$add", "$sub", "$mul", "$div", "$mod", "$divfloor", "$modfloor", "$pow",
    "$shl", "$shr", "$sshl", "$sshr", "$shift", "$shiftx", "$eq", "$ne", "$eqx", "$nex",
    "$lt", "$le", "$gt", "$ge", "$logic_not", "$logic_and", "$logic_or", "$reduce_and",
    "$reduce_or", "$reduce_xor", "$reduce_xnor", "$reduce_bool", "$lut", "$sop", "$bmux",
    "$demux", "$bweqx", "$bwmux", "$alu", "$lcu", "$macc", "$fa",
    "$_BUF_", "$_NOT_", "$_AND_", "$_NAND_", "$_OR_", "$_NOR_", "$_XOR_", "$_XNOR_",
    "$_ANDNOT_", "$_ORNOT_", "$_MUX_", "$_NMUX_", "$_AOI3_", "$_OAI3_", "$_AOI4_", "$_OAI4_",
    "$_MUX4_", "$_MUX8_", "$_MUX16_",
}
IGNORED = {"$scopeinfo"}


class NetlistError(Exception):
    pass


class Flop:
    def __init__(self, clock, data, enable):
        self.clock, self.data, self.enable = clock, data, enable  # net bits


def load(path, top=None):
    try:
        with open(path) as file:
            netlist = json.load(file)
    except FileNotFoundError:
        raise NetlistError(f"no netlist file {path}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise NetlistError(f"{path} is not a readable JSON netlist: {error}") from None
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"{path} holds no Yosys modules")
    if top is None:
        tops = [name for name, module in modules.items()
                if str(module.get("attributes", {}).get("top", "0")).strip("0") == "1"]
        if len(modules) == 1:
            tops = list(modules)
        if len(tops) != 1:
            raise NetlistError(f"{path}: cannot tell the top module among {sorted(modules)}; give --top")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"{path} has no module {top}")
    module = modules[top]
    if not all(isinstance(module.get(key), dict) for key in ("cells", "netnames")):
        raise NetlistError(f"{path}: module {top} lacks cells or netnames")
    return top, module


def bits_of(connection):
    """Net bits of a connection; constants ('0', '1', 'x', 'z') are dropped."""
    return [bit for bit in connection if isinstance(bit, int)]


def names(module):
    """{bit: readable name}, from public net names first."""
    found = {}
    for public in (True, False):
        for name, net in sorted(module["netnames"].items(), key=lambda item: len(item[0])):
            if bool(net.get("hide_name")) == public:
                continue
            bits = net["bits"]
            offset = int(net.get("offset", 0))
            for position, bit in enumerate(bits):
                if isinstance(bit, int) and bit not in found:
                    index = offset + (len(bits) - 1 - position if net.get("upto") else position)
                    found[bit] = name if len(bits) == 1 else f"{name}[{index}]"
    return found


def parse(module):
    """Flip-flops by output bit, combinational fan-in by output bit, and loads by bit."""
    flops, fanin, loads, unknown = {}, defaultdict(set), defaultdict(list), set()
    for cell_name, cell in module["cells"].items():
        kind = cell.get("type", "")
        ports = {port: list(bits) for port, bits in cell.get("connections", {}).items()}
        directions = cell.get("port_directions", {})
        for port, bits in ports.items():
            if directions.get(port) == "input":
                for index, bit in enumerate(bits):
                    if isinstance(bit, int):
                        loads[bit].append((cell_name, port, index))
        match = GATE_FLOP.match(kind)
        if kind in WORD_FLOPS or match:
            if kind in WORD_FLOPS:
                clock_port, data_port, reset_port, enable_port = WORD_FLOPS[kind]
            else:
                clock_port, data_port = "C", "D"
                reset_port = "R" if match[1].startswith("SDFF") else None
                enable_port = "E" if match[1].endswith("E") else None
            clock = bits_of(ports.get(clock_port, []))
            if len(clock) != 1:
                raise NetlistError(f"flip-flop {cell_name} has no clock net")
            reset = bits_of(ports.get(reset_port, [])) if reset_port else []
            enable = bits_of(ports.get(enable_port, [])) if enable_port else []
            for q, d in zip(ports["Q"], ports[data_port]):
                if isinstance(q, int):
                    flops[q] = Flop(clock[0], bits_of([d]) + reset, enable)
        elif kind in BITWISE or kind in WHOLE or kind in ("$mux", "$pmux"):
            outputs = [port for port in ports if directions.get(port) == "output"]
            inputs = [port for port in ports if directions.get(port) == "input"]
            if not outputs:
                raise NetlistError(f"cell {cell_name} ({kind}) has no port directions")
            y = ports[outputs[0]]
            if kind in ("$mux", "$pmux"):
                a, b, s = ports["A"], ports["B"], bits_of(ports["S"])
                for index, bit in enumerate(y):
                    if isinstance(bit, int):
                        fanin[bit] |= set(bits_of([a[index]] + b[index::len(y)]) + s)
            elif kind in BITWISE and all(len(ports[port]) == len(y) for port in inputs):
                for index, bit in enumerate(y):
                    if isinstance(bit, int):
                        fanin[bit] |= set(bits_of([ports[port][index] for port in inputs]))
            else:
                every = set(bits_of([bit for port in inputs for bit in ports[port]]))
                for port in outputs:
                    for bit in bits_of(ports[port]):
                        fanin[bit] |= every
        elif kind not in IGNORED:
            unknown.add(kind)
    if unknown:
        raise NetlistError(f"cell types this check does not know: {', '.join(sorted(unknown))} "
                           "(flatten the design; latches and memories are not checked)")
    return flops, fanin, loads


def cone(start, flops, fanin):
    """Flip-flops reached backward from the bits through combinational cells."""
    reached, seen, stack = set(), set(), list(start)
    while stack:
        bit = stack.pop()
        if bit in seen:
            continue
        seen.add(bit)
        if bit in flops:
            reached.add(bit)
        else:
            stack.extend(fanin.get(bit, ()))
    return reached


def span(bits, name):
    """'count[15:0]' for a set of bits of one register, else the names joined."""
    groups = defaultdict(list)
    for bit in bits:
        match = re.fullmatch(r"(.*)\[(\d+)\]", name(bit))
        if match:
            groups[match[1]].append(int(match[2]))
        else:
            groups[name(bit)].append(None)
    parts = []
    for base, indices in sorted(groups.items()):
        if None in indices:
            parts.append(base)
        elif len(indices) > 1 and max(indices) - min(indices) == len(indices) - 1:
            parts.append(f"{base}[{max(indices)}:{min(indices)}]")
        else:
            parts.extend(f"{base}[{index}]" for index in sorted(indices, reverse=True))
    return ", ".join(parts)


def check(module):
    """Crossings, each judged synchronised or not.

    One crossing bit into a register must enter a first stage straight from the source flop, and
    that stage must feed one flop of its own clock and nothing else. A register with more crossing
    bits is a bus: it may only be loaded under an enable built from synchronised flags (second
    stages) of its own clock. Asynchronous resets and primary inputs are not followed.
    """
    flops, fanin, loads = parse(module)
    if not flops:
        raise NetlistError("the netlist has no flip-flops")
    bit_names = names(module)
    name = lambda bit: bit_names.get(bit, f"net{bit}")
    clocks = sorted({flop.clock for flop in flops.values()}, key=name)
    if len(clocks) < 2:
        raise NetlistError(f"the netlist has one clock ({name(clocks[0])}): no crossing to check")
    outputs = {bit for port in module.get("ports", {}).values()
               if port.get("direction") in ("output", "inout") for bit in bits_of(port["bits"])}

    # capturing bits grouped by register, with the other clock's flops they reach
    registers = defaultdict(dict)
    for q, flop in flops.items():
        data = {bit for bit in cone(flop.data, flops, fanin) if flops[bit].clock != flop.clock}
        enable = {bit for bit in cone(flop.enable, flops, fanin) if flops[bit].clock != flop.clock}
        if data or enable:
            registers[re.sub(r"\[\d+\]$", "", name(q))][q] = (data, enable)

    def second_stage(q, data, enable):
        """The one flop of its own clock that the first stage q feeds, or a reason."""
        flop = flops[q]
        if enable or len(data) != 1 or flop.data[0] not in data:
            return None, f"logic between {span(data | enable, name)} and {name(q)}"
        feeds = loads.get(q, [])
        targets = [bit for bit, other in flops.items() if other.data[0:1] == [q] and other.clock == flop.clock]
        if len(feeds) != 1 or q in outputs or len(targets) != 1:
            return None, f"{name(q)} feeds {len(feeds) + (q in outputs)} loads, not one flop of its own domain"
        return targets[0], None

    # single bits first: their second stages are the flags that may enable a bus
    results, flags = {}, set()
    for register, bits in registers.items():
        if len(bits) == 1:
            (q, (data, enable)), = bits.items()
            second, reason = second_stage(q, data, enable)
            if second is not None:
                flags.add(second)
                results[register] = (True, f"{span(data | enable, name)} -> {name(q)} -> {name(second)}, "
                                           "two-flop synchroniser")
            else:
                results[register] = (False, f"{span(data | enable, name)} -> {name(q)}, {reason}")
    for register, bits in registers.items():
        if len(bits) > 1:
            sources = span(set().union(*(data | enable for data, enable in bits.values())), name)
            target = span(bits, name)
            reason = None
            for q, (data, enable) in bits.items():
                used = cone(flops[q].enable, flops, fanin) & flags
                if enable:
                    reason = f"the load enable of {name(q)} comes from another domain"
                elif not used:
                    reason = f"{name(q)} is loaded with no synchronised flag in its enable"
                if reason:
                    break
            if reason:
                results[register] = (False, f"{sources} -> {target}, bus: {reason}")
            else:
                flag_names = span(set().union(*(cone(flops[q].enable, flops, fanin) & flags for q in bits)), name)
                results[register] = (True, f"{sources} -> {target}, bus loaded under synchronised {flag_names}")

    lines = []
    for register in sorted(results, key=lambda register: (results[register][0], register)):
        good, text = results[register]
        clock = flops[next(iter(registers[register]))].clock
        other = {flops[bit].clock for data, enable in registers[register].values() for bit in data | enable}
        lines.append(f"crossing {'synchronised' if good else 'UNSYNCHRONISED'} "
                     f"({span(other, name)} to {name(clock)}): {text}")
    good = sum(result[0] for result in results.values())
    return len(results), good, len(results) - good, lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", help="Yosys JSON netlist (write_json)")
    parser.add_argument("--top", help="module to check (default: the netlist's top)")
    args = parser.parse_args(argv)
    try:
        top, module = load(args.netlist, args.top)
        crossings, good, bad, lines = check(module)
    except NetlistError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"module {top}")
    for line in lines:
        print(line)
    print(f"crossings = {crossings}")
    print(f"synchronised = {good}")
    print(f"unsynchronised = {bad}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
