# ==============================================================================
# kit.py    IHP SG13G2 model set-up and ngspice runs
# ==============================================================================

import os
import pathlib
import shutil
import subprocess

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# name: (process, vdd, temp, res/cap/hbt corner)
CORNERS = {
    "tt":      ("tt", 1.20, 27, "typ"),
    "ss_cold": ("ss", 1.14, 0,  "wcs"),
    "ff_hot":  ("ff", 1.26, 70, "bcs"),
    "ff_cold": ("ff", 1.26, 0,  "bcs"),
}


class KitError(RuntimeError):
    pass


def pdk_dir():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = pathlib.Path(root) / "ihp-sg13g2"
    if not (path / "libs.tech" / "ngspice" / "models").is_dir():
        raise KitError(f"no IHP SG13G2 ngspice models under {path}")
    return path


def header(corner):
    if corner not in CORNERS:
        raise KitError(f"unknown corner '{corner}'; known: {', '.join(CORNERS)}")
    process, vdd, temp, passive = CORNERS[corner]
    models = pdk_dir() / "libs.tech" / "ngspice" / "models"
    res = {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}[passive]
    cap = {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}[passive]
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(root=None):
    osdi = pdk_dir() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    if root is not None:
        lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    for name in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / name).is_file():
            raise KitError(f"missing {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# ngspice run
# ------------------------------------------------------------------------------

def run_deck(deck_text, folder, root=None, timeout=3600):
    """Run one deck in its own folder and return its log text."""
    if shutil.which("ngspice") is None:
        raise KitError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(root))
    (folder / "run.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise KitError(f"ngspice failed in {folder}: {errors[:1]}; see run.log")
    return log
