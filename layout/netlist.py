import re
from dataclasses import dataclass, field


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict = field(default_factory=dict)

    @property
    def kind(self):
        if "cap_mim" in self.model:
            return "mim"
        if "res_" in self.model:
            return "res"
        return "fet"


def _lines(path):
    joined = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for line in _lines(path):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = {"ports": words[2:], "lines": []}
                subcircuits[words[1]] = current
            elif head == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    return subcircuits


def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text.lower())
    value = float(match.group(1))
    return value * scale.get(match.group(2), 1.0)


def flatten(subcircuits, top):
    """Primitive kit devices of one cell, with nets named as in that cell."""
    devices, ideal = [], []

    def walk(name, mapping, prefix):
        for words in subcircuits[name]["lines"]:
            instance = words[0]
            positional = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if instance[0].upper() != "X":
                ideal.append(prefix + instance)
                continue
            model, nodes = positional[-1], positional[:-1]
            nets = [mapping.get(n, prefix + n) for n in nodes]
            if model in subcircuits:
                inner = dict(zip(subcircuits[model]["ports"], nets))
                walk(model, inner, prefix + instance + "/")
            else:
                devices.append(Device(prefix + instance, model, nets,
                                      {k: _number(v) for k, v in params.items()}))

    walk(top, {p: p for p in subcircuits[top]["ports"]}, "")
    return devices, ideal
