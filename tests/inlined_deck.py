import re
import subprocess


def run_figure(folder, deck, include, text, name):
    """Runs deck in folder with the include's line replaced by text, as signoff inlines $ROOT
    includes, and returns the number printed as 'name = number', or None."""
    deck = deck.replace(f".include $ROOT/benches/{include}", text)
    (folder / "case.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    found = re.findall(rf"^{name} = (\S+)$", result.stdout, re.M)
    return float(found[0]) if found else None
