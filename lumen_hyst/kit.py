# =============================================================================
# kit.py    Locations of the process kit and its tools
# =============================================================================

import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(kit=KIT):
    if kit != KIT:
        raise KitError(f"unknown kit '{kit}': only {KIT} is supported")
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit {kit} not found under {pdk_root()}")
    return path


def tech_dir(tool, kit=KIT):
    return kit_dir(kit) / "libs.tech" / tool


def io_lef(kit=KIT):
    return kit_dir(kit) / "libs.ref" / "sg13g2_io" / "lef" / "sg13g2_io.lef"


def io_gds(kit=KIT):
    return kit_dir(kit) / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds"


def io_spice(kit=KIT):
    return kit_dir(kit) / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"


def klayout_env(kit=KIT):
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(tech_dir("klayout", kit))
    env["PDK"] = kit
    return env


def python_exe():
    return os.environ.get("PYTHON_EXE", "python3")
