import os
import shutil
import subprocess
from pathlib import Path

import pytest

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI_MODELS = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


def kit_models(process="tt", res="typ", cap="typ", hbt="typ"):
    """The .lib lines of the kit's device models at one corner."""
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{res}",
                "CAP": f"cap_{cap}", "HBT": f"hbt_{hbt}", "DIO": "dio_tt"}
    return "\n".join(f".lib {KIT}/models/corner{name}.lib {section}" for name, section in sections.items())


def printed_figures(stdout):
    """The figures of a command's output, every line of which must be name = number."""
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"line {line!r} is not name = number"
        result[name] = float(value)
    return result


@pytest.fixture
def run_ngspice():
    """Run a deck in a folder with the kit's OSDI devices loaded; a missing tool or kit fails the test."""

    def run(deck, folder, minutes=2):
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            pytest.fail("ngspice is not on PATH")
        osdi = [KIT / "osdi" / f"{name}.osdi" for name in OSDI_MODELS]
        missing = [path for path in osdi + [KIT / "models" / "cornerMOSlv.lib"] if not path.is_file()]
        if missing:
            pytest.fail(f"kit files missing under {PDK_ROOT}: {', '.join(map(str, missing))}")

        spiceinit = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
        (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
        environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT))
        result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=60 * minutes)
        log = result.stdout + result.stderr
        assert result.returncode == 0, log
        assert "error" not in log.lower(), log
        return log

    return run
