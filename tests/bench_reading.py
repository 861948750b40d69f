import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def control_block(bench):
    text = (ROOT / "benches" / bench).read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert match, f"{bench} has no control block"
    return match.group(0)


def run_case(tmp_path, case, bench, params, edit=None):
    """Runs a known-answer deck with the bench's own reading appended."""
    deck = (CASES / case).read_text()
    for name, value in params.items():
        deck, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", deck, count=1)
        assert count == 1, name
    reading = control_block(bench)
    if edit:
        reading = edit(reading)
    deck = deck.replace("\n.end\n", "\n" + reading + "\n\n.end\n")
    (tmp_path / "case.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
