"""Device area of each block of ip/pll.sp, flattened through its subcircuits: python device_area.py [DRAWN_CELL=UM2 ...]

MOS: channel plus a 0.29 um contacted diffusion strip at each end of every finger, shared between fingers.
MIM: the plate. Poly resistors: the body. Wells, taps, spacing and wiring come on top of these figures.
"""
import glob
import sys

DIFFUSION_UM = 0.29
RESISTOR_WIDTH_UM = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41}


def read_subcircuits(paths):
    circuits = {}
    defaults = {}
    for path in paths:
        name = None
        for line in open(path):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                circuits[name] = []
                defaults[name] = parameters(words, {})
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "xX":
                circuits[name].append(words)
    return circuits, defaults


# values in braces are expressions of the subcircuit's parameters
def parameters(words, scope):
    values = {}
    for key, value in (word.split("=") for word in words if "=" in word):
        values[key] = float(eval(value[1:-1], {}, scope)) if value.startswith("{") else float(value)
    return values


def device_um2(model, values):
    copies = values.get("m", 1)
    if "fet" in model:
        fingers = values.get("nf", 1)
        width = values["w"] / fingers
        return copies * width * (fingers * values["l"] + (fingers + 1) * DIFFUSION_UM)
    if "cap_mim" in model:
        return copies * values["w"] * values["l"]
    if "res_high_po" in model or "res_xhigh_po" in model:
        return copies * RESISTOR_WIDTH_UM[model.rsplit("_", 1)[1]] * values["l"]
    raise ValueError(f"no area rule for {model}")


def area_um2(circuits, name, scope=None):
    scope = {**defaults[name], **(scope or {})}
    total = 0.0
    for words in circuits[name]:
        model = [word for word in words if "=" not in word][-1]
        if model.startswith("sky130_fd_pr__"):
            total += device_um2(model, parameters(words, scope))
        elif model in circuits:
            total += area_um2(circuits, model, parameters(words, scope))
        else:
            raise ValueError(f"{name}: unknown subcircuit {model}")
    return total


circuits, defaults = read_subcircuits(sorted(glob.glob("ip/*.sp")))
drawn = dict(item.split("=") for item in sys.argv[1:])
rows = []
for words in circuits["pll"]:
    block = [word for word in words if "=" not in word][-1]
    if block in drawn:
        rows.append((block, float(drawn[block]), "drawn"))
    else:
        rows.append((block, area_um2(circuits, block), "devices"))

print("| Block | Area (um2) | From |")
print("|---|---:|---|")
for block, area, source in rows:
    print(f"| {block} | {area:,.0f} | {source} |")
print(f"| total | {sum(area for _, area, _ in rows):,.0f} | |")
