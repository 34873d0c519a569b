from . import spiral


class ScaleError(ValueError):
    """A netlist whose spirals can't be scaled as asked."""


# ---- SPIRALS AT THE PARTIAL-INDUCTANCE SUM ----

def sum_ratios(sized, block):
    """lscale of each spiral's cell (BLOCK_KEY) that puts its L at the Greenhouse sum."""
    return {f"{block}_{key}": spiral.sum_lscale(inductor)
            for key, inductor in sized.get("inductors", {}).items()}


def scale_spirals(text, ratios, every=False):
    """The cell text with lscale on every inductor2 instance inside the subcircuits named in
    ratios; a named subcircuit with no inductor2 is an error, and so, with every, is a named
    subcircuit the text does not hold."""
    out = []
    inside = None
    scaled = set()
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            inside = words[1] if words[1] in ratios else None
        elif head == ".ends":
            inside = None
        elif inside and "inductor2" in [word.lower() for word in words]:
            if any(word.startswith("lscale=") for word in words):
                raise ScaleError(f"{inside}: its inductor2 already has an lscale")
            line = f"{line} lscale={ratios[inside]:.6g}"
            scaled.add(inside)
        out.append(line)
    present = {line.split()[1] for line in text.splitlines()
               if line.lower().startswith(".subckt ") and len(line.split()) > 1}
    missing = sorted((set(ratios) & present) - scaled)
    if missing:
        raise ScaleError(f"no inductor2 in {', '.join(missing)}")
    absent = sorted(set(ratios) - present)
    if every and absent:
        raise ScaleError(f"no subcircuit {', '.join(absent)} to scale")
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


