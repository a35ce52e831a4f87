import random
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from fractions import Fraction
from pathlib import Path

import pytest
import sympy

from virtloop import mite
from virtloop.mite.__main__ import main

ROOT = Path(__file__).resolve().parent.parent
EXAMPLES = ROOT / "examples"
CASES = Path(__file__).parent / "cases" / "mite"

PINS = {"muldiv": mite.MULDIV, "copy_in": ("IN", "VCAS", "VDD", "VSS"),
        "copy_out": ("IN", "VCAS", "OUT", "VDD", "VSS")}
SINKS = {("muldiv", "I4"), ("copy_out", "OUT"), ("port", "input")}
LOADS = {("muldiv", "I1"), ("muldiv", "I2"), ("muldiv", "I3"), ("muldiv", "IBIAS"), ("copy_in", "IN"),
         ("port", "output")}


def parse(text):
    """The ports and the instances of a written subcircuit, each instance as its name, cell and pins."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert lines[0].startswith(".subckt ") and lines[-1].startswith(".ends")
    ports = lines[0].split()[2:]
    instances = []
    for line in lines[1:-1]:
        name, *nodes, cell = line.split()
        assert name.startswith("X") and cell in PINS, line
        assert len(nodes) == len(PINS[cell]), line
        instances.append((name, cell, dict(zip(PINS[cell], nodes))))
    return ports, instances


def check_currents(circuit, ports, instances):
    """Checks that every current runs from one sink to one load, and that each copy reads its own diode."""
    inputs = set(circuit.rows[0].inputs) | {mite.BIAS}
    terminals = defaultdict(list)
    for port in ports:
        if port in inputs:
            terminals[port].append(("port", "input"))
        elif port not in mite.SUPPLIES:
            terminals[port].append(("port", "output"))
    gates = {}
    for name, cell, pins in instances:
        for pin, net in pins.items():
            terminals[net].append((cell, pin))
        if cell == "copy_in":
            gates[pins["IN"]] = pins["VCAS"]
    for name, cell, pins in instances:
        if cell == "copy_out":
            assert gates[pins["IN"]] == pins["VCAS"], name
        if cell == "muldiv":
            assert [pins[f"TRIM{bit}"] for bit in range(5, -1, -1)] == ["VDD"] + ["VSS"] * 5, name

    for net, found in terminals.items():
        if net in mite.SUPPLIES or net in gates.values() or found == [("port", "input")]:
            continue
        assert len([t for t in found if t in SINKS]) == 1, (net, found)
        assert len([t for t in found if t in LOADS]) == 1, (net, found)


def solve(circuit, instances):
    """Λ of the written netlist, from the logarithms of the currents of its cores and copies."""
    logs = defaultdict(lambda: sympy.Symbol(f"log_{len(logs)}"))
    inputs = circuit.rows[0].inputs
    given = {name: logs[name] for name in inputs}
    equations = []
    for name, cell, pins in instances:
        if cell == "muldiv":
            equations.append(logs[pins["I4"]] - logs[pins["I1"]] - logs[pins["I2"]] + logs[pins["I3"]])
        elif cell == "copy_out":
            equations.append(logs[pins["OUT"]] - logs[pins["IN"]])
    unknowns = [symbol for net, symbol in logs.items() if net not in given]
    (solution,) = sympy.linsolve(equations, unknowns)
    values = dict(zip(unknowns, solution))
    found = []
    for row in circuit.rows:
        value = sympy.expand(values[logs[row.output]])
        found.append([value.coeff(given[name]) for name in inputs])
    return sympy.Matrix(found)


def written(network, path, reference=False):
    circuit = mite.synthesize(network, reference)
    text = mite.render(circuit)
    mite.write(text, path)
    return circuit, path.read_text()


def check_netlist(circuit, text):
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert ".include" not in text.lower()
    for line in text.splitlines():
        if line.strip() and not line.startswith(("*", ".subckt", ".ends")):
            assert line.startswith("X"), line
    ports, instances = parse(text)
    check_currents(circuit, ports, instances)
    lam = sympy.Matrix([list(row.powers) for row in circuit.rows])
    assert solve(circuit, instances) == lam
    return ports, instances


def by_name(instances):
    return {name: (cell, pins) for name, cell, pins in instances}


@pytest.mark.parametrize("stem, lam, denominators, counts", [
    ("geomean", [[Fraction(1, 2), Fraction(1, 2)]], [2], [(1, 1)]),
    ("sqrecip", [[2, -1]], [1], [(2, -1)]),
    ("multrecip", [[1, 1, -1]], [1], [(1, 1, -1)]),
])
def test_the_published_examples_come_out_exactly(tmp_path, stem, lam, denominators, counts):
    network = mite.read(EXAMPLES / f"{stem}.toml")
    assert network.name == stem
    assert mite.powers(network) == sympy.Matrix(lam)
    rows = mite.rows(network)
    assert [row.total for row in rows] == [1]
    assert [row.denominator for row in rows] == denominators
    assert [row.counts for row in rows] == counts
    circuit, text = written(network, tmp_path / f"{stem}.spice")
    check_netlist(circuit, text)
    assert text.startswith(f"* {stem}, written by python -m virtloop.mite from {EXAMPLES / stem}.toml, "
                           f"not to be edited by hand\n* row 1, ")


def test_the_published_matrices_are_the_papers():
    published = {
        "geomean": ([[2, 0], [0, 2]], [[1, 1]], ["I1", "I2"], ["I3"]),
        "sqrecip": ([[1, 1], [0, 2]], [[2, 0]], ["I1", "I2"], ["I3"]),
        "multrecip": ([[1, 0, 1], [0, 1, 1], [0, 0, 2]], [[1, 1, 0]], ["I1", "I2", "I3"], ["I4"]),
    }
    for stem, (w_in, w_out, inputs, outputs) in published.items():
        data = tomllib.loads((EXAMPLES / f"{stem}.toml").read_text())
        assert data == {"name": stem, "w_in": w_in, "w_out": w_out, "inputs": inputs, "outputs": outputs}


def test_the_geometric_mean_divides_by_a_copy_of_its_output(tmp_path):
    circuit, text = written(mite.read(EXAMPLES / "geomean.toml"), tmp_path / "geomean.spice")
    ports, instances = parse(text)
    assert ports == ["I1", "I2", "I3", "IBIAS", "VDD", "VSS"]
    assert [cell for _, cell, _ in instances] == ["muldiv", "copy_in", "copy_out", "copy_out"]
    core, diode, feedback, output = [pins for _, _, pins in instances]
    assert (core["I1"], core["I2"], core["IBIAS"]) == ("I1", "I2", "IBIAS")
    assert diode["IN"] == core["I4"] == feedback["IN"] == output["IN"]
    assert feedback["OUT"] == core["I3"]
    assert output["OUT"] == "I3"


def test_the_squaring_reciprocal_copies_its_squared_input(tmp_path):
    circuit, text = written(mite.read(EXAMPLES / "sqrecip.toml"), tmp_path / "sqrecip.spice")
    ports, instances = parse(text)
    assert ports == ["I1", "I2", "I3", "IBIAS", "VDD", "VSS"]
    assert sorted(cell for _, cell, _ in instances) == ["copy_in", "copy_out", "copy_out", "muldiv"]
    (core,) = [pins for _, cell, pins in instances if cell == "muldiv"]
    (diode,) = [pins for _, cell, pins in instances if cell == "copy_in"]
    copies = [pins for _, cell, pins in instances if cell == "copy_out"]
    assert diode["IN"] == "I1"
    assert [copy["IN"] for copy in copies] == ["I1", "I1"]
    assert [copy["OUT"] for copy in copies] == [core["I1"], core["I2"]]
    assert core["I1"] != core["I2"]
    assert (core["I3"], core["I4"]) == ("I2", "I3")


def test_the_multiply_reciprocal_is_the_bare_core_in_the_published_order(tmp_path):
    circuit, text = written(mite.read(EXAMPLES / "multrecip.toml"), tmp_path / "multrecip.spice")
    ports, instances = parse(text)
    assert ports == ["I1", "I2", "I3", "I4", "IBIAS", "VDD", "VSS"]
    header = next(line for line in (ROOT / "netlist" / "muldiv.spice").read_text().splitlines()
                  if line.startswith(".subckt muldiv "))
    assert tuple(header.split()[2:]) == mite.MULDIV
    ((_, cell, pins),) = instances
    assert cell == "muldiv"
    assert list(pins.values()) == ["I1", "I2", "I3", "I4", "IBIAS", "VDD", "VSS", "VSS", "VSS", "VSS", "VSS",
                                   "VDD", "VSS"]


def test_a_two_by_two_lambda_matches_the_hand_inverse(tmp_path):
    network = mite.read(CASES / "fractions.toml")

    # det = 3/2·3/2 − 1/2·1/2 = 2, so W_in⁻¹ = 1/2·[[3/2, −1/2], [−1/2, 3/2]]
    inverse = [[Fraction(3, 4), Fraction(-1, 4)], [Fraction(-1, 4), Fraction(3, 4)]]
    # Λ = [2, 0]·W_in⁻¹ = [2·3/4 + 0·(−1/4), 2·(−1/4) + 0·3/4]
    lam = [[Fraction(3, 2), Fraction(-1, 2)]]

    assert network.w_in.inv() == sympy.Matrix(inverse)
    assert mite.powers(network) == sympy.Matrix(lam)
    (row,) = mite.rows(network)
    assert (row.total, row.denominator, row.counts) == (1, 2, (3, -1))
    assert row.numerators == ["A", "A", "A"]
    assert row.denominators == ["B", "Y"]

    circuit, text = written(network, tmp_path / "fractions.spice")
    ports, instances = check_netlist(circuit, text)
    assert circuit.count("muldiv") == 2
    cores = [pins for _, cell, pins in instances if cell == "muldiv"]
    assert cores[1]["I1"] == cores[0]["I4"]
    assert {cores[0]["IBIAS"], cores[1]["IBIAS"]} <= {pins["OUT"] for _, cell, pins in instances
                                                     if cell == "copy_out" and pins["IN"] == "IBIAS"}


def random_network(generator, size, outputs, total, output_total):
    """A network whose rows of W_in sum to `total` and whose rows of W_out sum to `output_total`."""
    def row(sum_of_row):
        weights = [generator.randint(0, 2) for _ in range(size - 1)]
        return weights + [sum_of_row - sum(weights)]

    while True:
        w_in = [row(total) for _ in range(size)]
        if sympy.Matrix(w_in).rank() == size:
            break
    w_out = [row(output_total) for _ in range(outputs)]
    return w_in, w_out


def describe(path, w_in, w_out, **keys):
    lines = [f"{key} = {value!r}".replace("'", '"') for key, value in keys.items()]
    lines += [f"w_in = {w_in}", f"w_out = {w_out}"]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("size", [2, 3, 4, 5, 6])
def test_random_networks_with_equal_row_sums_sum_to_one(tmp_path, size):
    generator = random.Random(20 + size)
    w_in, w_out = random_network(generator, size, generator.randint(1, 3), 4, 4)
    network = mite.read(describe(tmp_path / f"random{size}.toml", w_in, w_out))

    lam = mite.powers(network)
    assert lam * sympy.Matrix(w_in) == sympy.Matrix(w_out)
    assert all(sum(lam.row(m)) == 1 for m in range(lam.rows))
    assert all(isinstance(value, sympy.Rational) for value in lam)

    circuit, text = written(network, tmp_path / f"random{size}.spice")
    check_netlist(circuit, text)
    for row in circuit.rows:
        assert len(row.numerators) == len(row.denominators) + 1


def test_unequal_row_sums_need_a_reference(tmp_path):
    generator = random.Random(5)
    w_in, w_out = random_network(generator, 4, 2, 4, 3)
    network = mite.read(describe(tmp_path / "uneven.toml", w_in, w_out))

    lam = mite.powers(network)
    assert [sum(lam.row(m)) for m in range(lam.rows)] == [Fraction(3, 4)] * 2
    netlist = tmp_path / "uneven.spice"
    with pytest.raises(mite.MiteError, match=r"row 1 of Lambda \(O1\) sums to 3/4, not 1"):
        written(network, netlist)
    assert list(tmp_path.iterdir()) == [tmp_path / "uneven.toml"]

    circuit, text = written(network, netlist, reference=True)
    assert circuit.ports[:5] == ("I1", "I2", "I3", "I4", "IREF")
    assert all(row.powers[-1] == Fraction(1, 4) and sum(row.powers) == 1 for row in circuit.rows)
    check_netlist(circuit, text)


def test_the_reference_current_makes_the_row_sum_to_one(tmp_path, capsys):
    network = mite.read(CASES / "unequal.toml")
    (row,) = mite.rows(network)
    assert (row.powers, row.total) == ((Fraction(1, 2), Fraction(1, 6)), Fraction(2, 3))

    (row,) = mite.rows(network, reference=True)
    assert row.inputs == ("A", "B", "IREF")
    assert row.powers == (Fraction(1, 2), Fraction(1, 6), Fraction(1, 3))
    assert (row.denominator, row.counts) == (6, (3, 1, 2))

    netlist = tmp_path / "unequal.spice"
    assert main([str(CASES / "unequal.toml"), "--netlist", str(netlist), "--reference"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1:3] == ["output  A    B    IREF  sum  d  p", "Y       1/2  1/6  1/3   2/3  6  3 1 2"]
    text = netlist.read_text()
    assert text.splitlines()[1] == "* row 1, Y: Lambda [1/2, 1/6, 1/3] over A B IREF, sum 2/3, d 6, p [3, 1, 2]"
    assert next(line for line in text.splitlines() if line.startswith(".subckt")) == \
        ".subckt unequal A B IREF Y IBIAS VDD VSS"
    check_netlist(mite.synthesize(network, reference=True), text)


def test_a_singular_w_in_is_named_and_writes_no_file(tmp_path, capsys):
    with pytest.raises(mite.MiteError, match=r"singular\.toml: W_in is singular, rank 1 of 2$"):
        mite.powers(mite.read(CASES / "singular.toml"))

    netlist = tmp_path / "singular.spice"
    assert main([str(CASES / "singular.toml"), "--netlist", str(netlist)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err == f"virtloop.mite: {CASES / 'singular.toml'}: W_in is singular, rank 1 of 2\n"
    assert list(tmp_path.iterdir()) == []


def test_a_refused_netlist_leaves_the_old_file(tmp_path, capsys):
    netlist = tmp_path / "unequal.spice"
    netlist.write_text("old\n")
    assert main([str(CASES / "unequal.toml"), "--netlist", str(netlist)]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "row 1 of Lambda (Y) sums to 2/3, not 1" in err
    assert netlist.read_text() == "old\n"
    assert list(tmp_path.iterdir()) == [netlist]


@pytest.mark.parametrize("text, message", [
    ("w_in = [[1, 0], [0]]\nw_out = [[1, 0]]", "w_in row 2 has 1 column, row 1 has 2"),
    ("w_in = []\nw_out = [[1]]", "w_in is empty, with no row 1"),
    ("w_in = [[]]\nw_out = [[1]]", "w_in row 1 is empty, with no column 1"),
    ("w_in = [[1, 0], [0, 1]]\nw_out = []", "w_out is empty, with no row 1"),
    ("w_in = [[1, 0], [0, 1]]\nw_out = [[1, \"x\"]]", "w_out row 1, column 2: 'x' is not a number"),
    ("w_in = [[1, 0], [0, true]]\nw_out = [[1, 0]]", "w_in row 2, column 2: true is not a number"),
    ("w_in = [[1, 0], [0, \"1/0\"]]\nw_out = [[1, 0]]", "w_in row 2, column 2: '1/0' is not a number"),
    ("w_in = [[1, 0], [0, 0.5]]\nw_out = [[1, 0]]",
     "w_in row 2, column 2: 0.5 is a float, and a weight is an integer or a fraction string such as \"1/2\""),
    ("w_in = [[1, 0], [0, 1]]\nw_out = [[1, 0], [1, 0, 0]]", "w_out row 2 has 3 columns, w_in has 2"),
    ("w_in = [[1, 0, 0], [0, 1, 0]]\nw_out = [[1, 0, 0]]", "w_in has 2 rows of 3 columns and must be square"),
    ("w_in = [[1]]", "w_out is missing"),
    ("w_in = [[1]]\nw_out = [[1]]\nweights = 2", "unknown key weights, the keys are name, w_in, w_out"),
    ("w_in = [[1]]\nw_out = [[1]]\ninputs = [\"A\", \"B\"]", "inputs holds 2 names, w_in has 1 column"),
    ("w_in = [[1]]\nw_out = [[1], [1]]\noutputs = [\"Y\"]", "outputs holds 1 name, w_out has 2 rows"),
    ("w_in = [[1]]\nw_out = [[1]]\ninputs = [\"A\"]\noutputs = [\"a\"]", "the name a is given twice"),
    ("w_in = [[1]]\nw_out = [[1]]\noutputs = [\"VDD\"]", "outputs name VDD is reserved"),
    ("w_in = [[1]]\nw_out = [[1]]\ninputs = [\"I_1\"]", "inputs name 'I_1' is not a letter followed by"),
    ("w_in = [[1]]\nw_out = [[1]]\nname = \"geo mean\"", "the subcircuit name 'geo mean' is not a letter"),
    ("w_in = [[1]\n", "Unclosed array"),
])
def test_a_malformed_description_is_named(tmp_path, text, message):
    path = tmp_path / "bad.toml"
    path.write_text(text + "\n")
    with pytest.raises(mite.MiteError) as raised:
        mite.read(path)
    assert isinstance(raised.value, ValueError)
    assert str(raised.value).startswith(f"{path}: ")
    assert message in str(raised.value)


def test_the_names_default_to_the_stem_and_numbered_ports(tmp_path):
    network = mite.read(describe(tmp_path / "plain.toml", [[1, 0], [0, 1]], [[1, 0], [0, 1]]))
    assert (network.name, network.inputs, network.outputs) == ("plain", ("I1", "I2"), ("O1", "O2"))


def test_a_plain_copy_is_one_mirror_output_of_its_input(tmp_path):
    network = mite.read(describe(tmp_path / "plain.toml", [[1, 0], [0, 1]], [[1, 0], [0, 1]]))
    circuit, text = written(network, tmp_path / "plain.spice")
    ports, instances = check_netlist(circuit, text)
    assert circuit.count("muldiv") == 0
    assert sorted((cell, pins.get("OUT")) for _, cell, pins in instances) == \
        [("copy_in", None), ("copy_in", None), ("copy_out", "O1"), ("copy_out", "O2")]


def test_the_command_prints_lambda_and_writes_the_netlist(tmp_path, capsys):
    netlist = tmp_path / "geomean.spice"
    assert main([str(EXAMPLES / "geomean.toml"), "--netlist", str(netlist)]) == 0
    out, err = capsys.readouterr()
    assert err == ""
    assert out.splitlines() == [
        "Lambda = W_out W_in^-1 of geomean, with each row's sum, d and p = d Lambda",
        "output  I1   I2   sum  d  p",
        "I3      1/2  1/2  1    2  1 1",
        f"wrote {netlist}, 1 muldiv, 1 copy_in, 2 copy_out",
    ]
    assert netlist.read_text() == mite.netlist(mite.read(EXAMPLES / "geomean.toml"))


def test_the_command_fails_in_one_line_and_shows_the_traceback_only_with_debug(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("w_in = [[1, 0], [0]]\nw_out = [[1, 0]]\n")
    command = [sys.executable, "-m", "virtloop.mite", str(path), "--netlist", str(tmp_path / "bad.spice")]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr == f"virtloop.mite: {path}: w_in row 2 has 1 column, row 1 has 2\n"

    done = subprocess.run(command + ["--debug"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert "Traceback" in done.stderr and "MiteError" in done.stderr
    assert list(tmp_path.iterdir()) == [path]


def test_a_row_that_does_not_sum_to_one_is_reported_without_a_netlist(capsys):
    assert main([str(CASES / "unequal.toml")]) == 0
    out, err = capsys.readouterr()
    assert err == ""
    assert out.splitlines()[-1] == "Y sums to 2/3, not 1, and is written only with --reference"


def test_the_template_sits_beside_the_package():
    assert (Path(mite.__file__).parent / mite.TEMPLATE).is_file()
