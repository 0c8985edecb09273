"""ngspice on the kit's models outside signoff, for tables and block sweeps."""

import os
import shutil
import subprocess
from pathlib import Path

CORNERS = {
    "tt": dict(process="tt", vdd=1.20, temp=27, passives="typ"),
    "ss_cold": dict(process="ss", vdd=1.08, temp=-40, passives="wcs"),
    "ss_hot": dict(process="ss", vdd=1.08, temp=125, passives="wcs"),
    "ff_hot": dict(process="ff", vdd=1.32, temp=125, passives="bcs"),
}


class SpiceError(RuntimeError):
    pass


def kit_root():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SpiceError(f"ihp-sg13g2 not found in {kit.parent}")
    return kit


def header(corner):
    spec = CORNERS[corner]
    models = kit_root() / "libs.tech/ngspice/models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{spec['process']}",
        f".lib {models}/cornerRES.lib res_{spec['passives']}",
        f".lib {models}/cornerCAP.lib cap_{spec['passives']}",
        f".temp {spec['temp']}",
        f".param vdd={spec['vdd']}",
        "",
    ])


def spiceinit():
    osdi = kit_root() / "libs.tech/ngspice/osdi"
    return (
        "set num_threads=1\n"
        f"osdi '{osdi}/psp103.osdi'\n"
        f"osdi '{osdi}/r3_cmc.osdi'\n"
    )


def run(deck_text, folder, name="run", timeout=600, init=True):
    """Write the deck into folder and run ngspice in batch mode; return the log.

    init writes the kit's start-up file beside the deck; under signoff, SPICE_USERINIT_DIR
    already names one.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if init:
        (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"ngspice did not finish {folder / name}.sp: {error}") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed on {folder / name}.sp: "
                         f"exit {result.returncode}, {errors[:3]}")
    return log
