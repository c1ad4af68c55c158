#!/usr/bin/env python3
# Symbolic biquad cross-check
# Usage: python3 tests/crosscheck.py sympy|lcapy POINTS
import sys


def fail(msg, code=1):
    print(f"crosscheck: {msg}", file=sys.stderr)
    sys.exit(code)


try:
    import sympy as sp
except ImportError:
    fail("sympy is not installed (pip install sympy)", 3)

s = sp.Symbol("s")
gm1, gm2, g1, C1, C2 = sp.symbols("gm1 gm2 g1 C1 C2", positive=True)
Iin = sp.Symbol("Iin")
Y1s, Y2s = sp.symbols("Y1 Y2")

# Equations (3) and (4) of "Cascadable current-mode filters using CDTAs", section III.A
EQ3 = gm1 * Y2s / (Y1s * Y2s + gm1 * gm2)
EQ4 = gm1 * gm2 / (Y1s * Y2s + gm1 * gm2)


def derive_sympy(Y1, Y2, xm_tied_back=False):
    """Solve the node equations of equation (1) for BP and LP.

    With xm_tied_back, Y1 holds only C1 and CDTA1's inverted copy flows into z1."""
    vz1, vz2, ip1, in1, ip2, in2 = sp.symbols("vz1 vz2 ip1 in1 ip2 in2")
    eqs = [
        sp.Eq(ip1, Iin),
        sp.Eq(in1, gm2 * vz2),
        sp.Eq(ip2, gm1 * vz1),
        sp.Eq(in2, 0),
        sp.Eq(Y1 * vz1, ip1 - in1 + (-gm1 * vz1 if xm_tied_back else 0)),
        sp.Eq(Y2 * vz2, ip2 - in2),
    ]
    sol = sp.solve(eqs, [vz1, vz2, ip1, in1, ip2, in2], dict=True)
    if len(sol) != 1:
        fail("the node equations have no single solution")
    sol = sol[0]
    return sp.simplify(gm1 * sol[vz1] / Iin), sp.simplify(gm2 * sol[vz2] / Iin)


def derive_lcapy(xm_tied_back):
    """Solve the biquad as an lcapy netlist of controlled sources."""
    try:
        from lcapy import Circuit
        from lcapy import s as ls
    except ImportError:
        fail("lcapy is not installed (pip install lcapy)", 3)
    # Probe lcapy's source directions
    # The netlist assumes that I and G drive current out at n+, that F draws k I(V)
    # in at n+ as in SPICE, and that I(V) flows from V's + node through it.
    probe = Circuit("I1 1 0 2\nR1 1 0 1\n")
    if sp.sympify(probe[1].V.dc) != 2:
        fail("lcapy's current source convention is not the one this netlist assumes")
    probe = Circuit("V2 2 0 1\nG1 1 0 2 0 3\nR1 1 0 1\n")
    if sp.sympify(probe[1].V.dc) != 3:
        fail("lcapy's VCCS convention is not the one this netlist assumes")
    probe = Circuit("V1 1 0 1\nVs 1 2 0\nR1 2 0 1\nF1 3 0 Vs 2\nR3 3 0 1\n")
    if sp.sympify(probe[3].V.dc) != -2 or sp.sympify(probe.Vs.I.dc) != 1:
        fail("lcapy's CCCS or ammeter convention is not the one this netlist assumes")
    # Build the netlist from equation (1) for each CDTA
    net = [
        "I1 p1 0 s {Iin}",
        "Vp1 p1 0 0", "Vn1 n1 0 0",
        "Fzp1 0 z1 Vp1 1", "Fzn1 z1 0 Vn1 1",
        "Gx1a p2 0 z1 0 gm1", "Gx1b io1 0 z1 0 gm1",
        "Vp2 p2 0 0", "Vn2 n2 0 0",
        "Fzp2 0 z2 Vp2 1", "Fzn2 z2 0 Vn2 1",
        "Gx2a n1 0 z2 0 gm2", "Gx2b io2 0 z2 0 gm2",
        "C1 z1 0 C1", "C2 z2 0 C2",
        "Vio1 io1 0 0", "Vio2 io2 0 0",
    ]
    if xm_tied_back:
        net.append("Gx1m 0 z1 z1 0 gm1")
    else:
        net.append("Rg1 z1 0 {1/g1}")
    c = Circuit("\n".join(net) + "\n")
    h1 = sp.simplify(c.Vio1.I(ls).sympy / Iin)
    h2 = sp.simplify(c.Vio2.I(ls).sympy / Iin)
    # Map lcapy's symbols to ours by name
    names = {str(x): x for x in (gm1, gm2, g1, C1, C2, Iin, s)}
    sub = {x: names[str(x)] for x in (h1.free_symbols | h2.free_symbols) if str(x) in names}
    return sp.simplify(h1.subs(sub)), sp.simplify(h2.subs(sub))


def closed_forms(h1, h2):
    """Return f0, Q, H0(BP) = |H1(j w0)| and H0(LP) = H2(0) of H1 and H2."""
    n1, d1 = sp.fraction(sp.together(h1))
    n2, d2 = sp.fraction(sp.together(h2))
    if sp.simplify(d1 / d2).free_symbols:
        fail("BP and LP have different denominators")
    p = sp.Poly(sp.expand(d1), s)
    if p.degree() != 2:
        fail(f"the denominator is of degree {p.degree()}, not 2")
    a2, a1, a0 = p.all_coeffs()
    w0 = sp.sqrt(a0 / a2)
    q = sp.simplify(sp.sqrt(a0 * a2) / a1)
    w = sp.Symbol("w", positive=True)
    hbp = sp.simplify(sp.Abs(sp.simplify(h1.subs(s, sp.I * w))).subs(w, w0))
    hlp = sp.simplify((n2 / d2).subs(s, 0))
    return sp.simplify(w0 / (2 * sp.pi)), q, hbp, hlp


def read_points(path):
    pts = []
    try:
        text = open(path).read()
    except OSError as e:
        fail(f"points file {path}: {e.strerror}")
    for n, line in enumerate(text.splitlines(), 1):
        w = line.split()
        if not w:
            continue
        want = {"closed": 5, "table1": 4}.get(w[0])
        if want is None or len(w) != want + 1:
            fail(f"points file {path} line {n} is garbled: {line!r}")
        try:
            pts.append((w[0], [float(x) for x in w[1:]]))
        except ValueError:
            fail(f"points file {path} line {n} is garbled: {line!r}")
    if not pts:
        fail(f"points file {path} is empty")
    return pts


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("sympy", "lcapy"):
        fail("usage: crosscheck.py sympy|lcapy POINTS", 2)
    how, path = sys.argv[1], sys.argv[2]
    pts = read_points(path)

    # Derive the transfer functions
    Y1 = g1 + s * C1
    Y2 = s * C2
    if how == "sympy":
        h1y, h2y = derive_sympy(Y1s, Y2s)
        eq3 = sp.simplify(h1y - EQ3) == 0
        eq4 = sp.simplify(h2y - EQ4) == 0
        h1, h2 = derive_sympy(Y1, Y2)
        h1x, h2x = derive_sympy(s * C1, Y2, xm_tied_back=True)
        xm_same = sp.simplify(h1x - h1.subs(g1, gm1)) == 0 and sp.simplify(h2x - h2.subs(g1, gm1)) == 0
    else:
        h1, h2 = derive_lcapy(False)
        h1x, h2x = derive_lcapy(True)
        eq3 = sp.simplify(h1 - EQ3.subs({Y1s: Y1, Y2s: Y2})) == 0
        eq4 = sp.simplify(h2 - EQ4.subs({Y1s: Y1, Y2s: Y2})) == 0
        xm_same = sp.simplify(h1x - h1.subs(g1, gm1)) == 0 and sp.simplify(h2x - h2.subs(g1, gm1)) == 0
    f0, q, hbp, hlp = closed_forms(h1, h2)

    # Solve Table 1, case 1 (g1 = gm1) for gm1 and gm2
    W, QQ = sp.symbols("W QQ", positive=True)
    w0e = 2 * sp.pi * f0
    sol = sp.solve([sp.Eq(w0e.subs(g1, gm1), W), sp.Eq(q.subs(g1, gm1), QQ)], [gm1, gm2], dict=True)
    if len(sol) != 1:
        fail(f"Table 1's conditions give {len(sol)} solutions, not one")
    sol = sol[0]

    # Print the results
    print(f"# derived by {how}: f0 = {f0}; Q = {q}; H0(BP) = {hbp}; H0(LP) = {hlp}")
    print(f"# Table 1 case 1: gm1 = g1 = {sol[gm1]}; gm2 = {sol[gm2]} (W = w0, QQ = Q)")
    print(f"eq3 = {int(eq3)}")
    print(f"eq4 = {int(eq4)}")
    print(f"xm_is_g1 = {int(xm_same)}")
    for k, (kind, v) in enumerate(pts):
        if kind == "closed":
            sub = dict(zip((gm1, gm2, g1, C1, C2), v))
            for name, e in (("f0_hz", f0), ("q", q), ("h0_bp", hbp), ("h0_lp", hlp)):
                print(f"p{k}_{name} = {float(e.subs(sub)):.15g}")
        else:
            fv, qv, c1v, c2v = v
            sub = {W: 2 * sp.pi * fv, QQ: qv, C1: c1v, C2: c2v}
            a = float(sol[gm1].subs(sub))
            b = float(sol[gm2].subs(sub))
            print(f"p{k}_gm1 = {a:.15g}")
            print(f"p{k}_gm2 = {b:.15g}")
            print(f"p{k}_g1 = {a:.15g}")


if __name__ == "__main__":
    main()
