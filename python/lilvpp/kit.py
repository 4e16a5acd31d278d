# ==============================================================================
# kit.py                          ngspice runs on the SG13G2 models
# ==============================================================================

import os
import subprocess
import tempfile
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# Corner name, process section, supply, temperature
CORNERS = {
    "tt":   ("tt", 1.0, 27),
    "slow": ("ss", 0.9, -40),
}


def header(corner):
    process, vdd, temp = CORNERS[corner]
    lines = [f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}",
             f".lib {MODELS}/models/cornerMOShv.lib mos_{process}",
             f".temp {temp}",
             f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def run(deck, outputs):
    """Run one deck in a fresh folder and return the named text files it wrote."""
    with tempfile.TemporaryDirectory(prefix="lilvpp-") as folder:
        folder = Path(folder)
        init = ["set num_threads=1"] + [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        (folder / "run.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
        missing = [name for name in outputs if not (folder / name).exists()]
        if done.returncode or missing or "Error" in done.stdout:
            raise RuntimeError(f"ngspice failed ({done.returncode}), missing {missing}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        return {name: (folder / name).read_text() for name in outputs}


def columns(text):
    """Columns of a wrdata file, whose x column repeats before each vector."""
    rows = [[float(word) for word in line.split()] for line in text.splitlines() if line.strip()]
    if not rows:
        raise ValueError("empty wrdata file")
    return list(zip(*rows))
