# CSL stage formulas

"""Static and dynamic figures of one CSL stage.

The formulas are those of "HIPADS: The reduction of switching noise in
mixed-signal design using current steering logic", sections "Results -
Static Characteristics Validation" and "Results - CSL Dynamic
Characteristics", as printed. The diode is M_D (MN_DIODE) and the input
device M_L (MN_IN). Volts, amperes, farads and seconds throughout.
"""

import math


def _check(**values):
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive and finite, got {value}")


def beta(kp, w, l):
    _check(kp=kp, w=w, l=l)
    return kp * w / l


def gain_ratio(beta_input, beta_diode):
    _check(beta_input=beta_input, beta_diode=beta_diode)
    gv = beta_input / beta_diode
    if gv <= 1:
        raise ValueError(f"Gv = beta(MN_IN) / beta(MN_DIODE) must exceed 1, got {gv}")
    return gv


def _overdrive(beta_diode, beta_input, n, current):
    _check(n=n, current=current)
    gv = gain_ratio(beta_input, beta_diode)
    return math.sqrt(2 * n * current * gv / beta_input), gv


def voh(vt0_diode, beta_diode, beta_input, n, current):
    overdrive, _ = _overdrive(beta_diode, beta_input, n, current)
    return vt0_diode + overdrive


def vth(vt0_diode, vt0_input, beta_diode, beta_input, n, current):
    overdrive, gv = _overdrive(beta_diode, beta_input, n, current)
    return vt0_input + overdrive / math.sqrt(1 + gv)


def vol(vt0_diode, vt0_input, beta_diode, beta_input, n, current):
    overdrive, gv = _overdrive(beta_diode, beta_input, n, current)
    return (vt0_diode + overdrive - vt0_input) * (1 - math.sqrt(1 - 1 / gv))


def nm_low(vt0_diode, vt0_input, beta_diode, beta_input, n, current):
    overdrive, gv = _overdrive(beta_diode, beta_input, n, current)
    a = math.sqrt(1 / gv) * math.sqrt(1 / (n**2 * gv + 1))
    b = (1 / n) * (1 - math.sqrt(1 - 1 / gv))
    return overdrive * (a - b) + vt0_input


def nm_high(beta_diode, beta_input, n, current):
    overdrive, gv = _overdrive(beta_diode, beta_input, n, current)
    return overdrive * (1 - math.sqrt((1 + n) ** 2 / (2 * n + 1)) * math.sqrt(1 / gv))


def tphl(beta_diode, beta_input, n, current, load):
    _check(n=n, current=current, load=load)
    gv = gain_ratio(beta_input, beta_diode)
    scale = (2 * n * load / beta_diode) / math.sqrt((2 * n * current / beta_diode) * math.sqrt(gv - 1))
    return -scale * (math.atan(1 / math.sqrt(gv**2 - 1)) - math.atan(1 / math.sqrt(gv - 1)))


def tplh(vt0_diode, vt0_input, beta_diode, beta_input, n, current, load):
    _check(load=load)
    low = vol(vt0_diode, vt0_input, beta_diode, beta_input, n, current)
    gv = gain_ratio(beta_input, beta_diode)
    c = (1 - 1 / math.sqrt(1 + gv)) / (1 + 1 / math.sqrt(1 + gv))

    # The log term is negative as printed in the slides (C < 1), and it is kept as printed
    return (load / current) * (vt0_diode - low) \
        + load / (beta_diode * math.sqrt(2 * n * current / beta_diode)) * math.log(c)


def nm_high_sigma(avt, diode_w, diode_l, input_w, input_l):
    """One sigma of NM_H of a stage pair from threshold mismatch, in V.

    NM_H is the driver's VOH less the receiver's VIH. VOH follows the
    driver's diode threshold and VIH the receiver's input threshold one for
    one, so the two Pelgrom sigmas, A_VT / sqrt(W L), add in quadrature.
    avt is in V um and the sizes in um. The sources, the receiver's diode
    and the beta mismatch are left out.
    """
    _check(avt=avt, diode_w=diode_w, diode_l=diode_l, input_w=input_w, input_l=input_l)
    return avt * math.sqrt(1 / (diode_w * diode_l) + 1 / (input_w * input_l))


def figures(diode, input_device, current, load):
    """Every figure of a stage from two extracted devices (model.extract.Device).

    The slides take one slope factor n for both NMOS devices, and the
    diode's n is used, because it sets VOH, which every level scales with.
    """
    beta_diode = beta(diode.kp, diode.w, diode.l)
    beta_input = beta(input_device.kp, input_device.w, input_device.l)
    levels = (diode.vt0, input_device.vt0, beta_diode, beta_input, diode.n, current)
    return {
        "beta_diode": beta_diode,
        "beta_input": beta_input,
        "gv": gain_ratio(beta_input, beta_diode),
        "voh": voh(diode.vt0, beta_diode, beta_input, diode.n, current),
        "vth": vth(*levels),
        "vol": vol(*levels),
        "nm_l": nm_low(*levels),
        "nm_h": nm_high(beta_diode, beta_input, diode.n, current),
        "tphl_ns": tphl(beta_diode, beta_input, diode.n, current, load) * 1e9,
        "tplh_ns": tplh(*levels, load) * 1e9,
    }
