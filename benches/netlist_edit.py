#!/usr/bin/env python3
# ==============================================================================
# netlist_edit.py    netlist edits for the command benches
# ==============================================================================
"""Edits of a SPICE netlist that the command benches make on a copy.

restore_resistor_tc() gives every res_xhigh_po instance the temperature
coefficients that the kit states but that ngspice drops, because the kit's
body resistor is behavioural. insert_loop_probe() breaks a loop at a gate net
with a 0 V source and a current source for Middlebrook's double injection.
"""

import re

XHIGH = re.compile(r"^sky130_fd_pr__res_xhigh_po(?:_(0p35|0p69|1p41|2p85|5p73))?$",
                   re.IGNORECASE)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])?$",
                    re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}

# ------------------------------------------------------------------------------
# Resistor with its coefficients restored
# ------------------------------------------------------------------------------
# Body and head equations follow the kit's res_xhigh_po at its nominal width
# terms. Mismatch and the small voltage coefficient are left out. The kit
# states the body's tc1 twice: in its combined library with a term in the sheet
# resistance (about -2.47e-3 per C), in its reference library without it.
COMBINED = "-1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs"
REFERENCE = "-1.47e-3"
RTC_SUBCKT = """\
.subckt rtc_xhigh_po r0 r1 sub w=1 l=1
.param weff  = {w - 0.056 + 2 * sw_polycd}
.param wbody = {weff - 0.0672 * max(0.69 - w, 0)}
.param rhead = {188.2 / (wbody + 1.41) * sw_poly_head_res}
.param rbody = {sw_sky130_fd_pr__res_xhigh_po_rs * (l - 0.0592) / wbody}
rend0  r0 t1 rtc_head r = {rhead}
rbody  t1 t2 rtc_body r = {rbody}
rend1  t2 r1 rtc_head r = {rhead}
xc0    r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l + 2.08} m = 0.5
xc1    r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l + 2.08} m = 0.5
.model rtc_body r tc1 = {BODY_TC1} tc2 = 2.7e-6 tnom = 25
.model rtc_head r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends rtc_xhigh_po
"""


class NetlistError(ValueError):
    """The netlist cannot be edited as asked."""


def number(text):
    """Value of a SPICE number such as 17.9, 2u or 1.2meg."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    mantissa = text.strip().lower()
    suffix = match.group(3)
    if suffix:
        mantissa = mantissa[: -len(suffix)]
        return float(mantissa) * SCALE[suffix.lower()]
    return float(mantissa)


def logical_lines(text):
    """Join continuation lines, keeping comments and blanks as they are."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] = lines[-1] + " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def split_params(tokens):
    """Split instance tokens into positional ones and a dict of name=value."""
    joined = " ".join(tokens)
    joined = re.sub(r"\s*=\s*", "=", joined)
    positional, params = [], {}
    for token in joined.split():
        if "=" in token:
            name, _, value = token.partition("=")
            if not name or not value:
                raise NetlistError(f"garbled parameter {token!r}")
            params[name.lower()] = value
        elif params:
            raise NetlistError(f"node or model after parameters: {token!r}")
        else:
            positional.append(token)
    return positional, params


# ------------------------------------------------------------------------------
# Resistor coefficients
# ------------------------------------------------------------------------------
def restore_resistor_tc(text, body_tc1=COMBINED):
    """Return (netlist, count) with each res_xhigh_po on rtc_xhigh_po, whose
    body has the temperature coefficient body_tc1 (COMBINED or REFERENCE)."""
    out, count = [], 0
    for line in logical_lines(text):
        stripped = line.strip()
        if not stripped or stripped[0] in "*.$" or stripped[0].lower() != "x":
            out.append(line)
            continue
        if "xhigh_po" not in stripped.lower():
            out.append(line)
            continue
        positional, params = split_params(stripped.split())
        if len(positional) != 5:
            raise NetlistError(f"res_xhigh_po instance needs 3 pins: {stripped!r}")
        name, r0, r1, sub, model = positional
        match = XHIGH.match(model)
        if not match:
            raise NetlistError(f"unknown xhigh_po model {model!r}")
        if "l" not in params:
            raise NetlistError(f"res_xhigh_po without l: {stripped!r}")
        for key in params:
            if key not in ("l", "w", "mult", "m"):
                raise NetlistError(f"unexpected parameter {key!r} in {stripped!r}")
        if number(params.get("mult", "1")) != 1 or number(params.get("m", "1")) != 1:
            raise NetlistError(f"mult or m on a resistor: {stripped!r}")
        length = number(params["l"])
        if match.group(1):
            width = float(match.group(1).replace("p", "."))
        elif "w" in params:
            width = number(params["w"])
        else:
            raise NetlistError(f"generic res_xhigh_po without w: {stripped!r}")
        if length <= 0.5 or width < 0.35:
            raise NetlistError(f"resistor too small to model: {stripped!r}")
        out.append(f"{name} {r0} {r1} {sub} rtc_xhigh_po w={width:g} l={length:g}")
        count += 1
    if count == 0:
        raise NetlistError("no res_xhigh_po instance in the netlist")
    return RTC_SUBCKT.replace("BODY_TC1", body_tc1) + "\n".join(out) + "\n", count


# ------------------------------------------------------------------------------
# Loop probe
# ------------------------------------------------------------------------------
def is_gate_on(tokens, net):
    """True for a MOS instance line (x name, d g s b, fet model) gated by net."""
    return (len(tokens) >= 6 and tokens[0].lower().startswith("x")
            and "fet" in tokens[5].lower() and tokens[2].lower() == net.lower())


def insert_loop_probe(text, subckt, net, instances):
    """Move the gate of the named MOS instances in subckt from net to
    net_loop, and put the probe between them. With instances None, every MOS
    of subckt whose gate is on net is moved.

    The probe is vloopprobe (plus on the gate side, minus on the driver side)
    and iloopprobe (into the driver side), with AC sizes probe_v and probe_i.
    Returns the edited netlist.
    """
    every = instances is None
    wanted = set() if every else {name.lower() for name in instances}
    moved, inside, seen_subckt = set(), False, False
    out = []
    for line in logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == subckt.lower()
            seen_subckt = seen_subckt or inside
        elif head == ".ends" and inside:
            if moved:
                out.append(f"vloopprobe {net}_loop {net} dc 0 ac {{probe_v}}")
                out.append(f"iloopprobe 0 {net} dc 0 ac {{probe_i}}")
            inside = False
        elif inside and (head in wanted or (every and is_gate_on(tokens, net))):
            positional, _ = split_params(tokens)
            if len(positional) < 6:
                raise NetlistError(f"MOS instance needs 4 pins: {line!r}")
            if positional[2].lower() != net.lower():
                raise NetlistError(f"{tokens[0]} has gate {positional[2]}, not {net}")
            tokens[2] = f"{net}_loop"
            line = " ".join(tokens)
            moved.add(head)
        out.append(line)
    if not seen_subckt:
        raise NetlistError(f"no subcircuit {subckt}")
    if every and not moved:
        raise NetlistError(f"no MOS in {subckt} has its gate on {net}")
    missing = wanted - moved
    if missing:
        raise NetlistError(f"instances not found in {subckt}: {sorted(missing)}")
    return "\n".join(out) + "\n"
