import os
from pathlib import Path


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")


def kit_root():
    return pdk_root() / "libs.tech" / "combined"


def magic_tech():
    return pdk_root() / "libs.tech" / "magic" / "sky130A.tech"
