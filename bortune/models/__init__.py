"""The thesis's device laws, with the additions the fits need named as additions."""

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
T1_C = 27.0
T1_K = T1_C + KELVIN
LAWS = ("weak", "saturation", "triode")


class ModelError(ValueError):
    pass


def thermal_voltage(t_c):
    return BOLTZMANN_OVER_Q * (np.asarray(t_c, float) + KELVIN)


def mobility(value_t1, exponent, t_c):
    # thesis 2.2, eq. 2.12
    return value_t1 * (T1_K / (np.asarray(t_c, float) + KELVIN)) ** exponent


def threshold(vth_t1, mk, t_c, mk2=0.0):
    # thesis 2.2, eq. 2.13; addition: the curvature term mk2
    dt = np.asarray(t_c, float) - T1_C
    return vth_t1 - mk * dt - mk2 * dt ** 2


def body_threshold(vth, gamma, phi2, vsb):
    # addition: body effect, 2 phiF written phi2
    vsb = np.maximum(np.asarray(vsb, float), -0.9 * phi2)
    return vth + gamma * (np.sqrt(phi2 + vsb) - np.sqrt(phi2))


def drain_factor(lam, vds):
    # addition: drain-voltage term
    return 1.0 + lam * np.asarray(vds, float)


def slope_factor(p, t_c):
    # addition: n fitted, with linear and square temperature terms
    dt = np.asarray(t_c, float) - T1_C
    return p["n"] * (1.0 + p.get("nk", 0.0) * dt + p.get("nk2", 0.0) * dt ** 2)


def specific_current(p, t_c):
    # thesis 3.3.2, eq. 3.15: It = 2 n mu Cox VT^2
    vt = thermal_voltage(t_c)
    return 2.0 * slope_factor(p, t_c) * mobility(p["kp"], p["m"], t_c) * vt ** 2


def device_threshold(p, vsb, t_c):
    vth = threshold(p["vth"], p["mk"], t_c, p.get("mk2", 0.0))
    return body_threshold(vth, p.get("gamma", 0.0), p.get("phi2", 0.8), vsb)


def current(p, w, l, vgs, vds, vsb, t_c):
    """Drain current in A; every voltage is a magnitude for a pMOS."""
    law = p["law"]
    vgs, vds = np.asarray(vgs, float), np.asarray(vds, float)
    vth = device_threshold(p, vsb, t_c)
    drain = drain_factor(p.get("lam", 0.0), vds)
    if law == "weak":
        # thesis 3.3.2, eqs. 3.13 and 3.14, solved for Id
        n_vt = slope_factor(p, t_c) * thermal_voltage(t_c)
        return specific_current(p, t_c) * (w / l) * np.exp((vgs - vth) / n_vt) * drain
    kp = mobility(p["kp"], p["m"], t_c)
    if law == "saturation":
        # thesis 2.1, eq. 2.11
        return kp * (w / l) * np.maximum(vgs - vth, 0.0) ** 2 * drain
    if law == "triode":
        return kp * (w / l) * channel_integral(p, vgs, vds, vsb, t_c) * drain
    raise ModelError(f"unknown law '{law}': expected one of {', '.join(LAWS)}")


def channel_terms(p, vds, vsb, t_c):
    """Parts of the channel integral that do not hold the gate voltage."""
    vth0 = threshold(p["vth"], p["mk"], t_c, p.get("mk2", 0.0))
    gamma, phi2 = p.get("gamma", 0.0), p.get("phi2", 0.8)
    vsb = np.maximum(np.asarray(vsb, float), 0.0)
    vdb = vsb + vds
    rest = ((vdb ** 2 - vsb ** 2) / 2
            + gamma * 2.0 / 3.0 * ((phi2 + vdb) ** 1.5 - (phi2 + vsb) ** 1.5))
    return vth0 - gamma * np.sqrt(phi2), vsb, rest


def channel_integral(p, vgs, vds, vsb, t_c):
    # thesis 2.1, eq. 2.7; addition: the body effect integrated along the channel,
    # integral from Vsb to Vsb + Vds of (VG - v - Vth(v)) dv, which is eq. 2.7 when gamma is 0
    offset, vsb, rest = channel_terms(p, vds, vsb, t_c)
    return (np.asarray(vgs, float) + vsb - offset) * vds - rest


def gate_voltage(p, w, l, id_a, vds, vsb, t_c):
    """Gate-source voltage that carries id_a; the inverse of current()."""
    law = p["law"]
    id_a, vds = np.asarray(id_a, float), np.asarray(vds, float)
    vth = device_threshold(p, vsb, t_c)
    drain = drain_factor(p.get("lam", 0.0), vds)
    if law == "weak":
        # thesis 3.3.2, eq. 3.13
        n_vt = slope_factor(p, t_c) * thermal_voltage(t_c)
        return n_vt * np.log(id_a * l / (specific_current(p, t_c) * w * drain)) + vth
    kp = mobility(p["kp"], p["m"], t_c)
    if law == "saturation":
        # thesis 2.1, eq. 2.11
        return vth + np.sqrt(np.maximum(id_a, 0.0) * l / (kp * w * drain))
    if law == "triode":
        # thesis 2.1, eq. 2.7, with the channel integral solved for the gate
        offset, vsb, rest = channel_terms(p, vds, vsb, t_c)
        return (id_a * l / (kp * w * drain) + rest) / vds - vsb + offset
    raise ModelError(f"unknown law '{law}': expected one of {', '.join(LAWS)}")


def stack_current(p, w, l, segments, vg, v_top, t_c):
    """Current of N equal triode segments in series from v_top to VSS, gates on vg.

    Addition: the triode law with the body effect, integrated over the channel potential,
    I = Kp (W / (N L)) * integral from 0 to V of (VG - v - Vth(v)) dv, in closed form.
    """
    v = np.asarray(v_top, float)
    segment = dict(p, law="triode")
    drain = drain_factor(p.get("lam", 0.0), v / segments)
    return (mobility(p["kp"], p["m"], t_c) * w / (segments * l)
            * channel_integral(segment, vg, v, 0.0, t_c) * drain)


def stack_resistance(p, w, l, segments, vg, v_top, t_c):
    return np.asarray(v_top, float) / stack_current(p, w, l, segments, vg, v_top, t_c)

