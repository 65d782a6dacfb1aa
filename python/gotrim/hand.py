# ----------------------------------------------------------------------------
# hand.py  design equations and nodal solution of the core
# ----------------------------------------------------------------------------

import argparse

import numpy as np
from scipy.optimize import brentq, minimize_scalar

SOURCE_OHM = 50.0
LOAD_OHM = 50.0
AVSF = 1.99


# ============================================================================
# Design equations
# ============================================================================

def rf2_equation(avsf=AVSF, rs=SOURCE_OHM, rl=LOAD_OHM, rcc=np.inf):
    """Rf2 = sqrt(2 Avsf Rs (RL || Rcc)); Rcc open gives 100 ohm."""
    load = rl if np.isinf(rcc) else rl * rcc / (rl + rcc)
    return float(np.sqrt(2.0 * avsf * rs * load))


def rf1_equation(gm1, rf2, rs2, rs=SOURCE_OHM, rl=LOAD_OHM):
    """Rf1 = (1 + Av beta_v) Rs with the open-loop gain Av = Gm1 Rf2 and beta_v = Rs2 / RL."""
    return float((1.0 + gm1 * rf2 * rs2 / rl) * rs)


# ============================================================================
# Nodal solution
# ============================================================================

def admittance(gm1, gm2, rf1, rf2, rs2, go1=0.0, go2=0.0, gmb2=0.0, gout=0.0, rbias=np.inf):
    """Two-port admittance matrix (IN, OUT) of the pair at low frequency.

    Cf1 is a short and Cs2 is open. The internal nodes D1 and S2 are
    eliminated. go1 loads D1, gout loads OUT, go2 runs from OUT to S2,
    and gmb2 is M2's body transconductance with its bulk on VSS.
    """
    g_f1, g_f2, g_s2 = 1.0 / rf1, 1.0 / rf2, 1.0 / rs2
    g_bias = 0.0 if np.isinf(rbias) else 1.0 / rbias

    # nodes IN, OUT, D1, S2
    y = np.zeros((4, 4))
    y[0, 0] += g_f1 + g_bias
    y[0, 3] -= g_f1
    y[3, 0] -= g_f1
    y[3, 3] += g_f1

    y[1, 1] += g_f2 + gout
    y[1, 2] -= g_f2
    y[2, 1] -= g_f2
    y[2, 2] += g_f2 + go1

    y[3, 3] += g_s2
    y[1, 1] += go2
    y[1, 3] -= go2
    y[3, 1] -= go2
    y[3, 3] += go2

    # M1 drain current into D1, M2 drain current into OUT
    y[2, 0] += gm1
    y[1, 2] += gm2
    y[1, 3] -= gm2 + gmb2
    y[3, 2] -= gm2
    y[3, 3] += gm2 + gmb2

    ports, inner = [0, 1], [2, 3]
    y_pp = y[np.ix_(ports, ports)]
    y_pi = y[np.ix_(ports, inner)]
    y_ip = y[np.ix_(inner, ports)]
    y_ii = y[np.ix_(inner, inner)]
    return y_pp - y_pi @ np.linalg.solve(y_ii, y_ip)


def s_parameters(y, z0=SOURCE_OHM):
    identity = np.eye(2)
    return (identity - z0 * y) @ np.linalg.inv(identity + z0 * y)


def nodal(gm1, gm2, rf1, rf2, rs2, **options):
    """S21, S11 and S22 in dB between 50-ohm ports."""
    s = s_parameters(admittance(gm1, gm2, rf1, rf2, rs2, **options))
    level = 20.0 * np.log10(np.abs(s))
    return {"s21_nodal_db": float(level[1, 0]),
            "s11_nodal_db": float(level[0, 0]),
            "s22_nodal_db": float(level[1, 1])}


def rf2_for_gain(target_db, gm1, gm2, rf1, rs2, low=20.0, high=5000.0, **options):
    """Rf2 that gives target_db of nodal S21 with the other values held."""
    def excess(rf2):
        return nodal(gm1, gm2, rf1, rf2, rs2, **options)["s21_nodal_db"] - target_db

    if excess(low) * excess(high) > 0:
        raise ValueError(f"no Rf2 from {low:g} to {high:g} ohm gives {target_db:g} dB")
    return float(brentq(excess, low, high, xtol=1e-6))


def rf1_for_match(gm1, gm2, rf2, rs2, low=20.0, high=5000.0, **options):
    """Rf1 that gives the least nodal S11 with the other values held."""
    def s11(rf1):
        return nodal(gm1, gm2, rf1, rf2, rs2, **options)["s11_nodal_db"]

    found = minimize_scalar(s11, bounds=(low, high), method="bounded", options={"xatol": 1e-4})
    if not found.success or min(found.x - low, high - found.x) < 1e-3 * low:
        raise ValueError(f"no least S11 found for Rf1 from {low:g} to {high:g} ohm")
    return float(found.x)


def figures(gm1, gm2, rf1, rf2, rs2, **options):
    values = {"rf2_equation_ohm": rf2_equation(),
              "rf1_equation_ohm": rf1_equation(gm1, rf2, rs2)}
    values.update(nodal(gm1, gm2, rf1, rf2, rs2, **options))
    return values


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="gotrim.hand", description="Hand values of the core.")
    parser.add_argument("--gm1", type=float, required=True, help="Gm1 in S")
    parser.add_argument("--gm2", type=float, required=True, help="gm2 in S")
    parser.add_argument("--rf1", type=float, required=True, help="Rf1 in ohm")
    parser.add_argument("--rf2", type=float, required=True, help="Rf2 in ohm")
    parser.add_argument("--rs2", type=float, required=True, help="Rs2 in ohm")
    parser.add_argument("--go1", type=float, default=0.0, help="conductance at D1 in S")
    parser.add_argument("--go2", type=float, default=0.0, help="M2 output conductance in S")
    parser.add_argument("--gmb2", type=float, default=0.0, help="M2 body transconductance in S")
    parser.add_argument("--gout", type=float, default=0.0, help="source conductance at OUT in S")
    parser.add_argument("--rbias", type=float, default=np.inf, help="bias resistor at IN in ohm")
    args = parser.parse_args(argv)

    for resistance in (args.rf1, args.rf2, args.rs2, args.rbias):
        if not resistance > 0:
            parser.error("resistances must be positive")

    values = figures(args.gm1, args.gm2, args.rf1, args.rf2, args.rs2,
                     go1=args.go1, go2=args.go2, gmb2=args.gmb2,
                     gout=args.gout, rbias=args.rbias)
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
