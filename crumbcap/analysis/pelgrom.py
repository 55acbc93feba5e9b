import math
import re

from crumbcap import kit

MODELS = {"n": "nfet_g5v0d10v5", "p": "pfet_g5v0d10v5"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class KitError(RuntimeError):
    pass


def vth_matching_mv_um(kind):
    """The kit's threshold mismatch coefficient of one device: delvto draws sw_mm_vth0 / sqrt(l w) volts, with l
    and w in um."""
    path = kit.kit_root() / "continuous" / "models_global.spice"
    name = f"sw_mm_vth0_sky130_fd_pr__{MODELS[kind]}"
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror or error}") from error
    found = re.findall(rf"\b{name}\s*=\s*({NUMBER})", text)
    if len(found) != 1:
        raise KitError(f"{path} gives {name} {len(found)} times, not once")
    return float(found[0]) * 1e3


def finger_sigma_mv(kind, w, l):
    return vth_matching_mv_um(kind) / math.sqrt(w * l)


def pair_sigma_mv(kind, w, l, fingers):
    """Sigma of a pair's input offset, fingers a side, each finger drawn on its own."""
    return math.sqrt(2) * finger_sigma_mv(kind, w, l) / math.sqrt(fingers)


def mirror_sigma_pct(kind, w, l, fingers, ratio, gm_over_id):
    """Sigma of a mirror's ratio error: gm/Id times the threshold difference of reference and output."""
    single = finger_sigma_mv(kind, w, l) * 1e-3
    difference = single * math.sqrt(1 / fingers + 1 / (ratio * fingers))
    return 100 * gm_over_id * difference
