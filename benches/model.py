#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py -- model bench: block parameters, the Verilog-A model, transistors
# ---------------------------------------------------------------------------
# The [[bench]] model of signoff/llacap.toml, run once a corner.  Three steps,
# each an ngspice run on the corner's header and cells:
#   1. blocks: benches/model/blocks.sp at codes 0 to 7 gives C_X, the CCII's
#      X transfer, Z ratios and g_X, mirror_in's ratio, the squarers' gains
#      with mirror_out, IB and IA, C_F with the node's own parts, the loss,
#      the current limit, the offset and the path's lag;
#   2. model: build/model/llacap.osdi with those parameters, C_EQ at 10 kHz
#      at each code;
#   3. transistors: the active capacitor (extracted core, bias and buffer as
#      cells) at each code, C_EQ at 10 kHz, driven as benches/codes.py drives it.
# Prints the parameters, both C_EQ at each code and ceq_err_pct, the largest
# difference.  No parameter comes from step 3.  Exits non-zero when a run
# fails or a figure is missing.

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CODES = range(8)
F_CEQ = 10e3            # C_EQ frequency, Hz
F_LAG = 200e3           # lag of the active path read here, Hz
OSDI = ROOT / "build" / "model" / "llacap.osdi"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# ---- ngspice runs -------------------------------------------------------------
def run(name, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {done.returncode}, see {log}")
    for line in (done.stdout + done.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise BenchError(f"{name}: {line.strip()}")
    values = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def need(values, names, step):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"{step}: no figure for {', '.join(missing)}")
    return values


def head(title, env):
    return [f"* {title}",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}"]


def body(path):
    """A deck's circuit without its .end, for analyses to follow."""
    lines = path.read_text().splitlines()
    return [line for line in lines if line.strip().lower() != ".end"]


def keep(name, expr):
    return [f"let tmp_ = {expr}", f'set {name} = "$&tmp_"']


def echo(name, expr):
    return [f"let tmp_ = {expr}", f'echo "{name} = $&tmp_"']


# ---- Step 1: blocks --------------------------------------------------------------
def wire_capacitance(netlist, nets):
    """Capacitors of the extracted core that touch nets; those between two of
    the nets are inside the node and left out."""
    nets = {n.lower() for n in nets}
    total = 0.0
    in_core = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            in_core = len(words) > 1 and words[1].lower() == "core"
        elif words[0].lower() == ".ends":
            in_core = False
        elif in_core and words[0][0] in "cC" and len(words) >= 4:
            a, b = words[1].lower(), words[2].lower()
            if (a in nets) != (b in nets):
                total += float(words[3])
    return total


def balanced(bias, c):
    """Code c with mirror_in at the CCII's Z currents and the squarers fed at
    mirror_in's outputs, kept as $iba and $ibb."""
    params = {"code": c, "iz_a": bias[f"zn_{c}"], "iz_b": bias[f"zp_{c}"], "vz": bias[f"vin_{c}"]}
    lines = [f"alterparam {k} = {v:.6g}" for k, v in params.items()]
    lines += ["reset", "op"] + keep("iba", "i(vouta)") + keep("ibb", "i(voutb)")
    return lines + ["alter iina dc = $iba", "alter iinb dc = $ibb"]


def blocks(env, folder):
    circuit = body(ROOT / "benches" / "model" / "blocks.sp")
    netlist = env["SIGNOFF_NETLIST"]
    cw_x = wire_capacitance(netlist, ["x"])
    cw_f = wire_capacitance(netlist, ["y", "fo"])
    w = 2 * math.pi * F_CEQ

    # Pass 1 at each code: the bias currents, the CCII's Z currents and
    # mirror_in's input level; at code 0 also Y's capacitance, which the
    # CCII's loop no longer bootstraps
    lines = head("model bench, pass 1: bias, CCII and mirror_in levels", env) + circuit
    lines += [".control", "set num_threads=1"]
    for c in CODES:
        lines += [f"alterparam code = {c}", "reset", "op"]
        for name, vec in [("is", "i(vis)"), ("icc", "i(vicc)"), ("ima", "i(vima)"),
                          ("imb", "i(vimb)"), ("iaa", "i(viaa)"), ("iab", "i(viab)"),
                          ("ifa", "i(vifa)"), ("ifb", "i(vifb)"), ("io", "i(vio)"),
                          ("ibuf", "i(vibuf)"), ("zn", "-i(vzn)"), ("zp", "-i(vzp)"),
                          ("vin", "v(m_ina)")]:
            lines += echo(f"{name}_{c}", vec)
    lines += ["alterparam code = 0", "reset", f"ac lin 1 {F_CEQ:g} {F_CEQ:g}"]
    lines += echo("cy_0", f"imag(-i(vy))/({w})")
    lines += [".endc", ".end"]
    names = [f"{n}_{c}" for n in ("is", "icc", "iaa", "iab", "ibuf", "zn", "zp", "vin") for c in CODES]
    bias = need(run("bias", "\n".join(lines) + "\n", folder), names + ["cy_0"], "bias")

    # Pass 2 at each active code: mirror_in at the Z currents, the squarers at
    # mirror_in's output, then the small-signal figures at 10 kHz and 200 kHz
    lines = head("model bench, pass 2: blocks at 10 kHz and 200 kHz", env) + circuit
    lines += [".control", "set num_threads=1", f"alterparam cw_x = {cw_x:.6g}"]
    for c in CODES[1:]:
        lines += balanced(bias, c) + [f'echo "iba_{c} = $iba"', f'echo "ibb_{c} = $ibb"', "op"]
        lines += echo(f"fo_{c}", "-i(vfo)")
        # run a: Y, both mirror_in inputs and squarer A driven (lin 3: 10 kHz,
        # 105 kHz and 200 kHz; ngspice's lin 2 gives one point)
        lines += ["alter iina acmag = 1", "alter iinb acmag = 0", "alter vfo acmag = 0",
                  f"ac lin 3 {F_CEQ:g} {F_LAG:g}"]
        for k, f in ((0, "10k"), (2, "200k")):
            for name, vec in [("ax", "v(c_x)"), ("an", "-i(vzn)/i(vx)"), ("ap", "-i(vzp)/i(vx)"),
                              ("ma", "i(vouta)"), ("mb", "i(voutb)"), ("ga", "-i(vfo)")]:
                lines += echo(f"{name}_{f}_{c}", f"real({vec})[{k}]")
                lines += echo(f"{name}i_{f}_{c}", f"imag({vec})[{k}]")
        lines += echo(f"cx_{c}", f"imag(i(vx)/v(c_x))[0]/({w})")
        lines += echo(f"cy_{c}", f"imag(-i(vy))[0]/({w})")
        # run b: squarer B driven
        lines += ["alter iina acmag = 0", "alter iinb acmag = 1", f"ac lin 3 {F_CEQ:g} {F_LAG:g}"]
        for k, f in ((0, "10k"), (2, "200k")):
            lines += echo(f"gb_{f}_{c}", f"real(-i(vfo))[{k}]")
            lines += echo(f"gbi_{f}_{c}", f"imag(-i(vfo))[{k}]")
        # run c: FO driven, its capacitance
        lines += ["alter iinb acmag = 0", "alter vfo acmag = 1", f"ac lin 1 {F_CEQ:g} {F_CEQ:g}"]
        lines += echo(f"cfo_{c}", f"imag(-i(vfo))/({w})")
        lines += ["alter vfo acmag = 0"]

    # Code 7 at DC: X conductance, FO conductance, the largest FO current.  A
    # figure kept across analyses is a variable: a vector lives in its plot.
    lines += balanced(bias, 7) + ["alter vy dc = 0.78", "op"]
    lines += keep("zn0", "-i(vzn)") + keep("zp0", "-i(vzp)") + keep("x0", "v(c_x)")
    lines += ["alter vy dc = 0.82", "op"]
    lines += echo("dzn_dv", "(-i(vzn) - $zn0)/(v(c_x) - $x0)")
    lines += echo("dzp_dv", "(-i(vzp) - $zp0)/(v(c_x) - $x0)")
    lines += ["alter vy dc = 0.8", "alter vfo dc = 0.7", "op"] + keep("f1", "-i(vfo)")
    lines += ["alter vfo dc = 0.9", "op"]
    lines += echo("g_fo", "(-i(vfo) - $f1)/0.2")
    lines += ["alter vfo dc = 0.8", "op"] + keep("fob", "-i(vfo)")
    lines += keep("topa", "2*$iba") + keep("topb", "2*$ibb")
    lines += ["alter iina dc = $topa", "alter iinb dc = 1n", "op"]
    lines += echo("lim_up", "-i(vfo) - $fob")
    lines += ["alter iina dc = 1n", "alter iinb dc = $topb", "op"]
    lines += echo("lim_dn", "$fob + i(vfo)")
    # Node F's own parts: C_F with R_d, the buffer's input
    lines += ["alter iina dc = $iba", "alter iinb dc = $ibb",
              "alter vf acmag = 1", "alter vb acmag = 1", "alter vy acmag = 0",
              "alter iza acmag = 0", "alter izb acmag = 0", f"ac lin 1 {F_CEQ:g} {F_CEQ:g}"]
    lines += echo("c_fnet", f"imag(-i(vf))/({w})")
    lines += echo("c_buf", f"imag(-i(vb))/({w})")
    lines += [".endc", ".end"]
    names = ["dzn_dv", "dzp_dv", "g_fo", "lim_up", "lim_dn", "c_fnet", "c_buf"]
    for c in CODES[1:]:
        names += [f"{n}_{c}" for n in ("fo", "cx", "cy", "cfo", "iba", "ibb")]
        names += [f"{n}_{f}_{c}" for n in ("ax", "an", "ap", "ma", "mb", "ga", "gb",
                                          "axi", "ani", "api", "mai", "mbi", "gai", "gbi")
                  for f in ("10k", "200k")]
    small = need(run("chain", "\n".join(lines) + "\n", folder), names, "chain")
    return bias, small, cw_x, cw_f


def lag_deg(small, name, f, c):
    """Lag of one block's transfer, its sign taken out."""
    return -math.degrees(math.atan(small[f"{name}i_{f}_{c}"] / small[f"{name}_{f}_{c}"]))


def parameters(bias, small, cw_f):
    """The model's parameters from the block figures."""
    p, ka, lag = {}, {}, {}
    for c in CODES[1:]:
        t_a = small[f"an_10k_{c}"] * small[f"ma_10k_{c}"] * small[f"ga_10k_{c}"]
        t_b = small[f"ap_10k_{c}"] * small[f"mb_10k_{c}"] * small[f"gb_10k_{c}"]
        ka[c] = small[f"ax_10k_{c}"] * (t_a + t_b)
        # each side's lag at 200 kHz, the sides weighted by their share of k_a
        side_a = sum(lag_deg(small, n, "200k", c) for n in ("ax", "an", "ma", "ga"))
        side_b = sum(lag_deg(small, n, "200k", c) for n in ("ax", "ap", "mb", "gb"))
        share = t_a / (t_a + t_b)
        lag[c] = share * side_a + (1 - share) * side_b
    for c in CODES[1:]:
        p[f"e{c}"] = ka[c] / (5 * c) - 1
    p["c_x"] = small["cx_7"]
    p["a_x"] = 1.0    # k_a holds the X transfer already
    # node capacitance at the active codes: C_F with R_d, CCII's Y, FO, the
    # buffer's input and the drawn F wiring; at code 0 Y's own is larger
    p["c_f"] = small["c_fnet"] + small["cy_7"] + small["cfo_7"] + small["c_buf"] + cw_f
    p["c_y0"] = bias["cy_0"] - small["cy_7"]
    # X conductance referred to i, through the chain at code 7
    t_a7 = small["ma_10k_7"] * small["ga_10k_7"]
    t_b7 = small["mb_10k_7"] * small["gb_10k_7"]
    p["g_x"] = abs(t_a7 * small["dzn_dv"] + t_b7 * small["dzp_dv"]) / ka[7]
    p["g_fo"] = abs(small["g_fo"])
    p["i_os"] = small["fo_7"]
    p["i_lim7"] = min(abs(small["lim_up"]), abs(small["lim_dn"]))
    # first pole of the active path from its lag at 200 kHz, code 7
    if lag[7] <= 0:
        raise BenchError(f"the active path leads at 200 kHz ({lag[7]:.3g} deg): no pole to fit")
    p["f_p"] = F_LAG / math.tan(math.radians(lag[7]))
    return p, ka, lag


# ---- Step 2: the model -------------------------------------------------------------
def model_deck(p, env, vdd):
    card = " ".join(f"{k}={v:.6g}" for k, v in p.items())
    lines = ["* model bench: the Verilog-A model at each code",
             ".control", f"pre_osdi {OSDI}", ".endc",
             f".model llacap llacap_cap vdd={vdd:g} {card}",
             f"vhigh chigh 0 {vdd:g}"]
    for c in CODES:
        bits = ["chigh" if (c >> b) & 1 else "0" for b in range(3)]
        lines += [f"vin{c} src{c} 0 dc 0.8 ac 1", f"rsrc{c} src{c} sense{c} 100",
                  f"vsense{c} sense{c} f{c} 0",
                  f"n{c} f{c} 0 {' '.join(bits)} llacap"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {F_CEQ:g} {F_CEQ:g}"]
    for c in CODES:
        lines += echo(f"ceq{c}", f"imag(i(vsense{c})/v(f{c}))/(2*pi*{F_CEQ:g})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- Step 3: the transistors -------------------------------------------------------
def upper_levels():
    """circuits/llacap.spice without core, which the cells give."""
    text = (ROOT / "circuits" / "llacap.spice").read_text()
    return re.sub(r"(?ms)^\.subckt core .*?^\.ends core\s*$", "", text)


def transistor_deck(env, folder, vdd):
    """One active capacitor, stepped through the codes: eight copies of the
    extracted core in one deck take over 5 GB."""
    (folder / "levels.spice").write_text(upper_levels())
    lines = head("model bench: the transistors at each code", env)
    lines += [".include levels.spice",
              "vdd     vdd    0      {vdd}",
              "iref    vdd    iref   10u",
              "rref    vdd    iref   10meg"]
    lines += [f"vbit{b}   bit{b}   0      0\nrcode{b}  bit{b}   code{b}  1k" for b in range(3)]
    lines += ["vin     src    0      dc 0.8 ac 1",
              "rsrc    src    sense  100",
              "vsense  sense  f      0",
              "xdut    vdd 0 f f iref code0 code1 code2 ibuf  active_cap",
              "xbuf    vdd 0 f out out ibuf  opamp",
              "cload   out 0 5p",
              ".control", "set num_threads=1"]
    for c in CODES:
        lines += [f"alter vbit{b} dc = {vdd * ((c >> b) & 1):g}" for b in range(3)]
        lines += [f"ac lin 1 {F_CEQ:g} {F_CEQ:g}"]
        lines += echo(f"ceq{c}", f"imag(i(vsense)/v(f))/(2*pi*{F_CEQ:g})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    env = os.environ
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not env.get(name):
            raise BenchError(f"{name} is not set: run this bench through signoff")
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: make build/model/llacap.osdi")
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    bias, small, cw_x, cw_f = blocks(env, folder)
    p, ka, lag = parameters(bias, small, cw_f)
    (folder / "llacap.model").write_text(
        "* llacap.model -- written by benches/model.py: the model's parameters at corner "
        f"{env.get('SIGNOFF_CORNER', '?')}\n.model llacap llacap_cap vdd={vdd:g} "
        + " ".join(f"{k}={v:.6g}" for k, v in p.items()) + "\n")

    model = need(run("model", model_deck(p, env, vdd), folder), [f"ceq{c}" for c in CODES], "model")
    trans = need(run("transistors", transistor_deck(env, folder, vdd), folder), [f"ceq{c}" for c in CODES],
                 "transistors")

    errors = []
    for c in CODES:
        m, t = model[f"ceq{c}"] * 1e12, trans[f"ceq{c}"] * 1e12
        errors.append(100 * abs(m / t - 1))
        print(f"model_ceq{c}_pf = {m:.6g}")
        print(f"transistor_ceq{c}_pf = {t:.6g}")
        print(f"err{c}_pct = {errors[-1]:.4g}")
    for c in CODES[1:]:
        print(f"ka{c} = {ka[c]:.6g}")
    print(f"lag7_deg = {lag[7]:.4g}")
    for k in ("c_x", "c_f", "c_y0", "g_x", "g_fo", "i_os", "i_lim7", "f_p"):
        print(f"{k} = {p[k]:.6g}")
    print(f"cw_x_ff = {cw_x*1e15:.4g}")
    print(f"cw_f_ff = {cw_f*1e15:.4g}")
    print(f"ceq_err_pct = {max(errors):.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
