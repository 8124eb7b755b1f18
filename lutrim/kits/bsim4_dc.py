"""BSIM4 parameters that set the DC drain current.

Taken from the BSIM4 MOSFET Model User's Manual, appendix "Complete Parameter List":
the tables of process, basic model, asymmetric and bias-dependent Rds, impact
ionization, gate-induced drain leakage, gate dielectric tunneling, diode DC and
temperature parameters. Flags, capacitance, noise, layout-stress and binning
geometry parameters are left out.
"""

import re

from lutrim.kits.spice import VALUE

BINNING_PREFIXES = ("", "l", "w", "p")

# Prefixed forms that are BSIM4 geometry parameters of their own (llc is the
# length term of lint, not of lc), so they are never rewritten as binning terms.
GEOMETRY_NAMES = {"llc", "lwc", "lwlc", "wlc", "wwc", "wwlc", "ll", "lw", "lwl", "wl", "ww",
                  "wwl", "lln", "lwn", "wln", "wwn"}

PROCESS = ["toxe", "toxp", "toxm", "dtox", "epsrox", "xj", "ndep", "ngate", "nsd", "xt",
           "rsh", "wint", "lint", "dwg", "dwb"]
THRESHOLD = ["vth0", "vfb", "phin", "k1", "k2", "k3", "k3b", "w0", "lpe0", "lpeb", "vbm",
             "dvt0", "dvt1", "dvt2", "dvtp0", "dvtp1", "dvt0w", "dvt1w", "dvt2w", "dsub",
             "eta0", "etab", "voff", "voffl", "minv", "nfactor", "cit", "cdsc", "cdscb",
             "cdscd"]
MOBILITY = ["u0", "ua", "ub", "uc", "ud", "up", "lp", "eu"]
SATURATION = ["vsat", "a0", "ags", "a1", "a2", "b0", "b1", "keta", "delta", "vtl", "xn", "lc",
              "lambda"]
OUTPUT_RESISTANCE = ["pclm", "pdiblc1", "pdiblc2", "pdiblcb", "drout", "pscbe1", "pscbe2",
                     "pvag", "fprout", "pdits", "pditsl", "pditsd"]
RDS = ["rdsw", "rdswmin", "rdw", "rdwmin", "rsw", "rswmin", "prwb", "prwg", "wr"]
IMPACT_IONIZATION = ["alpha0", "alpha1", "beta0"]
GIDL = ["agidl", "bgidl", "cgidl", "egidl"]
TUNNELING = ["aigbacc", "bigbacc", "cigbacc", "nigbacc", "aigbinv", "bigbinv", "cigbinv",
             "eigbinv", "nigbinv", "aigc", "bigc", "cigc", "aigsd", "bigsd", "cigsd", "nigc",
             "poxedge", "pigcd", "ntox", "toxref"]
DIODE = ["jss", "jsws", "jswgs", "njs", "ijthsrev", "ijthsfwd", "xjbvs", "bvs"]
TEMPERATURE = ["kt1", "kt1l", "kt2", "ute", "ua1", "ub1", "uc1", "at", "prt"]

CANDIDATES = (PROCESS + THRESHOLD + MOBILITY + SATURATION + OUTPUT_RESISTANCE + RDS
              + IMPACT_IONIZATION + GIDL + TUNNELING + DIODE + TEMPERATURE)


def _is_zero(value):
    text = value.strip("{}").strip()
    try:
        return float(text) == 0.0
    except ValueError:
        return False


def presence(adapter, device, candidates=CANDIDATES):
    """For each candidate, whether the kit gives it (or its L, W or P term) a
    non-zero value in at least one bin of the device's subcircuit."""
    text = "\n".join(adapter.subckt(device))
    models = text.partition("\n.model")[2]
    values = {}
    for match in re.finditer(rf"(?<![\w.])([a-z][a-z0-9]*)\s*=\s*{VALUE}", models, re.IGNORECASE):
        values.setdefault(match.group(1).lower(), []).append(match.group(2))
    found = {}
    for param in candidates:
        forms = [prefix + param for prefix in BINNING_PREFIXES
                 if not (prefix and prefix + param in GEOMETRY_NAMES)]
        found[param] = any(not _is_zero(v) for form in forms for v in values.get(form, []))
    return found


def duplicates(candidates=CANDIDATES):
    seen, repeated = set(), []
    for param in candidates:
        if param in seen or not re.fullmatch(r"[a-z][a-z0-9]*", param):
            repeated.append(param)
        seen.add(param)
    return repeated
