import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import chain_bench  # noqa: E402
from spice_deck import RunError  # noqa: E402

HEADER = ".lib models.lib mos_tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n"


def environment(tmp_path, header):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return dict(os.environ, SIGNOFF_DIR=str(tmp_path / "runs"), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), PDK_ROOT=os.environ.get("PDK_ROOT", "/nokit"))


# HEADER
def test_header_parameters_are_read():
    lines, names = chain_bench.parse_header(HEADER + ".param emf=0.00317 code=15\n", "header")
    assert lines == [".param vdd=1.2", ".param emf=0.00317 code=15"]
    assert names == {"vdd", "emf", "code"}


@pytest.mark.parametrize("header", [
    ".temp 27\n",                                   # no vdd
    HEADER + ".param emf 0.00317\n",                # no equals sign
    HEADER + ".param emf=\n",                       # no value
    HEADER + ".param emf=1m junk\n",                # a stray word
])
def test_garbled_header_fails(tmp_path, header):
    with pytest.raises(RunError, match="header"):
        chain_bench.write_deck("chain", "benches/chain.sp", environment(tmp_path, header))


def test_missing_header_fails(tmp_path):
    env = environment(tmp_path, HEADER)
    env["SIGNOFF_HEADER"] = str(tmp_path / "none.spice")
    with pytest.raises(RunError, match="none.spice"):
        chain_bench.write_deck("chain", "benches/chain.sp", env)


# DECK
def test_header_parameters_follow_the_chain_deck(tmp_path):
    env = environment(tmp_path, HEADER + ".param emf=0.00317 code=15\n")
    folder = chain_bench.write_deck("chain", "benches/chain.sp", env)
    lines = (folder / "run.sp").read_text().splitlines()
    assert lines[0].startswith("wur receiver chain")
    assert lines[1:3] == [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    own = lines.index(".param ten=2u code=8 emf=6.325m addr=0 tol=0")
    given = lines.index(".param emf=0.00317 code=15")
    assert own < given < lines.index(".end") == len(lines) - 1
    assert not any("$ROOT" in line or line.startswith(".include $") for line in lines)


def test_parameter_that_no_deck_uses_is_refused(tmp_path):
    env = environment(tmp_path, HEADER + ".param emf=0.00317 code=15\n")
    assert chain_bench.unset_parameters(env) == []
    env = environment(tmp_path, HEADER + ".param emf=0.00317 pin_dbm=-46\n")
    assert chain_bench.unset_parameters(env) == ["pin_dbm"]


def test_header_value_reaches_a_run(tmp_path):
    """ngspice takes the last .param of a name, also on lines before it."""
    deck = tmp_path / "tiny.sp"
    deck.write_text("tiny deck\n.param emf=6.325m code=8\n.csparam emf_read={emf*1e3}\n"
                    "vcode ncode 0 {code}\nrcode ncode 0 1k\n"
                    ".control\nop\necho \"emf_mv = $&emf_read\"\nlet code_read = v(ncode)\n"
                    "echo \"code = $&code_read\"\n.endc\n.end\n")
    header = ".param vdd=1.2\n.param emf=0.00317 code=15\n"
    env = environment(tmp_path, header)
    env["PDK_ROOT"] = str(tmp_path)
    stdcell = tmp_path / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    stdcell.parent.mkdir(parents=True)
    stdcell.write_text("* no cells\n")
    _, figures, _ = chain_bench.run_deck("tiny", str(deck), ["emf_mv", "code"], env)
    assert figures == {"emf_mv": pytest.approx(3.17), "code": pytest.approx(15)}

    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    _, figures, _ = chain_bench.run_deck("tiny", str(deck), ["emf_mv", "code"], env)
    assert figures == {"emf_mv": pytest.approx(6.325), "code": pytest.approx(8)}
