"""Milestone-1 hand analysis (`dutile hand`): the numbers behind every spec row.

Every figure here is computed (closed-form, a small nodal solve of the balun, or a one-device
ngspice run on the kit models); docs/hand-analysis.md explains the method, and quotes nothing
that this script does not print.  Process facts are read from the kit model files (kit.model_param).
"""
from __future__ import annotations

import math
import tempfile
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import kit, params
from .params import DacSpec, eng
from . import spec as spectab

MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12

# ---- stated design choices and assumptions (engineering values, each with its reason) ---------
RIN_DIFF = 500.0      # balun input resistance (differential) the lattice is designed to present
R_TERM = 900.0        # rppd back-termination across OUTP-OUTN: sets S22 (a current-source DAC reflects all)
Q_SPIRAL = None       # None: Q of each balun inductor from our spiral model (dutile.spiral: sized for L at
                      # the LO, Greenhouse L, skin-effect Rs, substrate loss), evaluated at the LO
Q_MIM = 50.0          # MIM capacitor Q at 2.5 GHz (plate + feed resistance)
LO_DUTY_ERR = 0.02    # LO duty-cycle error budget (2 %, i.e. 8 ps at 2.5 GHz) for the HD2 estimate
SIGMA_YIELD = 3.0     # INL yield target: 3 sigma (99.7 %)
VSIDE_MAX = 0.42      # fundamental swing per side the stack can take (design decision; see the headroom table)
VOV_SRC = 0.20        # unit source overdrive (V): low enough for headroom, high enough for gm/I matching
VOV_CAS = 0.15        # cascode overdrive (V)
C_OV_PER_M = 0.3e-9   # gate-drain/source overlap + fringe per side, F/m of width (0.3 fF/um, estimate)
DRIVER_SELF = 1.33    # driver self-loading on the switch-gate nets (driver cap ~ 1/3 of its load)
L_SRC = 1.0e-6        # unit source length
UCOX_N = 300e-6       # square-law mu*Cox of sg13_lv_nmos for first sizing only (A/V^2); final sizes by simulation
def _w_sw_per_unit() -> float:
    """Switch width per 70 uA at L = 0.13 um: the switch cell's own current density (dutile/switch)."""
    from .switch.cell import J_SWITCH
    return 70e-6 / J_SWITCH


W_SW_PER_UNIT = _w_sw_per_unit()
C_LATCH = 8e-15       # switched capacitance of one cell's retiming latch + gating logic (estimate)
I_BIAS = 0.1e-3       # bias generator (reference branch + mirrors)


def kit_facts() -> dict:
    """Process facts used below, each (value, 'kit file:line')."""
    f = {}
    f["avt_n"] = kit.model_param("sg13g2_moslv_mismatch.lib", "sg13g2_lv_nmos_delvto_mm")  # V*um
    f["abeta_n"] = kit.model_param("sg13g2_moslv_mismatch.lib", "sg13g2_lv_nmos_factuo_mm")  # rel*um
    f["toxo_n"] = kit.model_param("sg13g2_moslv_parm.lib", "toxo")
    f["epsrox"] = kit.model_param("sg13g2_moslv_parm.lib", "epsroxo")
    for c in ("typ", "bcs", "wcs"):
        f[f"cmim_{c}"] = kit.model_param("cornerCAP.lib", "cap_carea", f"cap_{c}")   # F/um^2
        f[f"rsh_rppd_{c}"] = kit.model_param("cornerRES.lib", "rsh_rppd", f"res_{c}")  # ohm/sq
    return f


# ---------------------------------------------------------------------------- balun
def lattice_values(rin: float, rl: float, flo: float) -> dict:
    """Plain lattice LC balun (thesis section 3.3): arm P series L to the output and shunt C at P;
    arm N series C and shunt L.  Both reactances X = sqrt(Rin * RL) at flo."""
    x = math.sqrt(rin * rl)
    w = 2 * math.pi * flo
    return {"X": x, "L": x / w, "C": 1 / (w * x)}


def balun_elements(spec: DacSpec, topology: str = "piT", rin=RIN_DIFF, rterm=R_TERM, k=None) -> list:
    """Two-terminal elements (name, node a, node b, kind, value); node "G" is the RF ground
    (VDD/VSS through the decoupling), the load sits at OUT.
    piT: the balun's own design equations (dutile/balun/design.py: low-pass pi arm P,
    high-pass T arm N, DC feeds, DC block) with the hand analysis's Rin and back-termination.
    lattice: the plain lattice it improves on."""
    if topology == "lattice":
        v = lattice_values(rin, spec.rload, spec.flo)
        el = [("L1", "P", "OUT", "L", v["L"]), ("C2", "P", "G", "C", v["C"]),
              ("C1", "N", "OUT", "C", v["C"]), ("L2", "N", "G", "L", v["L"])]
    else:
        from .balun import design
        reff = rin * rterm / (rin + rterm)
        v = design.element_values(reff, spec.rload, spec.flo, k=rin / rterm)
        gnd = {"VDD": "G", "OUTP": "P", "OUTN": "N"}
        el = [(n, gnd.get(a, a), gnd.get(b_, b_), kind, v[n]) for n, (a, b_, kind) in design.TOPOLOGY.items()]
    if topology == "lattice":
        el.append(("Rt", "P", "N", "R", rterm))
    else:   # as the balun draws it: two halves to VDD (they also terminate the common mode)
        el += [("RtP", "P", "G", "R", rterm / 2), ("RtN", "N", "G", "R", rterm / 2)]
    if k:
        el = [(n, a, b, kind, val * k.get(n, 1.0)) for n, a, b, kind, val in el]
    return el


@lru_cache(maxsize=None)
def spiral_q(L: float, flo: float) -> tuple:
    """(Q at flo, geometry) of the spiral our sizing picks for inductance L at flo."""
    from .spiral import design as sdesign
    g = sdesign.size_for(L, flo)
    return sdesign.q_at(g, flo), g


@lru_cache(maxsize=None)
def spiral_pi(L: float, flo: float) -> dict:
    from .spiral import model as smodel
    return smodel.pi_params(spiral_q(L, flo)[1], flo)


def balun_solve(spec: DacSpec, f: float, cscale=1.0, rscale=1.0, drive=(1.0, -1.0), q_l=Q_SPIRAL,
                q_c=Q_MIM, topology="piT", rin=RIN_DIFF, rterm=R_TERM, k=None) -> dict:
    """Nodal solve of the balun with lossy spirals (Q_L at the LO) and MIM capacitors (Q_C),
    cap/res corner scale factors, driven by the DAC's fundamental current per side
    (drive phasors times I1 = 2/pi * I_FS)."""
    el = balun_elements(spec, topology, rin, rterm, k)
    nodes = sorted({n for e in el for n in e[1:3]} - {"G"} | {"OUT"}, key=lambda n: (n not in "PN", n))
    ix = {n: i for i, n in enumerate(nodes)}
    w0, w = 2 * math.pi * spec.flo, 2 * math.pi * f
    Y = np.zeros((len(nodes), len(nodes)), complex)

    def add(a, b, z):
        y = 1 / z
        for n in (a, b):
            if n in ix:
                Y[ix[n], ix[n]] += y
        if a in ix and b in ix:
            Y[ix[a], ix[b]] -= y
            Y[ix[b], ix[a]] -= y
    for name, a, b, kind, val in el:
        if kind == "L" and q_l is None:
            # our spiral's compact pi model (dutile.spiral.model.pi_params): series Ls + Rs with Cs
            # across, and Cox - (Rsub || Csub) to the substrate (RF ground) at each end
            p = spiral_pi(round(val, 13), spec.flo)
            add(a, b, 1 / (1 / (1j * w * p["Ls"] + p["Rs"]) + 1j * w * p["Cs"]))
            zsh = 1 / (1j * w * p["Cox"]) + 1 / (1 / p["Rsub"] + 1j * w * p["Csub"])
            add(a, "G", zsh)
            add(b, "G", zsh)
            continue
        if kind == "L":
            z = 1j * w * val + w0 * val / q_l
        elif kind == "C":
            z = 1 / (1j * w * val * cscale) + 1 / (w0 * val * q_c)
        else:
            z = val * rscale
        add(a, b, z)
    Yo = Y.copy()                       # without the load: output impedance for S22
    add("OUT", "G", spec.rload)
    i1 = 2 / math.pi * spec.ifs
    inj = np.zeros(len(nodes), complex)
    inj[ix["P"]], inj[ix["N"]] = -i1 * drive[0], -i1 * drive[1]
    V = np.linalg.solve(Y, inj)
    Zout = np.linalg.inv(Yo)[ix["OUT"], ix["OUT"]]
    gam = (Zout - spec.rload) / (Zout + spec.rload)
    # per-input transfer as the S-parameter bench defines it: each input a port of
    # Z0 = Rin_diff/2 (the other input terminated in the same), output port RL; S31 against S32
    Yp = Y.copy()
    Yp[ix["P"], ix["P"]] += 2 / rin
    Yp[ix["N"], ix["N"]] += 2 / rin
    e = np.zeros(len(nodes), complex)
    e[ix["P"]] = 1
    hp = np.linalg.solve(Yp, e)[ix["OUT"]]
    e[:] = 0
    e[ix["N"]] = 1
    hn = np.linalg.solve(Yp, e)[ix["OUT"]]
    vo = V[ix["OUT"]]
    p_dac = 0.5 * float(np.real(V[ix["P"]] * np.conj(-inj[ix["P"]]) + V[ix["N"]] * np.conj(-inj[ix["N"]])))
    return {"p_dac_dbm": 10 * math.log10(abs(p_dac) / 1e-3),"pout_dbm": 10 * math.log10(abs(vo) ** 2 / (2 * spec.rload) / 1e-3),
            "s22_db": 20 * math.log10(abs(gam)),
            "vside": abs(V[ix["P"]] - V[ix["N"]]) / 2, "vp": abs(V[ix["P"]]), "vn": abs(V[ix["N"]]),
            "imb_db": abs(20 * math.log10(abs(hp) / abs(hn))),
            "phase_err": abs(abs(math.degrees(np.angle(hp / hn))) - 180.0),
            "h": abs(vo) / i1}


RECENTRE = ("Cp", "Co", "C1a", "C1b", "Cn", "RtP", "RtN")   # what the hand re-centring may move (spirals stay)


def recentre(spec: DacSpec, facts: dict) -> dict:
    """Re-centre the capacitors and the back-termination on the lossy nodal model (spirals keep
    their sized values): the best worst-corner output power with S22 <= -11 dB, imbalance
    <= 0.4 dB, phase error <= 3 deg and swing <= VSIDE_MAX per side at every cap/res corner (penalties), differential
    evolution with a fixed seed (deterministic)."""
    from scipy.optimize import differential_evolution

    def worst(x):
        k = dict(zip(RECENTRE, np.exp(x)))
        rows = balun_corners(spec, facts, k=k, extremes=True)
        pen = sum(max(0.0, r["s22_db"] + 11.0) + 20 * max(0.0, r["imb_db"] - 0.4)
                  + 50 * max(0.0, r["vside"] - VSIDE_MAX)
                  + 0.5 * max(0.0, r["phase_err"] - 3.0) for r in rows)
        return -min(r["pout_dbm"] for r in rows) + 10 * pen
    res = differential_evolution(worst, [(math.log(0.4), math.log(2.5))] * len(RECENTRE), seed=1,
                                 maxiter=60, popsize=12, tol=1e-4, polish=True)
    return {n: float(v) for n, v in zip(RECENTRE, np.exp(res.x))}


def balun_corners(spec: DacSpec, facts: dict, topology="piT", k=None, extremes=False) -> list[dict]:
    """All 9 cap x res corners (or only typ and the four extreme pairs)."""
    rows = []
    for c in ("typ", "bcs", "wcs"):
        for r in ("typ", "bcs", "wcs"):
            if extremes and (c == "typ") != (r == "typ"):
                continue
            cs = facts[f"cmim_{c}"][0] / facts["cmim_typ"][0]
            rs = facts[f"rsh_rppd_{r}"][0] / facts["rsh_rppd_typ"][0]
            b = balun_solve(spec, spec.flo, cscale=cs, rscale=rs, topology=topology, k=k)
            b.update(cap=c, res=r, cscale=cs, rscale=rs)
            rows.append(b)
    return rows


def corner_worst(rows: list[dict], key: str, sense: str) -> float:
    """The worst of `key` over the cap/res corner rows: the least (sense "min", e.g. output
    power) or the greatest (sense "max", e.g. S22, imbalance).  ValueError (one line naming the
    corner) when there is no row or a value is not a finite number (min() and max() would skip a
    NaN that is not first)."""
    if not rows:
        raise ValueError(f"hand analysis: no corner row for {key}")
    v = []
    for r in rows:
        x = r.get(key)
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise ValueError(f"hand analysis: {key} at cap {r.get('cap')} res {r.get('res')} is {x!r}, not a number")
        v.append(float(x))
    if sense == "min":
        return min(v)
    if sense == "max":
        return max(v)
    raise ValueError(f"hand analysis: sense {sense!r} is neither min nor max")


def balun_worst(rows: list[dict]) -> dict:
    """The spec rows the balun's corner table sets: least output power, greatest imbalance,
    phase error and S22 over the cap/res corners."""
    return {"pout_fs": corner_worst(rows, "pout_dbm", "min"),
            "imbalance": corner_worst(rows, "imb_db", "max"),
            "phase_err": corner_worst(rows, "phase_err", "max"),
            "s22": corner_worst(rows, "s22_db", "max")}


# ---------------------------------------------------------------------------- headroom (ngspice)
def switch_headroom(spec: DacSpec) -> list[dict]:
    """Per MOS corner: the switch (gate at VDD, L = 0.13 um) carrying one MSB cell's current:
    its source voltage (the tail the cascode must live under) and the lowest drain voltage that
    keeps it saturated (source within 20 mV of its value at VDD)."""
    i_cell = spec.iunit * spec.unary_weight
    w_sw = W_SW_PER_UNIT * spec.unary_weight * (spec.iunit / 70e-6)
    w_sw = max(w_sw, 0.3e-6)
    out = []
    with tempfile.TemporaryDirectory(prefix="dutile-hand-") as td:
        for mos in ("tt", "ff", "ss"):
            run = kit.prepare_spice_rundir(Path(td) / mos)
            deck = run / "sw.cir"
            deck.write_text(f"""* hand analysis: switch headroom at {mos}
{kit.Corner(mos, 'typ', 'typ').lib_lines()}
VD d 0 {params.VDD}
VG g 0 {params.VDD}
XM d g s 0 sg13_lv_nmos w={w_sw:.3e} l=0.13u ng=1
IS s 0 {i_cell:.4e}
.control
dc VD 0.2 1.2 0.005
wrdata sw.dat v(s)
.endc
.end
""")
            kit.run_ngspice(deck, run)
            d = kit.read_wrdata(run / "sw.dat")
            vs_top, vd_min = saturation_edge(d[:, 0], d[:, 1], f"{run / 'sw.dat'}")
            out.append({"mos": mos, "w_sw": w_sw, "i_cell": i_cell, "vs": vs_top, "vd_min": vd_min})
    return out


def saturation_edge(vd, vs, where: str = "sweep", tol: float = 0.02) -> tuple[float, float]:
    """(switch source voltage at the highest drain voltage of the sweep, the lowest drain voltage
    whose source voltage is within tol of it), whatever the sweep's order.  ValueError (one line
    naming `where`) on an empty sweep or a value that is not a finite number."""
    vd, vs = np.asarray(vd, float), np.asarray(vs, float)
    if vd.size == 0 or vd.shape != vs.shape or not (np.all(np.isfinite(vd)) and np.all(np.isfinite(vs))):
        raise ValueError(f"hand analysis: headroom sweep {where} empty or not all numbers")
    vs_top = float(vs[int(np.argmax(vd))])
    return vs_top, float(np.min(vd[vs >= vs_top - tol]))


# ---------------------------------------------------------------------------- analysis
def wheeler_square(L: float, w_um=10.0, s_um=3.0) -> dict:
    """Smallest square spiral (modified Wheeler, Mohan 1999: K1 = 2.34, K2 = 2.75) with the given
    width/spacing reaching L; a first area estimate only (issue 3 sizes the real one)."""
    best = None
    for n2 in range(3, 21):
        n = n2 / 2
        for d in np.arange(60, 500, 2.0):
            din = d - 2 * n * w_um - 2 * (n - 1) * s_um
            if din < 0.25 * d:
                continue
            davg, rho = (d + din) / 2, (d - din) / (d + din)
            l = 2.34 * MU0 * n * n * davg * 1e-6 / (1 + 2.75 * rho)
            if l >= L:
                if best is None or d < best["d_out"]:
                    best = {"d_out": float(d), "turns": n, "w": w_um, "s": s_um, "L": l}
                break
    return best


def analyse(spec: DacSpec) -> dict:
    facts = kit_facts()
    r: dict = {"facts": {k: {"value": v[0], "source": v[1]} for k, v in facts.items()}}
    # ---- output power and the balun
    i1 = 2 / math.pi * spec.ifs
    bal = lattice_values(RIN_DIFF, spec.rload, spec.flo)
    reff = RIN_DIFF * R_TERM / (RIN_DIFF + R_TERM)   # before re-centring
    lossless = 0.5 * i1 ** 2 * reff * (reff / RIN_DIFF)        # power into the (lossless) balun input
    ideal = balun_corners(spec, facts)
    k = recentre(spec, facts)
    typ = balun_solve(spec, spec.flo, k=k)
    corners = balun_corners(spec, facts, k=k)
    lat = balun_corners(spec, facts, topology="lattice")
    r["power"] = {"ifs": spec.ifs, "i1_per_side": i1, "rin_diff": RIN_DIFF, "r_term": R_TERM, "reff": reff,
                  "p_balun_in_dbm": 10 * math.log10(lossless / 1e-3),
                  "p_dac_dbm": typ["p_dac_dbm"],
                  "balun_loss_db": typ["p_dac_dbm"] - typ["pout_dbm"],
                  "pout_dbm": typ["pout_dbm"], "vside_pk": typ["vside"], "vmin_drain": params.VDD - typ["vside"],
                  "vmax_drain": params.VDD + typ["vside"]}
    from .balun import design as bdesign
    ev = bdesign.element_values(reff, spec.rload, spec.flo, k=RIN_DIFF / R_TERM)
    r["balun"] = {**bal, "typ": typ, "corners": corners, "ideal": ideal, "k": k, "lattice": lat, "elements": ev,
                  "c_area_um2": bal["C"] / facts["cmim_typ"][0],
                  "rterm_squares": R_TERM / facts["rsh_rppd_typ"][0],
                  "spiral": wheeler_square(bal["L"])}
    # ---- headroom
    hr = switch_headroom(spec)
    vmin = r["power"]["vmin_drain"]
    for h in hr:
        h["tail_room"] = h["vs"]                    # what the cascode + source have below the switch
        h["stack_need"] = VOV_SRC + VOV_CAS         # cascode + source, each at ~Vov in saturation
        h["margin_tail"] = h["vs"] - h["stack_need"]
        h["margin_drain"] = vmin - h["vd_min"]
    r["headroom"] = hr
    # ---- supply budget
    cox = facts["epsrox"][0] * EPS0 / facts["toxo_n"][0]          # F/m^2
    n_cells = spec.n_unary + spec.lsb
    w_sw_total = W_SW_PER_UNIT * (2 ** spec.bits - 1) * (spec.iunit / 70e-6)
    # the two LO-gated switches of every cell toggle each LO period (the dump switch only on a code
    # change): gate area + overlap on both sides, plus the drivers' own capacitance
    c_sw = 2 * w_sw_total * (0.13e-6 * cox + 2 * C_OV_PER_M) * DRIVER_SELF
    c_latch = n_cells * C_LATCH
    i_dyn = (c_sw + c_latch) * params.VDD * spec.flo
    idd = spec.ifs + i_dyn + I_BIAS
    pout_w = 1e-3 * 10 ** (typ["pout_dbm"] / 10)
    r["supply"] = {"ifs": spec.ifs, "c_switch_gates": c_sw, "c_latches": c_latch, "i_dynamic": i_dyn,
                   "i_bias": I_BIAS, "idd": idd, "cox": cox, "efficiency": pout_w / (idd * params.VDD)}
    # ---- matching
    avt, abeta = facts["avt_n"][0], facts["abeta_n"][0]
    gm_id = 2 / VOV_SRC
    wl_over = 2 * 70e-6 / (UCOX_N * VOV_SRC ** 2)                  # W/L for 70 uA at VOV_SRC (square law)
    wl_ratio = wl_over * spec.iunit / 70e-6
    w_src = wl_ratio * L_SRC
    area_um2 = w_src * L_SRC * 1e12
    sig_u = math.sqrt((gm_id * avt) ** 2 + abeta ** 2) / math.sqrt(area_um2)
    sig_req = 1 / (2 * SIGMA_YIELD * math.sqrt(2 ** spec.bits))    # Van den Bosch: INL < 0.5 LSB at yield
    inl_sigma = sig_u * math.sqrt(2 ** spec.bits) / 2              # mid-scale INL, LSB (end-point)
    dnl_sigma = sig_u * math.sqrt(2 ** spec.lsb + 2 ** spec.lsb - 1)  # binary -> unary carry
    r["matching"] = {"avt": avt, "abeta": abeta, "gm_id": gm_id, "w_src": w_src, "l_src": L_SRC,
                     "area_um2": area_um2, "sigma_u": sig_u, "sigma_required": sig_req,
                     "inl_sigma": inl_sigma, "dnl_sigma": dnl_sigma,
                     "inl_3s": SIGMA_YIELD * inl_sigma, "dnl_3s": SIGMA_YIELD * dnl_sigma}
    # ---- HD2 and AM-PM
    hd2_src = 20 * math.log10(math.pi * LO_DUTY_ERR)
    h2 = balun_solve(spec, 2 * spec.flo, k=k)["h"]
    h1 = typ["h"]
    rej = 20 * math.log10(h2 / h1)
    r["hd2"] = {"duty_err": LO_DUTY_ERR, "hd2_current_dbc": hd2_src, "balun_2f_rel_db": rej,
                "hd2_dbc": hd2_src + rej}
    # AM-PM: code-dependent capacitance on each output (switch drain cap of disabled vs enabled cells)
    c_dd = 0.5e-15 * (w_sw_total * 1e6)                           # ~0.5 fF/um on/off drain-cap change
    rside = reff / 2
    ampm = math.degrees(math.atan(2 * math.pi * spec.flo * c_dd * rside))
    r["ampm"] = {"delta_c": c_dd, "r_side": rside, "ampm_deg": ampm}
    # ---- area
    q_l, g_l = spiral_q(round(ev["L1"], 13), spec.flo)
    n_spirals = sum(1 for e in balun_elements(spec) if e[3] == "L")
    a_spiral = n_spirals * (g_l.d_out + 40) ** 2 * 1e-6                   # each with a 20 um keep-out
    a_mim = (2 * bal["C"] + 20e-12) / facts["cmim_typ"][0] * 1e-6 * 1.3     # balun caps + 20 pF VDD decap
    rows_, cols_ = spec.matrix_shape()
    a_array = (rows_ + 2) * (cols_ + 2) * 12 * 20 * 1e-6 * 1.5 + spec.lsb * 12 * 20 * 1e-6
    a_dec = 0.012 * (2 ** spec.msb / 16) ** 0.5
    area = (a_spiral + a_mim + a_array + a_dec) * 1.5                        # 50 % routing/spacing
    r["area"] = {"n_spirals": n_spirals, "spirals": a_spiral, "mim": a_mim, "array": a_array, "decoder": a_dec, "total": area}
    # ---- spec rows
    bw = balun_worst(corners)
    r["spec_rows"] = {
        "pout_fs": bw["pout_fs"],
        "idd": idd * 1e3,
        "inl": r["matching"]["inl_3s"],
        "dnl": r["matching"]["dnl_3s"],
        "ampm": ampm,
        "imbalance": bw["imbalance"],
        "phase_err": bw["phase_err"],
        "s22": bw["s22"],
        "hd2": r["hd2"]["hd2_dbc"],
        "area": area,
    }
    return r


def report(spec: DacSpec, r: dict) -> str:
    p, b, m, s, a = r["power"], r["balun"], r["matching"], r["supply"], r["area"]
    L = []
    L.append(f"# Hand analysis: N = {spec.bits} ({spec.msb} unary + {spec.lsb} binary), "
             f"iunit {eng(spec.iunit, 'A')}, LO {eng(spec.flo, 'Hz')}, load {spec.rload:g} ohm\n")
    L.append("## Specification beside the hand analysis (worst over cap/res corners where they apply)\n")
    L.append(spectab.render_table(spectab.load(), r["spec_rows"]))
    L.append("\n## Process facts read from the kit\n")
    for k, v in r["facts"].items():
        L.append(f"- {k} = {v['value']:g}  ({v['source']})")
    L.append("\n## Output power\n")
    L.append(f"- full-scale current I_FS = {eng(p['ifs'], 'A')}; LO-switched square current per side, "
             f"fundamental I1 = 2/pi * I_FS = {eng(p['i1_per_side'], 'A')}")
    L.append(f"- balun input {p['rin_diff']:g} ohm diff. || rppd termination {p['r_term']:g} ohm = "
             f"{p['reff']:.0f} ohm seen by the DAC")
    L.append(f"- design-equation values, lossless: {p['p_balun_in_dbm']:.2f} dBm into the balun input")
    L.append(f"- re-centred, with our spiral pi models and Q_C = {Q_MIM:g}: the DAC delivers {p['p_dac_dbm']:.2f} dBm, "
             f"of which back-termination and balun losses take {p['balun_loss_db']:.2f} dB; "
             f"Pout = {p['pout_dbm']:.2f} dBm at typical")
    L.append(f"- swing {p['vside_pk']:.3f} V peak per side: drains between {p['vmin_drain']:.3f} V and "
             f"{p['vmax_drain']:.3f} V")
    L.append("\n## Balun element values\n")
    L.append(f"- plain lattice (thesis 3.3): X = sqrt(Rin * RL) = {b['X']:.1f} ohm, L = {eng(b['L'], 'H')}, "
             f"C = {eng(b['C'], 'F')}")
    ev = b["elements"]
    L.append(f"- chosen design (dutile/balun/design.py: low-pass pi arm P, high-pass T arm N, DC feeds, DC block), "
             f"X = {ev['X']:.1f} ohm: " + ", ".join(
                 f"{n} {eng(ev[n], 'H' if n.startswith('L') else 'F')}" for n in
                 ("L1", "Cp", "Co", "C1a", "C1b", "Lm", "L3", "L2", "Cn", "Cb")))
    iw = balun_worst(b["ideal"])
    L.append(f"- with the design-equation values and the spirals' own Q: worst-corner Pout "
             f"{iw['pout_fs']:.2f} dBm, S22 {iw['s22']:.1f} dB, "
             f"imbalance {iw['imbalance']:.2f} dB; re-centred on the lossy nodal model "
             "(capacitors and Rt; spirals fixed) with factors " + ", ".join(f"{n} {v:.3f}" for n, v in b["k"].items())
             + " -> the corner table below")
    L.append(f"- rppd back-termination Rt = {R_TERM:g} ohm across OUTP-OUTN = "
             f"{b['rterm_squares']:.2f} squares at the kit sheet resistance (role: sets S22; no DC)")
    q, g = spiral_q(round(ev["L1"], 13), spec.flo)
    L.append(f"- each balun inductor by our spiral sizing (dutile.spiral.design.size_for): {g}, Q = {q:.2f} at the LO "
             f"(modified-Wheeler first estimate was d_out {b['spiral']['d_out']:.0f} um, {b['spiral']['turns']:g} turns "
             f"at w {b['spiral']['w']:g} um)")
    L.append("\n| cap | res | Pout dBm | S22 dB | imbalance dB | phase err deg | lattice: imbalance dB | "
             "lattice: phase err deg |\n|---|---|---|---|---|---|---|---|")
    for c, l in zip(b["corners"], b["lattice"]):
        L.append(f"| {c['cap']} | {c['res']} | {c['pout_dbm']:.2f} | {c['s22_db']:.1f} | {c['imb_db']:.3f} | "
                 f"{c['phase_err']:.2f} | {l['imb_db']:.3f} | {l['phase_err']:.2f} |")
    L.append("\n## Headroom of the switch (ngspice, kit models)\n")
    L.append("| MOS corner | switch W | cell current | switch source V | min drain V (sat.) | "
             "margin to drain trough | tail room - (Vov_src + Vov_cas) |\n|---|---|---|---|---|---|---|")
    for h in r["headroom"]:
        L.append(f"| {h['mos']} | {eng(h['w_sw'], 'm')} | {eng(h['i_cell'], 'A')} | {h['vs']:.3f} | "
                 f"{h['vd_min']:.3f} | {h['margin_drain']:+.3f} | {h['margin_tail']:+.3f} |")
    L.append("\n## Supply current budget\n")
    L.append(f"- DAC core (code-independent: disabled cells dump to VDD) {eng(s['ifs'], 'A')}; "
             f"switch gates {eng(s['c_switch_gates'], 'F')} + latches {eng(s['c_latches'], 'F')} at the LO -> "
             f"{eng(s['i_dynamic'], 'A')}; bias {eng(s['i_bias'], 'A')}; total {eng(s['idd'], 'A')} "
             f"(Cox {s['cox'] * 1e3:.2f} fF/um^2 from the kit oxide)")
    L.append(f"- efficiency Pout / P_DC = {100 * s['efficiency']:.1f} %")
    L.append("\n## Matching (Pelgrom, kit mismatch parameters)\n")
    L.append(f"- A_VT = {m['avt'] * 1e3:.2f} mV*um, A_beta = {m['abeta'] * 100:.2f} %*um; gm/I = {m['gm_id']:.1f} /V")
    L.append(f"- unit source W/L = {m['w_src'] * 1e6:.2f} um / {m['l_src'] * 1e6:.2f} um -> sigma(I)/I = "
             f"{100 * m['sigma_u']:.2f} % (required <= {100 * m['sigma_required']:.2f} %)")
    L.append(f"- INL sigma {m['inl_sigma']:.3f} LSB, 3 sigma {m['inl_3s']:.3f} LSB; DNL (binary->unary carry) "
             f"sigma {m['dnl_sigma']:.3f} LSB, 3 sigma {m['dnl_3s']:.3f} LSB")
    h = r["hd2"]
    L.append("\n## Second harmonic\n")
    L.append(f"- LO duty error {100 * h['duty_err']:.1f} % -> 2nd harmonic in the differential current "
             f"{h['hd2_current_dbc']:.1f} dBc (= 20 log(pi*delta)); balun at 2 f_LO relative to f_LO "
             f"{h['balun_2f_rel_db']:.1f} dB -> HD2 {h['hd2_dbc']:.1f} dBc")
    am = r["ampm"]
    L.append("\n## AM-PM\n")
    L.append(f"- code-dependent output capacitance {eng(am['delta_c'], 'F')} per side into {am['r_side']:.0f} ohm "
             f"-> {am['ampm_deg']:.2f} deg; delay spread between cells is removed by the per-cell LO retiming")
    L.append("\n## Area budget\n")
    L.append(f"- {a['n_spirals']} spirals {a['spirals']:.3f} mm2, MIM {a['mim']:.4f} mm2, array {a['array']:.4f} mm2, "
             f"decoder {a['decoder']:.4f} mm2; with 50 % routing {a['total']:.3f} mm2")
    L.append("\n## Thesis LC balun (the power-combiner dissertation, section 4.3, Table 4-5, the dissertation's process; compared only)\n")
    L.append(f"- thesis: L = 1.5965 nH, C = 0.6 pF at 2.5 GHz; ours: L = {eng(b['L'], 'H')}, C = {eng(b['C'], 'F')} "
             f"(ours transforms 50 ohm to {RIN_DIFF:g} ohm differential; theirs was a 50-ohm-class combiner)")
    return "\n".join(L) + "\n"


METHOD = """# Hand analysis (milestone 1)

This file is written by `dutile hand --doc docs/hand-analysis.md` (`make hand`); every number below
is printed by dutile/hand.py from the kit files and small calculations, none is typed by hand.
tests/test_hand.py fails if this file and the script disagree.

## Method

- **Output power.** Each enabled cell steers its current to OUTP while the LO is high and to OUTN
  while it is low, so each output draws a square wave between 0 and I_FS whose fundamental is
  (2/pi) I_FS. The balun transforms the 50 ohm load to Rin (differential) at its inputs. A DAC made
  of cascoded current sources has a very high output impedance, so without a termination the
  output would reflect everything (S22 near 0 dB): an rppd resistor across OUTP-OUTN
  back-terminates it. Its value trades output power against S22; the table gives both.
  The balun loss comes from a nodal solve of the lattice with lossy spirals (Q_L) and MIM
  capacitors (Q_C) - the same network the balun bench simulates with the real models later.
- **Balun values.** Lattice LC balun (thesis section 3.3): arm P has series L to the output and
  shunt C at P; arm N has series C and shunt L (the shunt L also feeds DC from VDD to OUTN, the
  series L feeds OUTP through the output node's DC path). Both reactances equal
  X = sqrt(Rin * RL) at the LO. The plain lattice cannot hold the imbalance over the MIM corners
  (its column in the table); the balun block (dutile/balun/design.py) makes arm N a high-pass T so
  both arms depend on their spirals only, and adds the DC feeds and DC block. That network is
  solved here with our spiral compact pi models (dutile/spiral), the capacitors and the two
  back-termination halves then re-centred over the cap/res corners with the swing held to what
  the headroom allows. Imbalance and phase error are defined as the S-parameter bench
  defines them: S31 against S32 with each input a port of Rin/2. Cap and res corners scale the MIM
  density and the rppd sheet resistance by the kit's corner values.
- **Headroom.** One ngspice DC sweep per MOS corner of the switch carrying an MSB cell's current
  with its gate at VDD gives the switch source voltage (what is left for cascode + source) and the
  lowest drain voltage that keeps the switch saturated, against the output trough VDD - swing.
- **Supply.** The DAC core draws I_FS at every code (disabled cells dump their current to VDD so
  the sources never leave saturation: code-independent settling and AM-PM, at the cost of supply
  current at low codes). The LO-gated switch gates and the per-cell retiming latches add C V^2 f.
- **Matching.** Pelgrom with the kit's A_VT and A_beta; the required unit sigma is
  1 / (2 C sqrt(2^N)) with C = 3 (INL < 0.5 LSB at 99.7 % yield, Van den Bosch et al.).
- **HD2.** The differential structure cancels even harmonics except for LO duty-cycle error d:
  a square wave of duty 0.5 + d carries a 2nd harmonic of pi*d relative to its fundamental;
  the balun's response at 2 f_LO relative to f_LO is added.
- **AM-PM.** With every source always on, the remaining code dependence is the drain capacitance
  of a switch that is LO-gated versus one held off; its change over codes, into the output
  resistance of each side, shifts the phase.
- **Area.** The balun's spirals as our sizing draws them (with a keep-out), MIM area at the kit
  density plus supply decoupling, the unit matrix with its dummy ring, the decoder, and 50 %
  routing.

"""


def write_doc(spec: DacSpec, r: dict, path: Path) -> None:
    Path(path).write_text(METHOD + report(spec, r).replace("# Hand analysis:", "## Results:", 1))
