import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# block, supply node, figure
BLOCKS = [
    ("bias and reservoir", "PWR_BIAS", "bias_off_ua"),
    ("bitcells", "PWR_CELLS", "cells_ua"),
    ("amplifiers and dummies", "PWR_SENSE", "sense_ua"),
    ("write drivers", "PWR_WDRV", "wdrv_ua"),
    ("decoders and phase logic", "PWR_PERI", "periphery_ua"),
    ("data-out latches", "PWR_LATCH", "latch_ua"),
    ("control logic", "PWR_LOGIC", "logic_ua"),
]

# (instance pattern, model pattern, supplies, split model); first match wins
COLUMN_RULES = [
    (r"x", r"weiro_bitcell", ["PWR_CELLS"], None),
    (r"x", r"weiro_dummy|weiro_sense", ["PWR_SENSE"], None),
    (r"x", r"cparasitic", [], None),
]
ARRAY_RULES = [
    (r"x", r"weiro_column", ["PWR_CELLS", "PWR_SENSE"], "weiro_column_split"),
    (r"x", r"weiro_dummy|weiro_sense", ["PWR_SENSE"], None),
    (r"x", r"weiro_wdrv", ["PWR_WDRV"], None),
    (r"x", r"cparasitic", [], None),
]
MACRO_RULES = [
    (r"x", r"weiro_blbias|weiro_reservoir", ["PWR_BIAS"], None),
    (r"x", r"weiro_array", ["PWR_CELLS", "PWR_SENSE", "PWR_WDRV"], "weiro_array_split"),
    (r"xlat[abc]\d+|xo[abc]\d+", r"sg13g2_\w+", ["PWR_LATCH"], None),
    (r"x", r"sg13g2_\w+|weiro_decoder|weiro_clkd", ["PWR_PERI"], None),
    (r"x", r"cparasitic", [], None),
]
MACRO_SUPPLIES = ["PWR_BIAS", "PWR_CELLS", "PWR_SENSE", "PWR_WDRV", "PWR_PERI", "PWR_LATCH"]


def cards(lines):
    """Group physical lines into cards, a card being its first line and its continuations."""
    grouped = []
    for line in lines:
        if line.startswith("+") and grouped and not grouped[-1][0].startswith("*"):
            grouped[-1].append(line)
        else:
            grouped.append([line])
    return grouped


def subckt_lines(text, name):
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise ValueError(f"{name}: expected one .subckt, found {len(starts)}")
    for end in range(starts[0] + 1, len(lines)):
        word = lines[end].strip().lower()
        if word.startswith(".ends"):
            return lines[starts[0]:end + 1]
        if word.startswith(".subckt"):
            break
    raise ValueError(f"{name}: no .ends")


def replace_supply(line, supplies):
    out = []
    for token in line.split():
        out.extend(supplies if token.upper() == "VDD" else [token])
    return " ".join(out)


def split_subckt(text, name, new_name, supplies, rules):
    """The subcircuit with VDD replaced by one supply per block, chosen by rules."""
    body = subckt_lines(text, name)
    out = []
    for card in cards(body):
        first = card[0].strip()
        word = first.lower()
        tokens = " ".join(line.removeprefix("+") for line in card).split()
        if word.startswith(".subckt"):
            ports = [token.upper() for token in tokens[2:]]
            if ports.count("VDD") != 1:
                raise ValueError(f"{name}: VDD is not a single port")
            card = [replace_supply(line, supplies) for line in card]
            card[0] = card[0].replace(name, new_name, 1)
            out.extend(card)
            continue
        if not word or word.startswith(("*", ".ends")):
            out.extend(card)
            continue
        if not word.startswith("x"):
            if any(token.upper() == "VDD" for token in tokens):
                raise ValueError(f"{name}: {tokens[0]} is on VDD and is not an instance")
            out.extend(card)
            continue
        nodes = [token for token in tokens if "=" not in token]
        instance, model = nodes[0], nodes[-1]
        for instance_pattern, model_pattern, block_supplies, split_model in rules:
            if re.fullmatch(model_pattern, model, re.I) and re.match(instance_pattern, instance, re.I):
                break
        else:
            raise ValueError(f"{name}: no block for {instance} ({model})")
        has_supply = any(node.upper() == "VDD" for node in nodes[1:-1])
        if has_supply != bool(block_supplies):
            raise ValueError(f"{name}: {instance} ({model}) has an unexpected supply")
        card = [replace_supply(line, block_supplies) for line in card]
        if split_model:
            card[-1] = re.sub(rf"\b{model}\b", split_model, card[-1])
        out.extend(card)
    return out


def split_netlists(column, array, macro):
    out = []
    out += split_subckt(column, "weiro_column", "weiro_column_split", ["PWR_CELLS", "PWR_SENSE"], COLUMN_RULES)
    out.append("")
    out += split_subckt(array, "weiro_array", "weiro_array_split", ["PWR_CELLS", "PWR_SENSE", "PWR_WDRV"], ARRAY_RULES)
    out.append("")
    out += split_subckt(macro, "weiro_macro", "weiro_macro_split", MACRO_SUPPLIES, MACRO_RULES)
    return out


def ports(text, name):
    header = cards(subckt_lines(text, name))[0]
    return " ".join(line.removeprefix("+") for line in header).split()[2:]


def instance(name, nodes, model):
    """An instance card with sixteen nodes to a line."""
    lines = [f"{name} " + " ".join(nodes[:16])]
    lines += ["+ " + " ".join(nodes[k:k + 16]) for k in range(16, len(nodes), 16)]
    lines[-1] += f" {model}"
    return lines


def deck():
    spice = ROOT / "spice"
    text = {name: (spice / f"{name}.spice").read_text() for name in ("weiro_column", "weiro_array", "weiro_macro")}
    control = (spice / "weiro_ctrl_kit.spice").read_text()
    out = []
    w = out.append
    w("Weiro standby current by block, clock stopped high, control logic as kit transistors")
    w("* Generated by scripts/standby_deck.py from the column, array, macro and control-logic netlists")
    for include in ("build/kit/sg13g2_stdcell.spice", "build/synth/weiro_ctrl.spice", "spice/weiro_decoder.spice",
                    "spice/weiro_reservoir.spice", "spice/weiro_clkd.spice", "spice/weiro_ctrl_io.spice",
                    "spice/weiro_ctrl_kit.spice", "build/stim/standby.spice"):
        w(f".include $ROOT/{include}")
    w("")
    w("* SPLIT COLUMN, ARRAY AND MACRO")
    out += split_netlists(text["weiro_column"], text["weiro_array"], text["weiro_macro"])
    w("")
    w("* BIAS START")
    w("* VBN and VBP start near their settled levels (senseop, tt and ss_cold), which shortens the operating point.")
    w(".nodeset v(xmacro.vbn)={vdd-0.15} v(xmacro.vbp)=0.14 v(xmacro.xbias.vbl)={vdd/2}")
    w("")
    w("* SUPPLY")
    w("* Every block draws through its own zero-volt branch from the one VDD source.")
    w("vdd VDD 0 {vdd}")
    w("vss VSS 0 0")
    for _, supply, figure in BLOCKS:
        w(f"v{figure.removesuffix('_ua')} VDD {supply} 0")
    w("")
    w("* CONTROL AND MACRO")
    out += instance("xctrl", replace_supply(" ".join(ports(control, "weiro_ctrl_kit")), ["PWR_LOGIC"]).split(),
                    "weiro_ctrl_kit")
    out += instance("xmacro", replace_supply(" ".join(ports(text["weiro_macro"], "weiro_macro")), MACRO_SUPPLIES).split(),
                    "weiro_macro_split")
    w("")
    w("* DATA-OUT LOADS")
    for port in "abc":
        for bit in range(16):
            w(f"xload{port}{bit} {port.upper()}_DOUT{bit} VSS cparasitic C=20f")
    w("")
    saves = " ".join(f"i(v{figure.removesuffix('_ua')})" for _, _, figure in BLOCKS)
    w(f".save i(vdd) {saves} v(CLK) v(READY)")
    w("* settings of the hazards bench; this deck has no XSPICE bridge, so trtol is set directly")
    w(".options reltol=1e-3 klu trtol=2")
    w(".control")
    w("tran 50p 200n 0 2n")
    w("* A failed measure keeps its sentinel, and then no figure is printed.")
    names = ["ivdd"] + [f"i{figure.removesuffix('_ua')}" for _, _, figure in BLOCKS]
    for name in names:
        w(f"let {name} = -1e30")
    w("meas tran ivdd avg i(vdd) from=170n to=200n")
    for _, _, figure in BLOCKS:
        branch = figure.removesuffix("_ua")
        w(f"meas tran i{branch} avg i(v{branch}) from=170n to=200n")
    w("let ok = time[length(time) - 1] > 199.9n")
    for name in names:
        w(f"if {name} < -1e29")
        w("  let ok = 0")
        w("end")
    w("let istby_ua = -ivdd * 1e6")
    for _, _, figure in BLOCKS:
        w(f"let {figure} = i{figure.removesuffix('_ua')} * 1e6")
    w("let split_sum_ua = " + " + ".join(figure for _, _, figure in BLOCKS))
    w("let split_gap_pct = 100 * (split_sum_ua - istby_ua) / istby_ua")
    w("if abs(split_gap_pct) > 0.1")
    w("  echo \"the block currents do not add up to the VDD current\"")
    w("  let ok = 0")
    w("end")
    w("if ok")
    w("  echo \"istby_ua = $&istby_ua\"")
    for _, _, figure in BLOCKS:
        w(f"  echo \"{figure} = $&{figure}\"")
    w("  echo \"split_sum_ua = $&split_sum_ua\"")
    w("  echo \"split_gap_pct = $&split_gap_pct\"")
    w("end")
    w(".endc")
    w(".end")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    try:
        text = deck()
    except ValueError as error:
        sys.exit(f"standby_deck: {error}")
    Path(sys.argv[1]).write_text(text)
