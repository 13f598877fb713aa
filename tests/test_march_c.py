"""March C- controller against a plain behavioural memory"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "march_c.sv"
BENCHES = ROOT / "tests" / "bist"
PLAIN_MEMORY = ROOT / "tests" / "cases" / "bist" / "plain_memory.sv"


def figure(tmp_path, top, sources, name):
    """Compile and run one bench in Icarus, and return the figure that it prints."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    binary = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)],
                   check=True, capture_output=True, text=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True,
                            timeout=120)
    print(result.stdout)
    values = re.findall(rf"^{name} = (-?\d+)$", result.stdout, re.MULTILINE)
    assert len(values) == 1, f"{top} printed {name} {len(values)} times"
    return int(values[0])


def test_march_with_q_valid_at_the_access_limit(tmp_path):
    sources = [BENCHES / "march_c_bench.sv", CONTROLLER, PLAIN_MEMORY]
    assert figure(tmp_path, "march_c_bench", sources, "errors") == 0

