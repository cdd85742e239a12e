import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_bias_gen_schematic_is_its_generators_output(tmp_path):
    built = tmp_path / "bias_gen.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem" / "bias_gen.py"), str(ROOT / "xschem" / "bias_gen.json"),
                    str(built)], check=True)
    assert built.read_text() == (ROOT / "xschem" / "bias_gen.sch").read_text()
