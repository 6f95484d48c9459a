# ------------------------------------------------------------------------------
# test_decoder.py  decoder logic read back from its transistors
# ------------------------------------------------------------------------------

import re
from collections import defaultdict, deque
from dataclasses import dataclass

import pytest

from dacgen import decoder, netlist
from dacgen.gates import GATES

SUPPLY, GROUND = "DVDD", "VSS"
KIT = "sky130_fd_pr__"


class SwitchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist reader
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str             # "n" or "p"
    d: str
    g: str
    s: str


def subcircuits(text):
    """{name: (ports, [(instance, nodes, master)])} of every .subckt of a SPICE text."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            found[current][1].append((words[0], nodes[:-1], nodes[-1]))
    return found


def flatten(text, top=decoder.NAME):
    """The top cell as kit transistors, inner nets named by their instance path."""
    circuits = subcircuits(text)
    transistors = []

    def expand(name, nets, path):
        ports, elements = circuits[name]
        local = dict(zip(ports, nets))
        def net(node):
            return local.get(node, f"{path}{node}")
        for instance, nodes, master in elements:
            if master.startswith(KIT):
                kind = master[len(KIT)]
                d, g, s, _ = map(net, nodes)
                transistors.append(Transistor(path + instance, kind, d, g, s))
            else:
                expand(master, [net(n) for n in nodes], f"{path}{instance}.")

    ports = circuits[top][0]
    expand(top, ports, "")
    return ports, transistors


# ------------------------------------------------------------------------------
# Switch-level evaluation
# ------------------------------------------------------------------------------

def evaluate(ports, transistors, inputs):
    """The value of every port and gate net, by conduction to the rails.

    A transistor conducts when its gate is known and on.  Nets are settled
    again until nothing changes.  A port or gate net that reaches both rails
    or neither is an error; inner nets of a series stack may float.
    """
    fixed = {SUPPLY: 1, GROUND: 0, **inputs}
    judged = ({t.g for t in transistors} | set(ports)) - set(fixed)
    values = dict(fixed)
    for _ in range(len(transistors) + 1):
        links = defaultdict(list)
        for t in transistors:
            gate = values.get(t.g)
            if gate is not None and gate == (t.kind == "n"):
                links[t.d].append(t.s)
                links[t.s].append(t.d)
        reached = {level: reach(links, [n for n, v in fixed.items() if v == level], fixed) for level in (0, 1)}
        settled = dict(fixed)
        for net in set(reached[0]) | set(reached[1]):
            if net in fixed:
                continue
            if net in reached[0] and net in reached[1]:
                raise SwitchError(f"{net} conducts to both rails at {describe(inputs)}")
            settled[net] = 1 if net in reached[1] else 0
        for net, value in values.items():
            if settled.get(net, value) != value:
                raise SwitchError(f"{net} changed from {value} at {describe(inputs)}")
        if settled == values:
            break
        values = settled
    else:
        raise SwitchError(f"no fixed point at {describe(inputs)}")
    floating = sorted(judged - set(values))
    if floating:
        raise SwitchError(f"{', '.join(floating[:5])} reach neither rail at {describe(inputs)}")
    return values


def reach(links, starts, fixed):
    """Every net joined to the starts by conducting transistors, not passing other driven nets."""
    seen = set(starts)
    todo = deque(starts)
    while todo:
        net = todo.popleft()
        for other in links[net]:
            if other not in seen:
                seen.add(other)
                if other not in fixed:
                    todo.append(other)
    return seen


def describe(inputs):
    return " ".join(f"{k}={v}" for k, v in inputs.items())


def pins(code):
    return {f"D{bit}": (code >> bit) & 1 for bit in range(10)}


def misses(text, codes):
    """(code, output) of every output that differs from the truth table."""
    ports, transistors = flatten(text)
    wrong = []
    for code in codes:
        values = evaluate(ports, transistors, pins(code))
        truth = decoder.expected(code)
        wrong += [(code, out) for out in decoder.OUTPUTS if values[out] != truth[out]]
    return wrong


# ------------------------------------------------------------------------------
# Gate stages
# ------------------------------------------------------------------------------

def stages(text, top=decoder.NAME):
    """{output: set of gate counts on every path from a D pin}."""
    circuits = subcircuits(text)
    ports, elements = circuits[top]
    driver = {}
    for instance, nodes, master in elements:
        nets = dict(zip(circuits[master][0], nodes))
        driver[nets["Y"]] = [net for pin, net in nets.items() if pin not in ("Y", SUPPLY, GROUND)]
    depth = {}

    def counts(net):
        if net in decoder.INPUTS:
            return {0}
        if net not in depth:
            depth[net] = {n + 1 for source in driver.get(net, []) for n in counts(source)}
        return depth[net]

    return {out: counts(out) for out in decoder.OUTPUTS}


# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

MSB_CODES = [16 * value + value % 16 for value in range(64)]
LOW_CODES = [16 * (value * 5 % 64) + value for value in range(16)]


@pytest.fixture(scope="module")
def text():
    return decoder.schematic()


def moved_input(text, instance, pin_index, net):
    """A copy with one input of one instance moved to another net."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.split()[:1] == [instance]]
    assert len(found) == 1
    words = lines[found[0]].split()
    assert words[1 + pin_index] != net
    words[1 + pin_index] = net
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Description
# ------------------------------------------------------------------------------

def test_ports_in_order():
    cell = decoder.dac_decoder()
    assert cell.ports[:10] == [f"D{b}" for b in range(9, -1, -1)]
    assert cell.ports[10:73] == [f"T{k}" for k in range(1, 64)]
    assert cell.ports[73:] == ["U1", "U2", "U3", "B1", "B0", "DVDD", "VSS"]
    assert decoder.OUTPUTS == cell.ports[10:78]


def test_one_instance_per_gate_from_the_library():
    cell = decoder.dac_decoder()
    count = defaultdict(int)
    for instance in cell.instances:
        assert instance.master.name in GATES
        count[instance.master.name] += 1
    assert len(cell.instances) == 10 + 14 + 3 + 2 + 68 + 68
    assert count["dac_aoi21_1"] == 68
    assert count["dac_inv_2"] == 10 + 2 + 1 + 2
    assert count["dac_inv_8"] == 68
    assert not cell.devices
    names = [i.name for i in cell.instances]
    assert len(set(names)) == len(names)
    for name in ("XIN_D9", "XROW_R3", "XCOL_C5", "XUNARY_V2", "XBIN_E1", "XAOI_T17", "XOUT_T17", "XOUT_B0"):
        assert name in names


def test_schematic_has_no_multiplier_and_every_master_once(text):
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    defined = re.findall(r"(?m)^\.subckt (\S+)", text)
    assert defined[0] == decoder.NAME and len(set(defined)) == len(defined)
    used = set(re.findall(r"(?m)^X\S+ .* (dac_\w+)$", text))
    assert used <= set(defined)


@pytest.mark.parametrize("code, high", [(0, []), (1023, decoder.OUTPUTS),
                                        (0x1F1, [f"T{k}" for k in range(1, 32)] + ["B0"]),
                                        (0x20E, [f"T{k}" for k in range(1, 33)] + ["U1", "U2", "U3", "B1"])])
def test_truth_table(code, high):
    assert [out for out, value in decoder.expected(code).items() if value] == list(high)


@pytest.mark.parametrize("code", [-1, 1024, 3.0, True])
def test_truth_table_takes_10_bit_codes_only(code):
    with pytest.raises(ValueError):
        decoder.expected(code)


# ------------------------------------------------------------------------------
# Logic from the transistors
# ------------------------------------------------------------------------------

def test_codes_cover_every_field_value():
    assert {c >> 4 for c in MSB_CODES} == set(range(64))
    assert {c & 15 for c in LOW_CODES} == set(range(16))


def test_thermometer_from_transistors(text):
    assert misses(text, MSB_CODES) == []


def test_unary_and_binary_from_transistors(text):
    assert misses(text, LOW_CODES) == []


def test_every_code_from_transistors(text):
    assert misses(text, range(1024)) == []


def test_every_finger_is_flattened(text):
    cell = decoder.dac_decoder()
    count = sum(d.size.fingers for i in cell.instances for d in i.master.devices)
    ports, transistors = flatten(text)
    assert ports == decoder.PORTS and len(transistors) == count
    assert {t.kind for t in transistors} == {"n", "p"}


def test_moved_aoi_input_is_caught(text):
    # A2 of T17 (row 2, column 1) moved to C2 makes T17 the line of code 18
    wrong = moved_input(text, "XAOI_T17", 1, "C2")
    assert misses(wrong, MSB_CODES) == [(MSB_CODES[17], "T17")]


def test_moved_unary_input_is_caught(text):
    wrong = moved_input(text, "XUNARY_V1", 1, "D1_B")
    assert (LOW_CODES[4], "U1") in misses(wrong, LOW_CODES)


def test_shorted_output_is_caught(text):
    wrong = moved_input(text, "XOUT_T5", 1, "T6")
    with pytest.raises(SwitchError, match="both rails"):
        misses(wrong, [16 * 5])


def test_floating_output_is_caught(text):
    wrong = moved_input(text, "XOUT_U2", 1, "SPARE")
    with pytest.raises(SwitchError, match="U2 reach neither rail"):
        misses(wrong, [0])


# ------------------------------------------------------------------------------
# Gate stages
# ------------------------------------------------------------------------------

def test_every_output_passes_exactly_four_gates(text):
    found = stages(text)
    assert set(found) == set(decoder.OUTPUTS)
    assert {out: n for out, n in found.items() if n != {4}} == {}


def test_output_without_its_inverter_is_caught(text):
    lines = [l for l in text.splitlines() if not l.startswith("XOUT_T9 ")]
    short = moved_input("\n".join(lines), "XAOI_T9", 3, "T9")
    assert stages(short)["T9"] == {3}


def test_output_with_a_path_of_five_gates_is_caught(text):
    longer = moved_input(text, "XAOI_U3", 1, "V3")
    longer = moved_input(longer, "XAOI_U3", 0, "NU2")
    assert stages(longer)["U3"] == {4, 5}

