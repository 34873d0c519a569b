import re
from pathlib import Path

# Terminal names of each kit model, in the order the kit's subcircuits take them.
TERMINALS = {
    "sg13_lv_nmos": ("D", "G", "S", "B"),
    "sg13_lv_pmos": ("D", "G", "S", "B"),
    "npn13G2": ("C", "B", "E", "BN"),
    "rppd": ("1", "2", "BN"),
    "rhigh": ("1", "2", "BN"),
    "rsil": ("1", "2", "BN"),
    "cap_cmim": ("PLUS", "MINUS"),
}

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class SpiceError(ValueError):
    """The netlist can't be read as the engine writes it."""


def number(text):
    """A SPICE number with an optional scale suffix (48u, 0.13u, 24, 1meg) as a float."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise SpiceError(f"'{text}' is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * _SCALE.get(suffix, 1.0)


class Instance:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.model = model
        self.params = params
        terminals = TERMINALS.get(model)
        if terminals is None:
            raise SpiceError(f"{name}: model {model} is not one the layout engine draws")
        if len(nets) != len(terminals):
            raise SpiceError(f"{name}: {model} takes {len(terminals)} nets, got {len(nets)}")
        self.nets = dict(zip(terminals, nets))

    def param_um(self, key):
        if key not in self.params:
            raise SpiceError(f"{self.name}: no parameter {key}")
        return number(self.params[key]) * 1e6

    def param_int(self, key):
        if key not in self.params:
            raise SpiceError(f"{self.name}: no parameter {key}")
        value = number(self.params[key])
        if value != int(value):
            raise SpiceError(f"{self.name}: {key} = {self.params[key]} is not a whole number")
        return int(value)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SpiceError("a continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckt(path, name):
    """Return (ports, instances) of subcircuit name in the file at path."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: netlist not found")
    ports = None
    instances = []
    for line in _logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if ports is None:
            if head == ".subckt" and len(words) >= 2 and words[1] == name:
                ports = words[2:]
            continue
        if head == ".ends":
            return ports, instances
        if head.startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if len(plain) < 2:
                raise SpiceError(f"{path}: '{line}' has no model")
            instances.append(Instance(words[0], plain[:-1], plain[-1], params))
        else:
            raise SpiceError(f"{path}: '{line}' is not an instance the engine writes")
    if ports is None:
        raise SpiceError(f"{path}: no .subckt {name}")
    raise SpiceError(f"{path}: .subckt {name} has no .ends")
