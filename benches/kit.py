# =========================================================================
# kit.py   process kit and corners of the design runs
# =========================================================================
"""Deck headers that load the IHP SG13G2 kit at a corner, for the design runs."""
import os
from pathlib import Path

# Sign-off runs take their models from signoff itself.
KIT = "ihp-sg13g2"
# name: (process section of cornerMOSlv.lib, vdd, temp); the first five as signoff/cavrix.limits.toml sets them
CORNERS = {
    "tt": ("tt", 1.2, 27),
    "ss_cold": ("ss", 1.08, -20),
    "ff_hot": ("ff", 1.32, 85),
    "sf_cold": ("sf", 1.08, -20),
    "fs_hot": ("fs", 1.32, 85),
    # the enrollment point, 27 C and 1.2 V, at each process corner (architecture, Skew test; R18)
    "ss_enroll": ("ss", 1.2, 27),
    "ff_enroll": ("ff", 1.2, 27),
    "sf_enroll": ("sf", 1.2, 27),
    "fs_enroll": ("fs", 1.2, 27),
    # a crossing outside the specification's corners: fast and hot at the low supply (make crossings)
    "ff_hot_low": ("ff", 1.08, 85),
}
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class KitError(Exception):
    """The kit or corner asked for is not one this project designs on."""


def kit_root(kit):
    """The kit's path under $PDK_ROOT; any other kit, or one without its ngspice models, fails."""
    if kit != KIT:
        raise KitError(f"unknown kit '{kit}': Cavrix is designed on {KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not (path / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").exists():
        raise KitError(f"{path}: the kit's ngspice models are missing")
    return path


def header(kit, corner, seed=None):
    """Deck lines of a corner: MOS, resistor and capacitor models (with mismatch when seeded), standard cells,
    temperature, vdd."""
    if corner not in CORNERS:
        raise KitError(f"unknown corner '{corner}'")
    root = kit_root(kit)
    process, vdd, temp = CORNERS[corner]
    end = "_mismatch" if seed is not None else ""
    # the passive corner that sign-off pairs with the process (signoff/cavrix.limits.toml)
    passive = {"ss": "wcs", "sf": "wcs", "ff": "bcs", "fs": "bcs"}.get(process, "typ")
    lines = [f".lib {root}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}{end}",
             f".lib {root}/libs.tech/ngspice/models/cornerRES.lib res_{passive}{end}",
             f".lib {root}/libs.tech/ngspice/models/cornerCAP.lib cap_{passive}{end}"]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".temp {temp}", f".param vdd={vdd}",
              f".include {root}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    return lines, vdd


def spiceinit(kit):
    """The .spiceinit of a design run: the kit's OSDI models, one thread."""
    root = kit_root(kit)
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {root}/libs.tech/ngspice/osdi/{name}" for name in OSDI]
    return "\n".join(lines) + "\n"
