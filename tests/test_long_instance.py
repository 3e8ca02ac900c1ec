# ==============================================================================
# test_long_instance.py     rails on long instance lines (failure note 28)
# ==============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gen_decoder  # noqa: E402
import gen_netlists  # noqa: E402

CASE = ROOT / "tests" / "cases" / "long_instance.sp"
NAMES = gen_netlists.corner_params() | set(gen_netlists.RAILS)


def subckt_ports(text, name):
    ports, collecting = [], False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            ports, collecting = fields[2:], True
        elif collecting and line.startswith("+"):
            ports += fields[1:]
        elif collecting:
            break
    assert ports, f"no .subckt {name}"
    return ports


def instance_nodes(text, name):
    for _, fields in gen_netlists.instance_lines(text):
        if fields[0] == name:
            return fields[1:-1]
    raise AssertionError(f"no instance {name}")


def test_ngspice_cuts_a_node_named_like_a_param_from_node_100(tmp_path):
    """The case behind NODE_LIMIT: through node 99 of an instance line the
    rail reaches its load, through node 100 it does not."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    shutil.copy(CASE, tmp_path / CASE.name)
    result = subprocess.run(["ngspice", "-b", CASE.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    currents = dict(re.findall(r"i\((v\d+)\)\s*=\s*(\S+)", result.stdout))
    assert set(currents) == {"v99", "v100"}, result.stdout
    assert float(currents["v99"]) == pytest.approx(-0.6e-3, rel=1e-3)
    assert float(currents["v100"]) == pytest.approx(0.0, abs=1e-12)


def test_the_check_finds_a_rail_from_node_100_on():
    names = {"vdd", "vddh"}
    early = "X1 " + " ".join(f"N{i}" for i in range(98)) + " VDDH sub"
    late = "X1 " + " ".join(f"N{i}" for i in range(99)) + " VDDH sub"
    assert gen_netlists.late_rails(early, names) == []
    assert gen_netlists.late_rails(late, names) == [(1, "X1", 100, "VDDH")]
    wrapped = "X2 " + " ".join(f"N{i}" for i in range(150)) + "\n+ vdd sub w=1"
    assert gen_netlists.late_rails(wrapped, names) == [(1, "X2", 151, "vdd")]
    named = "X3 " + " ".join(f"N{i}" for i in range(99)) + " N99 vdd params: vdd=1"
    assert gen_netlists.late_rails(named, names) == []


def test_the_macro_as_delivered_before_the_mend_is_caught():
    """The decoder's instance line as the top level had it, rails last."""
    old = gen_decoder.ports()[2:] + ["VDDH", "VSS"]
    line = "XDEC " + " ".join(old) + " etaram_decoder"
    hits = gen_netlists.late_rails(line, NAMES)
    assert [(node, position) for _, _, position, node in hits] == [("VDDH", 270), ("VSS", 271)]


@pytest.mark.parametrize("path", sorted(
    [*ROOT.glob("cells/*.spice"), *ROOT.glob("benches/*.sp"), *ROOT.glob("tests/cases/*.sp")]),
    ids=lambda path: str(path.relative_to(ROOT)))
def test_no_netlist_or_deck_carries_a_rail_from_node_100_on(path):
    hits = gen_netlists.late_rails(path.read_text(), NAMES)
    if path == CASE:
        # the case holds the fault on purpose, once, to show ngspice's limit
        assert [(instance, position, node) for _, instance, position, node in hits] == [
            ("x1", 100, "vdd")]
    else:
        assert hits == []


def test_the_generator_refuses_a_rail_from_node_100_on(monkeypatch):
    line = "X1 " + " ".join(f"N{i}" for i in range(99)) + " VDD sub"
    monkeypatch.setattr(gen_netlists, "outputs", lambda: {"benches/nokit.sp": line + "\n"})
    with pytest.raises(SystemExit, match="node 100"):
        gen_netlists.main(["--check"])


def test_corner_params_are_read_from_the_limits():
    assert {"vdd", "vddh", "vret"} <= gen_netlists.corner_params()


def test_corner_params_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = 'tt'\nparams = 3\n")
    with pytest.raises(SystemExit, match="garbled"):
        gen_netlists.corner_params(path)
    with pytest.raises(SystemExit, match="no such file"):
        gen_netlists.corner_params(tmp_path / "none.toml")


def test_the_decoder_netlist_is_its_generator_s():
    assert (ROOT / "cells" / "etaram_decoder.spice").read_text() == gen_decoder.netlist()


def test_the_macro_connects_each_block_port_to_its_net():
    macro = (ROOT / "cells" / "etaram.spice").read_text()
    array = subckt_ports((ROOT / "cells" / "etaram_array.spice").read_text(), "etaram_array")
    assert instance_nodes(macro, "XARR") == array
    decoder = subckt_ports((ROOT / "cells" / "etaram_decoder.spice").read_text(), "etaram_decoder")
    nets = instance_nodes(macro, "XDEC")
    assert len(nets) == len(decoder)
    for port, net in zip(decoder, nets):
        assert net == (f"AL{port[1:]}" if re.fullmatch(r"A\d", port) else port)


def test_the_top_bench_stand_in_has_the_delivered_array_ports():
    top = (ROOT / "benches" / "top.sp").read_text()
    array = (ROOT / "cells" / "etaram_array.spice").read_text()
    assert subckt_ports(top, "etaram_array") == subckt_ports(array, "etaram_array")
    assert ".include $ROOT/cells/etaram.spice" in top.splitlines()
