from crumbcap.dac.sizing import SUB_UNITS

TRIM_CODES = 8  # t = 0 to 7


def model_code(unit_ff, bridge_ff, trim_ff, cpy_ff, xy_ff):
    """The trim code that the capacitances chosen for the bridge ask for: Cb* = Cu + CpY / 15 against Cb0 + Cxy + t Ct.
    Returns the nearest code from 0 to 7 and the unrounded value."""
    if trim_ff <= 0:
        raise ValueError(f"trim capacitor of {trim_ff} fF")
    ideal = (unit_ff + cpy_ff / SUB_UNITS - bridge_ff - xy_ff) / trim_ff
    return min(max(round(ideal), 0), TRIM_CODES - 1), ideal


def shift_steps(unit_ff, f_unit, bridge_ff, f_bridge, trim_ff, f_trim, code):
    """Shift of the best trim code, in steps, when every MIM k reads (1 + f_k) times its value: to first order
    (Cu f_u - Cb0 f_b - t0 Ct f_t) / Ct. Positive when the extraction asks for a higher code than silicon."""
    if trim_ff <= 0:
        raise ValueError(f"trim capacitor of {trim_ff} fF")
    return (unit_ff * f_unit - bridge_ff * f_bridge - code * trim_ff * f_trim) / trim_ff


def report(overlaps, models, cpy_ff, xy_ff):
    """Lines for the shift at one MIM corner. overlaps and models hold 'unit', 'bridge' and 'trim' in fF: what Magic
    counts inside each capm outline, and the kit's model at this corner."""
    fractions = {}
    for kind in ("unit", "bridge", "trim"):
        if models[kind] <= 0:
            raise ValueError(f"{kind} model reads {models[kind]} fF")
        fractions[kind] = overlaps[kind] / models[kind]
    code, ideal = model_code(models["unit"], models["bridge"], models["trim"], cpy_ff, xy_ff - overlaps["bridge"])
    shift = shift_steps(
        models["unit"], fractions["unit"], models["bridge"], fractions["bridge"], models["trim"], fractions["trim"], code
    )
    lines = [f"c_ov_{kind}_ff = {overlaps[kind]:.5f}" for kind in fractions]
    lines += [f"f_{kind} = {value:.6f}" for kind, value in fractions.items()]
    lines += [f"trim_code_model = {code}", f"trim_code_model_ideal = {ideal:.4f}", f"trim_shift_steps = {shift:.5f}"]
    return lines
